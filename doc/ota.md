# OTA

The OTA is a fully differential two-stage Miller amplifier with common-mode feedback at 1.2 V. Its schematic, `blocks/ota/ota.sch` with the symbol `blocks/ota/ota.sym`, is drawn in xschem with the kit's symbols `sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`, `rppd` and `rhigh`. It holds no ideal element. Every size is read from the design point `blocks/ota/design.toml`, whose devices, currents and predicted figures are given in Sizing, section Design point.

![The OTA's schematic](figures/ota_schematic.svg)

The picture is exported by xschem with `make ota-picture`, which writes `doc/figures/ota_schematic.svg`. It is made outside CI and committed.

## Ports

| port | kind | description |
|---|---|---|
| `VDD` | supply | 1.2 V, 1.08 V to 1.32 V |
| `VSS` | supply | ground and substrate |
| `INP`, `INN` | input | differential input at the design point's VICM (0.41 V) |
| `OUTP`, `OUTN` | output | each loaded with 0.5 pF in the specification; `OUTP` follows `INP` |
| `VCM` | input | output common-mode reference, VDD/2 in the testbenches |
| `IBIAS` | input | 20 uA reference current, sunk into the NMOS diodes MB4 on MB1 |

The subcircuit `ota` has its ports in this order: `VDD VSS INP INN OUTP OUTN VCM IBIAS`.

## Devices

Each transistor is one instance with `w` the finger width times the finger count and `ng` the finger count, both from the design point. Wells and bodies are tied as listed. The input pair sits in its own well on the tail node, because the device model has no body effect.

| instance | role | type | drain | gate | source | body |
|---|---|---|---|---|---|---|
| M0 | tail | pmos | `tail` | `pbias` | `VDD` | `VDD` |
| M1 | pair | pmos | `first_p` | `INP` | `tail` | `tail` |
| M2 | pair | pmos | `first_n` | `INN` | `tail` | `tail` |
| M3 | load | nmos | `first_p` | `load_gate` | `VSS` | `VSS` |
| M4 | load | nmos | `first_n` | `load_gate` | `VSS` | `VSS` |
| M5 | driver | nmos | `OUTP` | `first_p` | `VSS` | `VSS` |
| M6 | driver | nmos | `OUTN` | `first_n` | `VSS` | `VSS` |
| M7 | source | pmos | `OUTP` | `pbias` | `VDD` | `VDD` |
| M8 | source | pmos | `OUTN` | `pbias` | `VDD` | `VDD` |
| M9 | CMFB pair | nmos | `error_p` | `sense` | `error_tail` | `VSS` |
| M10 | CMFB pair | nmos | `error_n` | `VCM` | `error_tail` | `VSS` |
| M11 | CMFB tail | nmos | `error_tail` | `nbias` | `VSS` | `VSS` |
| M12 | CMFB load | pmos | `error_p` | `error_p` | `VDD` | `VDD` |
| M13 | CMFB load | pmos | `error_n` | `error_n` | `VDD` | `VDD` |
| M14 | CMFB mirror | pmos | `load_gate` | `error_n` | `VDD` | `VDD` |
| M15 | CMFB diode | nmos | `load_gate` | `load_gate` | `VSS` | `VSS` |
| M16 | CMFB boost | pmos | `load_gate` | `pbias` | `VDD` | `VDD` |
| M17 | CMFB return | pmos | `error_return` | `error_p` | `VDD` | `VDD` |
| M18 | CMFB return diode | nmos | `error_return` | `error_return` | `VSS` | `VSS` |
| M19 | CMFB subtract | nmos | `load_gate` | `error_return` | `VSS` | `VSS` |
| MB1 | bias diode | nmos | `nbias` | `nbias` | `VSS` | `VSS` |
| MB2 | bias mirror | nmos | `cascode` | `nbias` | `VSS` | `VSS` |
| MB3 | bias diode | pmos | `pbias` | `pbias` | `VDD` | `VDD` |
| MB4 | bias cascode diode | nmos | `IBIAS` | `IBIAS` | `nbias` | `VSS` |
| MB5 | bias cascode | nmos | `pbias` | `IBIAS` | `cascode` | `VSS` |

| instance | part | first terminal | second terminal | sizes |
|---|---|---|---|---|
| RZP, RZN | Rz, rppd | `first_p`, `first_n` | `miller_p`, `miller_n` | `rz_width`, `rz_length`, `rz_units` as `m` |
| CCP, CCN | Cc, cmim | `miller_p`, `miller_n` (top plate) | `OUTP`, `OUTN` (bottom plate) | `cc_width`, `cc_length`, `cc_units` as `m` |
| RSP, RSN | sense resistor, rhigh | `OUTP`, `OUTN` | `sense` | `sense_width`, `sense_length`, `sense_bends` as `b` |
| CSP, CSN | sense shunt, cmim | `sense` (top plate) | `OUTP`, `OUTN` (bottom plate) | `sense_shunt_width`, `sense_shunt_length`, `sense_shunt_units` as `m` |

The error amplifier's output is the difference of its two halves. M14 copies M10's current into `load_gate`, and M19 takes away M9's current, which M17 copies from M12 into the diode M18. M16 supplies the rest of M15's current, so at balance the two halves carry equal currents and the sense midpoint sits at VCM. A common-mode step of the error pair's tail reaches both halves and drops out of the difference. Without M17 to M19 the output came from M10 alone, the tail's conductance made the gain from VCM about 6 % larger than the gain from the midpoint, and the loop gain derived at the midpoint turned negative at low frequency (section CMFB loop study).

The resistors' bodies are on `VSS`. The sense midpoint is the net `sense`, which a testbench reaches as `v(xdut.sense)`. The bottom plate of every MIM (Metal5, which faces the substrate) is on the low-impedance output.

## Sizes from the design point

Every size attribute of the schematic is `tcleval($::ota(NAME))`. `python -m sg13analog.sizing.xschem_sizes` writes the array from the design point into `build/ota/sizes.tcl` (for example `set ::ota(M1_w) 128u`), with `NAME_w`, `NAME_l` and `NAME_ng` for each transistor and the passives' entries of the table above. It also writes `build/ota/design.spice`, the parameters that the testbenches read through signoff's `[spice] include`:

```
.param vicm=0.41 vcm_of_vdd=0.5 ibias=20u
```

A design point that lacks a value, or holds one that is not a positive number (a whole number for a count), stops the command with a message that names the value, such as `device.M1.fingers`, and both files are removed.

`make ota-netlists` netlists the schematic and the testbenches with `python -m sg13analog.netlist`, which runs

```
xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
    --tcl 'set undo_type memory; set top_is_subckt 1; source build/ota/sizes.tcl' -o FOLDER blocks/ota/ota.sch
```

with `XSCHEM_USER_LIBRARY_PATH` set to the repository root, so that `blocks/ota/ota.sym`, `benches/ota_loop.sym` and `benches/ota_unity.sym` are found by those names. Testbenches are netlisted with `top_is_subckt 0`, because with 1 xschem wraps the whole deck, `.control` included, in a `.subckt` and still exits 0. One xschem run at a time holds a lock on `build/xschem.lock`, because runs started together can exit without a netlist. The netlist is refused, and no file is written, when it holds `=?` (xschem writes `l=?` for an entry missing from the array and exits 0), `tcleval` or `$::`, when a block netlist defines no subcircuit of the schematic's name, and when a testbench has no top-level instance of `ota` or a `.control` block inside a `.subckt`. Without xschem on `PATH`, `make` and `.ci/run` stop with a message that says so.

| file | written from |
|---|---|
| `build/ota/ota.spice` | `blocks/ota/ota.sch`, the subcircuit that `signoff/ota.toml` names as the schematic |
| `build/ota/benches/op.spice` | `benches/ota_op.sch` |
| `build/ota/benches/ac.spice` | `benches/ota_ac.sch` |
| `build/ota/benches/noise.spice` | `benches/ota_noise.sch` |
| `build/ota/benches/offset.spice` | `benches/ota_offset.sch` |
| `build/ota/benches/cmfb.spice` | `benches/ota_cmfb.sch` |
| `build/ota/benches/closedloop.spice` | `benches/ota_closedloop.sch` |

## Testbenches

Each testbench holds the OTA at the top level as `xdut`, a 0.5 pF capacitor on each output, the supply `{vdd}` that signoff sets for each corner, VCM at `vcm_of_vdd` times the supply, and the 20 uA reference fed from the same supply into `IBIAS`, so the supply current holds it. In `ac`, `noise` and `cmfb` the inputs are held at VICM by `benches/ota_loop.sch`, which feeds back the differential output alone: each input is driven through 1 GH from a controlled source at VICM ± (V(OUTN) − V(OUTP))/2, with the sign that gives negative feedback, and the source `VIN` drives the inputs differentially through 1 F. A loop that also fed back the common mode would fight the CMFB, and in a probe it latched both outputs at VDD (Design review, Sixth review, T1). Each testbench sets `.nodeset` on both outputs at 0.6 V. From zero, ngspice settled the operating point at fs with the sense midpoint at 1.5e14 V and the outputs at 2.16 V, where the kit's rhigh model had left its valid range.

The measurement lines of each testbench are in an include file beside it, which the CACE template of the same measurement will read too.

| bench | testbench | include | method | figures |
|---|---|---|---|---|
| `op` | `benches/ota_op.sch` | `benches/ota_op.control` | operating point | `idd_ma`, `vout_cm_v` |
| `ac` | `benches/ota_ac.sch` | `benches/ota_ac.control` | operating point, then AC from 1 Hz to 10 GHz, 40 points a decade; the gain is (V(OUTP) − V(OUTN))/(V(INP) − V(INN)), read at 10 Hz, its 0 dB crossing and the phase there | `vout_p_v`, `vout_n_v`, `dc_gain_db`, `ugbw_mhz`, `phase_margin_deg` |
| `noise` | `benches/ota_noise.sch` | `benches/ota_noise.control` | `.noise` of V(OUTP, OUTN) referred to `VIN` at the single frequency 10 MHz | `vn_10meg_nv` |
| `offset` | `benches/ota_offset.sch` | `benches/ota_offset.control` | unity-gain differential DC feedback; the gain A at 1 Hz from AC sources in series with the inputs, then the operating point | `offset_gain_db`, `vos_mv` |
| `cmfb` | `benches/ota_cmfb.sch` | `benches/ota_cmfb.control` and `benches/ota_loop_margin.control` | AC on VCM from 1 Hz to 10 GHz with the differential loop held as in `ac`; T = Vs/(VCM − Vs) from the sense midpoint `v(xdut.sense)` | `loop_crossings`, `loop_low`, `loop_ugbw_mhz`, `phase_margin_deg` |
| `closedloop` | `benches/ota_closedloop.sch` | `benches/ota_closedloop.control` | the gain-of-10 inverting stage, differential AC from 1 kHz to 10 GHz, 100 points a decade | `stage_gain_db`, `bw_mhz` |

### Offset

`benches/ota_unity.sch` closes the OTA in unity-gain differential feedback with no inductor: each input is driven directly from a controlled source at VICM ± (V(OUTN) − V(OUTP))/2, so V(INP) − V(INN) = −Vout,diff. With the input-referred offset Vos at INP, Vout,diff = A·(Vos − Vout,diff), and the bench prints the signed `vos_mv` = Vout,diff·(1 + A)/A. A positive offset at INP, like a source in series with INP that raises the pin, gives a positive figure. The sources `VINJP` and `VINJN` add ±0.5 V of AC and no DC in series with the inputs, and A is the real part of (V(OUTP) − V(OUTN))/(V(INP) − V(INN)) at 1 Hz in the same run and the same mismatch sample. The row takes the sigma of the signed figures over 40 samples at tt.

### CMFB loop

The `cmfb` bench drives VCM with 1 V of AC and reads the loop gain T = Vs/(VCM − Vs) from the sense midpoint, which holds for any sense network because the error amplifier subtracts Vs from VCM. The margin lines in `benches/ota_loop_margin.control` count the crossings of |T| = 1 over the sweep and read the real part of T at 1 Hz. Only a loop that crosses once and is above 1 and positive at 1 Hz, that is negative feedback, gets `phase_margin_deg` = 180 degrees plus the phase of T at the crossing, followed from 1 Hz. Any other loop prints `loop_crossings` and `loop_low` alone, so signoff finds no figure and fails the row.

### Closed loop

The stage is the specification's gain of 10, with ideal resistors R1 = 10 kohm from each source to the inverting summing node and R2 = 100 kohm from each output back, and 0.5 pF on each output. Each source sits at VICM − (VCM − VICM)·R1/R2, so the summing nodes rest at VICM with the outputs at VCM, and carries 0.5 V of AC in opposite phases. `bw_mhz` is the −3 dB point of |V(OUTP) − V(OUTN)| against its value at 1 kHz.

### Checks of the benches

| test | case | result (CI run of commit 7dca824) |
|---|---|---|
| `tests/test_ota_benches.py` | `ac` holds both outputs within 30 mV of VCM and their difference within 5 mV at the seven corners | passed |
| | `offset` with an ideal 2 mV source in series with INP, tt, no mismatch | +2.0 mV within 5 %, passed |
| | the same source in series with INN | −2.0 mV within 5 %, passed |
| | `offset` with no source and no mismatch | within 0.1 mV of zero, passed |
| | `offset_gain_db` against the `ac` bench's `dc_gain_db` at tt | within 0.1 dB, passed |
| | margin lines on a two-pole loop of 100 with poles at 10 Hz and 1 kHz | the hand value 52.6 degrees within 0.3 degrees, passed |
| | margin lines on a loop below 1, on a loop that crosses three times and on a negative loop | no `phase_margin_deg`, passed |
| | `sg13analog.sizing.closedloop` with the gain, bandwidth and margin of `ac` and the pair's Cgg from the design point, against `closedloop` at tt | 47.4 MHz predicted against 40.0 MHz, +18.6 % against a 5 % bound; listed miss (strict xfail) |

The closed-loop mapping misses because its OTA is two poles fitted to the gain, the unity-gain frequency and the phase margin. Rz's zero keeps the real |A| near its crossing above that line, so at the stage's crossover near 30 MHz the real gain is about 10 % below the model's (10.6 against 11.8 at tt). With the `ac` bench's own A(f) and the same Cin, the stage's formula gives 42.1 MHz (a scratch calculation on the working tree before commit 2d3b2df). The mapping therefore reads the closed-loop bandwidth high, and the stretch row stands on the bench's figure.

## Figures on the schematic

`signoff run signoff/ota.toml` simulates the schematic at the seven corners of the OTA's limits and holds each row with a bench under `ROW/schematic`. The row itself stays open in `signoff/pending` until the layout exists. The figures below were printed by `signoff sim signoff/ota.toml BENCH` on the clean clone of commit 7dca824 whose `bash .ci/run` passed. The same run's `values.csv` holds the same figures for every row.

| corner | supply current (mA) | output common mode (V) | from VCM (mV) | DC gain (dB) | unity-gain bandwidth (MHz) | phase margin (degrees) | input noise at 10 MHz (nV/rtHz) | CMFB phase margin (degrees) | closed-loop bandwidth (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.927 | 0.599 | −0.6 | 54.85 | 334.0 | 71.1 | 7.92 | 68.1 | 39.96 |
| ss_hot | 0.918 | 0.538 | −1.9 | 52.24 | 229.8 | 73.5 | 10.29 | 70.6 | 27.08 |
| ff_cold | 0.943 | 0.660 | −0.1 | 56.78 | 461.1 | 65.4 | 6.29 | 63.8 | 53.64 |
| sf | 0.928 | 0.598 | −2.1 | 54.57 | 332.6 | 71.0 | 7.95 | 67.9 | 39.79 |
| fs | 0.927 | 0.601 | +0.7 | 55.12 | 336.3 | 71.3 | 7.88 | 68.0 | 40.19 |
| ss_hot_rc | 0.918 | 0.538 | −1.9 | 52.14 | 221.9 | 69.8 | 10.29 | 68.9 | 27.31 |
| ff_cold_rc | 0.943 | 0.660 | −0.1 | 56.84 | 512.1 | 67.0 | 6.30 | 65.5 | 53.29 |
| limit | at most 1.5 | | | at least 50 | at least 200 | at least 60 | at most 15 | at least 45 | at least 20, stretch |

Every row with a bench is met at every corner, the stretch row included. The tightest are the unity-gain bandwidth at ss_hot_rc (221.9 MHz), the DC gain at ss_hot_rc (52.14 dB), the phase margin at ff_cold (65.4 degrees) and the CMFB phase margin at ff_cold (63.8 degrees). The `ac` bench printed equal outputs at every corner, so their difference is below the printed resolution of 10 uV. The output common mode lies within 2.1 mV of VCM.

| offset sigma at tt | figure | source |
|---|---|---|
| Pelgrom prediction of the design point, one instance per device | 0.991 mV | `python -m sg13analog.sizing.report`, CI run of commit 7dca824 |
| 40 samples, the row | 0.928 mV (−2.02 to +1.64 mV) | `signoff run signoff/ota.toml`, CI run of commit 7dca824 |
| 300 samples | 0.929 mV (−2.66 to +2.79 mV) | `signoff sim signoff/ota.toml offset --schematic --samples 300` on the clean clone of commit 7dca824, outside CI |
| limit | at most 2 mV | |

The prediction counts the pair and the loads alone and lies 6.8 % above the 40-sample figure.

The predictions of the design point stand beside these figures in Sizing, section Predicted and simulated.

## CMFB loop study

`python -m sg13analog.cmfb_loop` (`make cmfb-study`, part of `make check`) sets the `cmfb` bench's margin beside the margin of the loop broken at the error amplifier's sense input, at the seven corners of the OTA's limits (`study:cmfb_loop_check`). It writes a copy of `build/ota/ota.spice` for the study alone, `build/cmfb_loop/ota_broken.spice`, in which M9's gate is moved from `sense` to a new node `sense_cut`. That node is held at the closed loop's DC level through 1 GH from `sense` and driven through 1 F by a 1 V AC source. A replica of M9 stays on `sense` as the sense network's own load, with its drain and source driven by unity controlled sources from M9's drain and source, so the midpoint sees the gate load that it sees in the closed loop. The study's bench is the `cmfb` deck with VCM at DC alone and `benches/ota_cmfb_broken.control` in place of its measurement, which reads T = −V(sense)/V(sense_cut) with the same margin lines. Both loops run in `signoff sim`, the broken one from a scratch configuration in `build/cmfb_loop`, so they read the same models and corners. The command fails when the two margins differ by more than 3 degrees at a corner, when a corner of the limits has no margin in either run, and when a run log is missing or holds a line that is not a list of figures.

| corner | derived from the sense midpoint (degrees) | broken loop (degrees) | difference (degrees) | broken loop's crossing (MHz) | predicted (degrees) |
|---|---|---|---|---|---|
| tt | 68.06 | 66.29 | +1.77 | 34.2 | 61.20 |
| ss_hot | 70.61 | 69.06 | +1.55 | 23.5 | 63.83 |
| ff_cold | 63.85 | 61.80 | +2.04 | 48.0 | 57.08 |
| sf | 67.95 | 66.24 | +1.70 | 33.8 | 60.99 |
| fs | 68.04 | 66.19 | +1.85 | 34.8 | 61.53 |
| ss_hot_rc | 68.95 | 67.44 | +1.51 | 23.9 | 61.65 |
| ff_cold_rc | 65.46 | 63.52 | +1.94 | 47.8 | 59.08 |

The figures are from `make cmfb-study` and `make sizing-report` in the CI run of commit 7dca824. The two simulated margins agree within 2.04 degrees at every corner, and the derived one reads high at every corner. The prediction of the design point reads 4.4 to 5.8 degrees below the broken loop, because its loop gain near the crossing is about 17 % above the simulated one (1.35 against 1.15 at 30 MHz at tt, a scratch comparison on the working tree before commit 2d3b2df).

The first `cmfb` run on the schematic of commit 73b25f2 gave a derived loop gain of −27 at 1 Hz at tt, so the margin lines printed no figure at any corner. The error amplifier's output came from M10 alone, and the tail's conductance (13.6 uS against gm9 of 0.24 mS at tt) made the gain from VCM about 6 % larger than the gain from the midpoint. With a loop gain near 85 that turns Vs/(VCM − Vs) negative. The derived margin, read regardless of the sign, was also 3.5 to 10.8 degrees above the broken loop's. The design was mended in the attempts below, each run with the study's two loops on an edited copy of the schematic netlist in scratch runs before commit 2d3b2df (not kept).

| attempt | change | derived loop gain at 1 Hz, tt | difference (degrees) |
|---|---|---|---|
| 0 | the design point of commit 73b25f2 | −26.8 | +3.5 to +10.8 |
| 1 | the error amplifier's tail first: M11 at L = 2 um with 16 fingers | −40.2 | +7.7 to +14.6 |
| 2 | the difference of the halves (M17 to M19) and M16 at 16 fingers | +142 | +8.6 to +11.0 |
| 3 | attempt 2 with the error pair at 8 fingers of 2 um and L = 0.13 um | +112 | +2.9 to +3.7 |
| 4 | attempt 2 with the error pair at 4 fingers of 2 um and L = 0.13 um | +105 | +2.0 to +2.4 |
| 5 | attempt 2 with the error pair at 2 fingers of 2 um and L = 0.3 um, and the sense shunts at 6 um square | +93 | +1.9 to +2.2 |

The tail alone could not mend it, because the gain difference comes from the tail's conductance against gm9, which a longer tail lowers only slowly, while the larger loop gain made the derived figure worse. Taking the difference of the two halves removes the tail's part, and the derived loop gain became positive. The remaining difference came from VCM reaching the midpoint through M10's and M9's gate-source capacitances and the tail, about 0.16 of VCM above 60 MHz. It grows with the error pair's gate area against the midpoint's capacitance, so the pair was made small. Attempt 4 left M11 below its saturation voltage at ss_hot (0.136 V against 0.175 V in the simulation), so the error pair of attempt 5 was chosen, with a lower VGS. In the design point M11's drain lies 2.4 mV above its saturation voltage at ss_hot and ss_hot_rc (0.178 V against 0.175 V) and 66 to 177 mV above it at the other corners, in operating points of the `cmfb` decks of the CI run of commit 7dca824. The larger sense shunts, 55 fF against 38 fF at tt, load each output by 17 fF more. In attempt 2, a capacitor of 300 fF from the midpoint to ground instead brought the two margins within 3.6 degrees, but it took the broken loop's margin down to 37.3 degrees at ss_hot_rc. The synthesis of commit 2d3b2df builds attempt 5 (Sizing, Design point).

At ss and −40 C at 1.08 V, the budget corner of the headroom, M11's drain sits 21 mV below its saturation voltage in the prediction, and the design point records that miss. Since the error amplifier's output is the difference of its halves, a smaller tail current lowers the loop gain but does not move the balance.
