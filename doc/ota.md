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

with `XSCHEM_USER_LIBRARY_PATH` set to the repository root, so that `blocks/ota/ota.sym` and `benches/ota_loop.sym` are found by those names. Testbenches are netlisted with `top_is_subckt 0`, because with 1 xschem wraps the whole deck, `.control` included, in a `.subckt` and still exits 0. One xschem run at a time holds a lock on `build/xschem.lock`, because runs started together can exit without a netlist. The netlist is refused, and no file is written, when it holds `=?` (xschem writes `l=?` for an entry missing from the array and exits 0), `tcleval` or `$::`, when a block netlist defines no subcircuit of the schematic's name, and when a testbench has no top-level instance of `ota` or a `.control` block inside a `.subckt`. Without xschem on `PATH`, `make` and `.ci/run` stop with a message that says so.

| file | written from |
|---|---|
| `build/ota/ota.spice` | `blocks/ota/ota.sch`, the subcircuit that `signoff/ota.toml` names as the schematic |
| `build/ota/benches/op.spice` | `benches/ota_op.sch` |
| `build/ota/benches/ac.spice` | `benches/ota_ac.sch` |
| `build/ota/benches/noise.spice` | `benches/ota_noise.sch` |

## Testbenches

Each testbench holds the OTA at the top level as `xdut`, a 0.5 pF capacitor on each output, the supply `{vdd}` that signoff sets for each corner, VCM at `vcm_of_vdd` times the supply, and the 20 uA reference fed from the same supply into `IBIAS`, so the supply current holds it. The inputs are held at VICM by `benches/ota_loop.sch`, which feeds back the differential output alone: each input is driven through 1 GH from a controlled source at VICM ± (V(OUTN) − V(OUTP))/2, with the sign that gives negative feedback, and the source `VIN` drives the inputs differentially through 1 F. A loop that also fed back the common mode would fight the CMFB, and in a probe it latched both outputs at VDD (Design review, Sixth review, T1). Each testbench sets `.nodeset` on both outputs at 0.6 V. From zero, ngspice settled the operating point at fs with the sense midpoint at 1.5e14 V and the outputs at 2.16 V, where the kit's rhigh model had left its valid range.

The measurement lines of each testbench are in an include file beside it, which the CACE template of the same measurement will read too.

| bench | testbench | include | method | figures |
|---|---|---|---|---|
| `op` | `benches/ota_op.sch` | `benches/ota_op.control` | operating point | `idd_ma`, `vout_cm_v` |
| `ac` | `benches/ota_ac.sch` | `benches/ota_ac.control` | operating point, then AC from 1 Hz to 10 GHz, 40 points a decade; the gain is (V(OUTP) − V(OUTN))/(V(INP) − V(INN)), read at 10 Hz, its 0 dB crossing and the phase there | `vout_p_v`, `vout_n_v`, `dc_gain_db`, `ugbw_mhz`, `phase_margin_deg` |
| `noise` | `benches/ota_noise.sch` | `benches/ota_noise.control` | `.noise` of V(OUTP, OUTN) referred to `VIN` at the single frequency 10 MHz | `vn_10meg_nv` |

`tests/test_ota_benches.py` runs `signoff sim signoff/ota.toml ac` and holds both outputs of the `ac` bench within 30 mV of VCM and their difference within 5 mV at all seven corners.

## Figures on the schematic

`signoff run signoff/ota.toml` simulates the schematic at the seven corners of the OTA's limits and holds each row with a bench under `ROW/schematic`. The row itself stays open in `signoff/pending` until the layout exists. The figures below were printed by `signoff sim signoff/ota.toml BENCH` for `op`, `ac` and `noise` on the clean clone of commit 1a93869 whose `bash .ci/run` passed. The same run's `values.csv` holds the same gain, bandwidth, margin, noise and current.

| corner | supply current (mA) | output common mode (V) | from VCM (mV) | DC gain (dB) | unity-gain bandwidth (MHz) | phase margin (degrees) | input noise at 10 MHz (nV/rtHz) |
|---|---|---|---|---|---|---|---|
| tt | 0.887 | 0.590 | -9.8 | 54.80 | 333.6 | 71.0 | 7.92 |
| ss_hot | 0.880 | 0.524 | -16.1 | 52.15 | 229.8 | 73.3 | 10.29 |
| ff_cold | 0.901 | 0.656 | -3.7 | 56.74 | 460.0 | 65.3 | 6.30 |
| sf | 0.889 | 0.586 | -14.0 | 54.50 | 332.0 | 70.8 | 7.95 |
| fs | 0.886 | 0.594 | -6.1 | 55.07 | 335.7 | 71.1 | 7.88 |
| ss_hot_rc | 0.880 | 0.524 | -16.1 | 52.05 | 222.0 | 69.6 | 10.29 |
| ff_cold_rc | 0.901 | 0.656 | -3.7 | 56.81 | 509.9 | 67.0 | 6.30 |
| limit | at most 1.5 | | | at least 50 | at least 200 | at least 60 | at most 15 |

Every row with a bench is met at every corner. The tightest are the unity-gain bandwidth at ss_hot_rc (222.0 MHz), the DC gain at ss_hot_rc (52.05 dB) and the phase margin at ff_cold (65.3 degrees). The `ac` bench printed equal outputs at every corner, so their difference is below the printed resolution of 10 uV. The output common mode lies 4 to 16 mV below VCM. The predictions of the design point stand beside these figures in Sizing, section Predicted and simulated.
