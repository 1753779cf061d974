# Primitives gallery

The gallery holds one cell for each layout primitive, each with a schematic written by the primitive and a testbench. Cells are drawn by `blocks/primitives/layout.py` into `build/gds/`, and their schematics go to `build/schematics/`. The gallery is signed off with `signoff run signoff/primitives.toml` at `tt`, `ss_hot` and `ff_cold`.

## Common-centroid pair

`diff_pair(layout, device, w, l, fingers, dummies=1, ring=True, ring_width=0.5)` draws two devices of one type in two rows. The upper row is ABBA and the lower row BAAB, so each device has its centroid at the centre of the cell. Each row is one kit `nmos` or `pmos` PCell with a shared diffusion, and the fingers of a group share their drain. A group must therefore hold an even number of fingers, which makes `fingers` per device a multiple of 8. Every row ends in `dummies` dummy fingers whose gates, sources and drains are tied to `S`. The schematic leaves them out.

The upper row with its tracks and its half of the joins is one subcell, and the lower row is the same subcell turned by 180 degrees. The turn maps A onto B, so the two halves see the same wiring by construction. Drains and sources are brought down to Metal2 tracks in the channel between the rows, and gates up to Metal2 tracks outside. Metal3 bars at the sides join the tracks of the two rows.

| port | layer | place |
|---|---|---|
| `GA` | Metal3 | outer bar on the left |
| `GB` | Metal3 | outer bar on the right |
| `DA` | Metal3 | inner bar on the left |
| `DB` | Metal3 | inner bar on the right |
| `S` | Metal2 | centre track, reaching past both sides |
| `B` | Metal1 | lower side of the guard ring |

The following inputs are refused with a `ValueError` before any shape is drawn.

| input | limit |
|---|---|
| `device` | `sg13_lv_nmos` or `sg13_lv_pmos` |
| `w` | at least 0.30 um and on the 10 nm grid, because the PCell drops its contacts otherwise |
| `l` | at least 0.13 um and on the 10 nm grid |
| `fingers` | a positive multiple of 8 |
| `dummies` | a whole number of at least 1 |
| kit | `PDK_ROOT` set and holding `ihp-sg13g2` |

## Guard ring

`guard_ring(layout, kind, inner, width=0.5, net="B")` draws a closed ring of Activ just outside the box `inner`, with a row of contacts along every side and Metal1 over the whole ring. A `ptap` ring carries pSD, and an `ntap` ring sits in an NWell that also covers the inside of the ring, so a PMOS pair inside it shares the well. The width must be at least 0.30 um, the least that holds a contact.

## Current mirrors

`mirror(layout, device, w, l, fingers, ratios, dummies=1, ring=True, ring_width=0.5)` draws a simple mirror of one device type with one or more outputs. The input has `fingers` fingers of width `w`, and output k has `ratios[k] * fingers`. The fingers are grouped in units of two that share one drain strip, so `fingers` must be even. All units lie in one row of one kit PCell, and neighbouring units share their source strip. The row is symmetric about its centre, so every device has its centroid there. Each half of the row spreads every device evenly over its length rather than grouping it. A device with an odd number of units takes the centre unit, and only one device can, so a ratio set that leaves two devices odd is refused with the input finger count that would work. The 1:1:4 mirror with 4 input fingers has the row below, where I is the input and 1 and 2 are the outputs (one letter per unit, D a dummy finger).

```
D 2 I 2 1 2 2 | 2 2 1 2 I 2 D
```

Sources and drains are brought down to Metal2 tracks under the row, one for `S` and one for each device. Gates go up to one Metal2 gate track, and a Metal3 bar at the left side joins it to the input's drain track. The dummy fingers at both ends have their gates, sources and drains on `S`. The schematic has one device per output with `ng` equal to its finger count, and the dummies are left out.

`cascode_mirror(layout, device, w, l, fingers, ratios, lc, wc=None, dummies=1, ...)` draws a wide-swing cascode mirror. Its mirror row is the simple mirror's row with the drains on the middle nodes, turned over so that its tracks lie above it. The cascodes lie in a second row above a channel, in the same unit order, with length `lc` and finger width `wc` (by default `w`). The cascode sources of different devices are different nets, so in that row each unit is its own two-finger PCell, and a dummy PCell at each end is tied to `S`. The tracks of the two rows face each other across the channel and are joined by Metal3 jumpers for the middle nodes and for `S`. A Metal3 bar at the left joins the input cascode's drain to the mirror gates. The cascode gates go up to the `BC` track. `BC` is biased from outside, as in any wide-swing mirror, and its voltage sets the drain voltage of the mirror devices.

| port | layer | simple mirror | cascode mirror |
|---|---|---|---|
| `IN` | Metal3 | bar at the left, input drain and all gates | bar at the left, input cascode drain and the mirror gates |
| `OUT1` .. `OUTN` | Metal2 | drain track under the row | cascode drain track in the channel |
| `BC` | Metal2 | | gate track above the cascode row |
| `S` | Metal2 | source track under the row | source track in the channel |
| `B` | Metal1 | lower side of the guard ring | lower side of the guard ring |

A ptap ring surrounds an NMOS mirror, and an ntap ring in its own NWell surrounds a PMOS mirror, whose devices share one NWell. The following inputs are refused with a `ValueError` before any shape is drawn.

| input | limit |
|---|---|
| `device` | `sg13_lv_nmos` or `sg13_lv_pmos` |
| `w`, `wc` | from 0.30 um to 10 um and on the 10 nm grid |
| `l`, `lc` | from 0.13 um to 10 um and on the 10 nm grid |
| `fingers` | a positive even whole number |
| `ratios` | one or more whole numbers of at least 1 (4.0 is accepted, 2.5 is not) |
| symmetry | at most one device with an odd number of two-finger units |
| gates in a row | at most 100, with the dummies |
| `dummies` | a whole number of at least 1 |
| `ring_width` | at least 0.30 um and on the 10 nm grid |

The upper limits are the kit's `nmos_maxW`, `nmos_maxL` and `nmos_maxNG`. The kit does not say whether its maximum width is per finger or per device, and it is applied here per finger.

## MIM capacitor array

`cap_array(layout, w, pattern, l=None, rows=1, dummies=True, split=False)` draws `cmim` units of one size (w x l um, square when `l` is left out) in a common-centroid array. `pattern` gives the unit count of each group, so `[1, 2, 4]` is a binary-weighted array of three capacitors and `[4, 4]` two matched halves. The inner array has `rows` rows. Its positions pair up under a half turn about the centre, and every group takes whole pairs, so every group has its centroid at the centre of the array. A group with an odd count takes the centre unit, which needs an odd number of rows and columns, and only one group can. A pattern with two odd groups is therefore refused. The pairs are handed out from the centre outwards, each group's share spread evenly over that order, and fill dummies take the outermost pairs when the units do not fill the rows. The gallery pattern gives the row below (groups 1 to 3).

```
3 2 3 1 3 2 3
```

By default a ring of dummy units surrounds the inner array. Every dummy, in the ring or as a fill, has its top plate tied to its own bottom plate through a TopVia1 just below the MIM, so LVS drops it as a shorted device. With `dummies=False` the ring is left out, for capacitors that need a ratio only between themselves.

The bottom plates of a column form one Metal5 strip. Each unit's top plate leaves on a TopMetal1 stub to the right, into the channel between its column and the next. There a TopMetal2 track for that unit runs up to the bus of its group. Each of the `rows` units of a column has its own track, and every stub crosses all tracks of its channel, so all units have stubs and tracks of one length. The wiring of a group therefore grows in step with its unit count. The group buses are TopMetal1 lines above the array. They keep 8 um clear of it, which is the side halo of Magic's capacitance extraction, so the extraction finds no coupling from a bus to the bottom plates.

With a joint bottom (the default) the strips meet in a Metal5 bus below the array, which is `BOT`. With `split=True` every group has a bottom plate of its own. Each strip then ends in a Metal5 tail 2 um wide, and all tails run down to the lowest of the Metal4 buses below the array, one bus per group with group 1 nearest the array. A tail lands on its own group's bus through an array of Via4 and only crosses the other buses. All tails have one length, so the bottom wiring of a group also grows with its unit count, and the narrow tail keeps the coupling between two groups' bottoms at the crossings small. A column's strip can belong to one group only, so a split bottom needs a placement in which no column holds units of two groups. In one row every placement qualifies. Split bottoms are drawn without the ring, because the ring's side columns would belong to no group.

| port | layer | place |
|---|---|---|
| `TOP1` .. `TOPN` | TopMetal1 | bus of group k (`TOPk`) above the array, group 1 lowest |
| `BOT` | Metal5 | bus below the array (joint bottom) |
| `BOT1` .. `BOTN` | Metal4 | bus of group k below the array, group 1 highest (split bottoms) |

The schematic has one `cap_cmim` per unit, top plate first, group by group, and no dummies. The following inputs are refused with a `ValueError` before any shape is drawn.

| input | limit |
|---|---|
| `w`, `l` | at least 2.4 um, the least size whose top plate holds two rows of Vmim and so meets TopMetal1's width of 1.64 um (the PCell itself goes down to 1.14 um), and on the 10 nm grid |
| unit area | at most 5625 um2 (MIM.g) |
| `pattern` | one or more whole numbers of at least 1, at most one of them odd |
| `rows` | a whole number of at least 1, odd when a group is odd |
| `dummies`, `split` | `True` or `False`, and not both `True` |
| `split` | no column of the placement holds units of two groups (so `[4, 4]` in two rows is refused), and no column holds fill dummies alone |
| kit | `PDK_ROOT` set and holding `ihp-sg13g2` |

The bottom plate (Metal5) lies below the MIM dielectric and faces the substrate. The top plate (TopMetal1 through Vmim) is shielded from the substrate by the bottom plate, and only its stubs, tracks and buses see the substrate. In a circuit, the bottom plate therefore goes on the node of lower impedance.

## Resistor ladder

`resistor_ladder(layout, w, l, units, taps=None, b=0, ps=0.18, device="rppd", dummy_port=False)` draws `units` resistor units of width `w` and stripe length `l` in series, side by side with 0.9 um between their bodies. Each unit is one kit PCell, `rppd` (260 ohm/sq) or `rhigh` (1360 ohm/sq) as `device` says, bent `b` times at a stripe space `ps`. A straight unit (b = 0) has its contacts at opposite ends, so every other unit runs backwards and the joints alternate between the bottom and the top edge. An odd `b` brings both contacts of a unit to the bottom, and every joint then lies on the bottom edge. The joints are Metal1 jumpers between neighbouring contacts. A dummy at each end, 0.9 um from the end unit, has both contacts tied to the adjacent end of the ladder, so LVS drops it as a shorted device. For a straight unit or an odd `b` the dummy is a unit of the same size, and for an even `b` of 2 or more it is a single unbent stripe of the same `w` and `l` (see below). The PCell leaves gaps in EXTBlock narrower than EXTB.b allows for some bends and spaces, and the primitive fills them.

With `dummy_port=True` the dummies are not tied to the ends. Each dummy is shorted on itself by a Metal1 strip round its outer side, and both strips rise to a Metal2 line 0.5 um above the units, which is the port `D`. The capacitance of the dummies then lands on whatever node `D` is tied to, so a quiet node keeps it off the ends. `D` connects to no device after LVS drops the shorted dummies, and signoff's LVS matches it as a port.

| port | layer | place |
|---|---|---|
| `T0` | Metal1 | first contact of unit 1 |
| `Tk` | Metal1 | jumper between unit k and unit k+1, for each k in `taps` (by default every inner joint) |
| `TN` | Metal1 | last contact of unit N, tied to the right-hand dummy unless the dummies have their own port |
| `D` | Metal2 | line above the units that ties both dummies (only with `dummy_port=True`, last in the port order) |

The schematic has one `rppd` or `rhigh` per unit with its bulk on `sub!`, and `ps` when the unit is bent. A joint that is not a tap is an internal net `Jk`. The following inputs are refused with a `ValueError` before any shape is drawn.

| input | limit |
|---|---|
| `device` | `rppd` or `rhigh` |
| `w`, `l` | from 0.5 um to 1000 um and on the PCell's 5 nm grid; for `rhigh`, `l` from 0.96 um |
| `b` | a whole number from 0 to 100 |
| `ps` | from 0.18 um to 9.99 um and on the 5 nm grid; with an even `b` of 2 or more below 0.4 um, because from 0.4 um the PCell draws such a unit broken |
| `ps`, rppd | with two or more bends not between 0.36 and 0.67 um, where the PCell stops on an error in its pSD notch fill and leaves the unit unfinished |
| `ps`, rhigh | with one or more bends not between 0.36 and 0.67 um where the contacts stay in the body (b = 1, or `ps` from 0.4 um), because the PCell leaves pSD notches under 0.31 um (pSD.b) between its contact heads |
| `l` with bends | with two or more bends and `ps` below 0.4 um the PCell moves the contacts out and shortens the inner stripes, which must keep 0.5 um (rppd) or 0.96 um (rhigh) |
| `dummy_port` | `True` or `False` |
| `units` | a whole number of at least 2 |
| `taps` | whole numbers from 1 to N − 1, each once |
| kit | `PDK_ROOT` set and holding `ihp-sg13g2` |

A unit with an even `b` of 2 or more has its contacts at opposite ends, like a straight unit, and it can only be drawn with `ps` from 0.18 to 0.36 um. Its end dummies are unbent, because Magic extracts a shorted dummy with an even number of bends at twice the unit's length and with a width that it never sets. Mirroring, turning or shifting a bent dummy did not mend this. The figures below come from eight-unit ladders sized like `ladder_8` (w = 1 um, l = 28.25 um, ps = 0.18 um) with b = 2 and b = 4, drawn by a scratch script with the refusal bypassed on the earlier drawing (bent dummies) and with the library of this change (unbent dummies). Each ladder was run through `signoff run CONFIG --only drc,lvs,pex` with a scratch configuration under `build/` that held that cell alone, with `parasitics = "rc"` and no testbench.

| dummies | b = 2 | b = 4 |
|---|---|---|
| bent like the units | 2 of 5 runs passed | 1 of 5 runs passed |
| unbent | 10 of 10 runs passed | 10 of 10 runs passed |

With bent dummies, every run extracted the dummy on `TN` with an unset width. It was given without a unit and ranged from −9.3 to 10.3. A run with a negative width stopped in LVS or extraction with `X0 (rppd) needs 2 nodes and sizes above zero`, and a run with a positive width passed only because LVS drops the shorted device. With unbent dummies, every dummy in the 20 runs was extracted at w = 1 um and l = 28.25 um. The unbent dummy lies along the outer stripe of the end unit, and its body ends where that stripe turns into its bend.

## Gallery cells

Sizes are printed by `make gallery` and areas by signoff (`figures:` line), both from `bash .ci/run` on a clean clone of commit 316edce, and for `miller_pair` and `cm_sense` of commit 7ac553d. The pair and mirror figures are the same as those of commit 1a5d15e.

| cell | device | devices | size | area |
|---|---|---|---|---|
| `pair_pmos` | `sg13_lv_pmos` in an ntap ring | 8 fingers of 2.5 um per device, L = 0.5 um | 14.18 x 12.67 um | 179.7 um2 |
| `pair_nmos` | `sg13_lv_nmos` in a ptap ring | 8 fingers of 2.5 um per device, L = 0.5 um | 13.90 x 12.39 um | 172.2 um2 |
| `mirror_nmos` | `sg13_lv_nmos` in a ptap ring | 1:1:4, fingers of 1 um, L = 1 um, 4 at the input | 39.47 x 5.94 um | 234.5 um2 |
| `cascode_mirror_nmos` | `sg13_lv_nmos` in a ptap ring | 1:2, fingers of 2 um, L = 3 um, 2 at the input; cascodes with fingers of 4 um, L = 1 um | 30.63 x 13.89 um | 425.5 um2 |
| `caparray_124` | `cap_cmim` | 1:2:4, units of 5.75 x 5.75 um (50.5 fF each at tt), one row of 7 in a ring of 20 dummies | 96.15 x 43.75 um | 4206.6 um2 |
| `ladder_8` | `rppd` | 8 units of w = 1 um, l = 28.25 um, b = 1 (15.0 kohm each by the kit's formula), all 7 inner taps | 30.30 x 30.06 um | 910.8 um2 |
| `miller_pair` | `cap_cmim` | two capacitors of 2 units of 9 x 9 um (122.9 fF a unit at tt), interleaved in one row, split bottoms, no ring | 56.50 x 31.20 um | 1762.8 um2 |
| `cm_sense` | `rhigh` | 2 units of w = 0.5 um, l = 20.605 um, b = 3 (250.0 kohm each by the kit's formula), middle tap, dummies on `D` | 13.94 x 23.16 um | 322.9 um2 |

`pair_pmos` and `miller_pair` show their primitives at gallery sizes and are not the OTA's devices, whose input pair and Cc are given in Sizing, section Design point. The two mirrors take the OTA's 20 uA reference, and `cm_sense` is the OTA's common-mode sense network. The ladder draws about 10 uA from 1.2 V. The mirror cells and both resistor cells are extracted with wire resistance (`parasitics = "rc"`), because the drop along a mirror's source and drain tracks moves its currents and the joints of a resistor cell are part of its divider. The pairs and the capacitor cells, whose plates carry no DC current, are extracted with capacitance alone.

## Drain capacitance balance

The `pair` testbench biases both cells in saturation and drives one drain at a time with 1 V AC at 10 MHz while every other port is held by an ideal source. The drain capacitance is the imaginary drain current divided by ω, and `cap_imbalance_pct` is the difference of the two drains as a percentage of their mean.

| bias | VDD | S | gates | drains | B |
|---|---|---|---|---|---|
| `pair_pmos` | `{vdd}` | VDD − 0.35 V | 0.3 V | 0.4 V | VDD |
| `pair_nmos` | `{vdd}` | 0 | 0.45 V | 0.5 V | 0 |

Figures of `signoff run signoff/primitives.toml`, run by `bash .ci/run` on a clean clone of commit b6fae7f with ngspice 45, on the extracted netlists (parasitics `c`). The values are the `pmos_cda_ff`, `pmos_cdb_ff`, `nmos_cda_ff` and `nmos_cdb_ff` lines of `build/signoff/primitives/spec/pair/CORNER/run.log`.

| corner | `pair_pmos` CDA = CDB | `pair_nmos` CDA = CDB | imbalance |
|---|---|---|---|
| tt | 18.90 fF | 22.11 fF | 0 % |
| ss_hot | 19.09 fF | 22.32 fF | 0 % |
| ff_cold | 18.95 fF | 22.06 fF | 0 % |

The two drains read equal to every printed digit, as the half-turn symmetry predicts. The limit is 1 %.

### Cross-check of the drain capacitance

The tt figures were compared once with a second simulation and a hand sum, in plain ngspice 45 in a run folder of that clone, on the same commit. The decks are the `pair` bench with `.include` lines for the netlists in place of signoff's:

```
mkdir -p build/xcheck && cd build/xcheck
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
cat ../signoff/primitives/netlists/pair_pmos.spice ../signoff/primitives/netlists/pair_nmos.spice > ext.spice
grep -v '^C' ext.spice > ext_nowire.spice
cat ../schematics/pair_pmos.spice ../schematics/pair_nmos.spice > cells.spice
for n in ext ext_nowire cells; do
    sed "s|^.include pair.control|.include $n.spice\n.include ../../benches/pair.control|" ../../benches/pair.spice > run_$n.sp
    PDK=ihp-sg13g2 ngspice -b run_$n.sp | grep _ff
done
```

| netlist | `pair_pmos` CDA | `pair_nmos` CDA |
|---|---|---|
| extracted, as signoff runs it | 18.899 fF | 22.112 fF |
| extracted, with the 36 wiring capacitors of the two netlists removed | 10.234 fF | 13.553 fF |
| difference | 8.665 fF | 8.559 fF |
| hand sum of the capacitors on `DA` in the extracted netlist | 8.665 fF (6 capacitors) | 8.559 fF (5 capacitors) |
| schematic netlist (`ng=8`, the model's `pre_layout=1`) | 11.216 fF | 12.539 fF |

Plain ngspice on the extracted netlists gives signoff's tt figures. The wiring that the extraction adds to `DA` changes the bench's reading by exactly the sum of its capacitors, so the bench reads the drain capacitance in fF with the right sign and no factor of two. Every other node of the bench is held by a source, which is why the sum is exact.

The schematic netlist differs from the extracted devices alone by +9.6 % (PMOS) and −7.5 % (NMOS). The two are not the same model input: with `pre_layout=1` the kit's model adds its own estimate of overlap and fringe capacitance, and it takes the drain junction of eight fingers from `ng`, while the extracted netlist has eight single-finger devices with `pre_layout=0` and the drawn drain areas and perimeters. The difference was not traced further.

## Pair offset

The `pair_offset` testbench connects each half of `pair_pmos` as a diode. `S` and the well `B` are held at VDD, each gate is tied to its own drain through an ammeter, and an ideal 20 uA source pulls each drain to ground. The operating point gives `vos_mv`, which is V(`GA`) − V(`GB`) in mV with its sign. A half whose ammeter carries less than nine tenths of the 20 uA stops the run with an error, and so does a gate less than 50 mV below VDD, so an open or shorted half gives no figure.

| figure | method | limit |
|---|---|---|
| `vos_mv` | operating point, V(`GA`) − V(`GB`) | sigma of 40 mismatch samples at most 1.5 mV |

The limit is held by the row `pair_offset_sigma`. For a row with `samples`, signoff loads the `_mismatch` section of every model library of the corner (`mos_tt_mismatch` of `cornerMOSlv.lib` for the pair) and runs the deck once for each of the seeds 1 to 40. The row names no corners, so it is judged at tt alone. The deck itself loads `mos_tt`, sets no seed and computes no statistic. The extracted cell has eight single-finger devices per half (w = 2.5 um, l = 0.5 um) and four dummies, and every instance draws its own mismatch.

The tt row is from `signoff run signoff/primitives.toml`, run by `bash .ci/run` on a clean clone of commit fc1e2ec with ngspice 45 on the extracted netlist (`build/signoff/primitives/spec/pair_offset/tt_sample_N/run.log`). The other corners and the 300 samples are from `signoff sim CONFIG pair_offset --corner CORNER` on the working tree of commit 9383690, with a scratch copy of the configuration that is the same as `signoff/primitives.toml` of commit acabb02. These corners are not judged.

| corner | samples | sigma of `vos_mv` | range | row |
|---|---|---|---|---|
| tt | 40 | 0.796 mV | −1.467 to 1.481 mV | met (at most 1.5 mV) |
| ss_hot | 40 | 0.794 mV | −1.438 to 1.486 mV | not judged |
| ff_cold | 40 | 0.798 mV | −1.491 to 1.468 mV | not judged |
| tt (`--samples 300`) | 300 | 0.952 mV | −2.658 to 2.189 mV | not judged |

The mean at tt is 0.042 mV over 40 samples and −0.015 mV over 300. The three corners use the same seeds, and the offset is almost wholly a threshold difference, so they read nearly alike. The 40-sample figure is low by sampling chance. With 40 samples the sigma itself has a spread of about 11 %, and the first 40 of the 300 samples are the same 40.

### Cross-check of the pair offset

The tt figure was compared once with Pelgrom's law, using the kit's mismatch parameters and the drawn size. The parameters are in `sg13g2_moslv_mismatch.lib`, which the `mos_tt_mismatch` section of `cornerMOSlv.lib` includes. `sg13g2_moslv_mod_mismatch.lib` applies them in its `sg13_lv_pmos` subcircuit as `delvto = agauss(0, sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12), 1)` and `factuo = agauss(1, sg13g2_lv_pmos_factuo_mm/sqrt(m*l*w*1e12), 1)`, so one device has a threshold sigma of the parameter over the square root of its gate area in um2. Its `w` and `l` also get an absolute sigma of `sg13g2_lv_pmos_dw_mm` and `sg13g2_lv_pmos_dl_mm`, which does not scale with area.

| parameter | value |
|---|---|
| `sg13g2_lv_pmos_delvto_mm` | 2.2 mV um (A_VT of one device; 3.11 mV um for the difference of two) |
| `sg13g2_lv_pmos_factuo_mm` | 0.33 % um (mobility factor) |
| `sg13g2_lv_pmos_dw_mm` | 4 nm |
| `sg13g2_lv_pmos_dl_mm` | 2 nm |

Each half of `pair_pmos` is drawn as W = 20 um (8 fingers of 2.5 um) and L = 0.5 um, 10 um2. Eight fingers that each draw their own threshold average to the same sigma as one device of the whole area.

| quantity | hand | simulated |
|---|---|---|
| sigma(Vth) of one half, 2.2 mV um / sqrt(10 um2) | 0.696 mV | |
| sigma(dVth) of the pair, sqrt(2) x 0.696 mV | 0.984 mV | 0.940 mV (300 samples, threshold alone) |
| current-factor terms (`factuo`, `dl`, `dw`) | 0.139 mV | 0.135 mV (300 samples, threshold held at zero) |
| sigma of `vos_mv`, both in quadrature | 0.994 mV | 0.952 mV (300 samples) |
| ratio of the Pelgrom sigma(dVth) to the row's 0.796 mV | 1.24 | |

The ratio lies within the factor of 1.5 that the cross-check allows. `python3 scripts/pelgrom.py --measured 0.7962885`, run from the project's root, prints the parameter with its file, the area of each half, sigma(dVth) and the ratio, and exits non-zero when the ratio is outside 1/1.5 to 1.5. It reads the parameters from the kit under `$PDK_ROOT` and the drawn sizes from `build/schematics/pair_pmos.spice`, and it refuses a kit file that scales `delvto` or `factuo` in another way.

At equal currents a diode-connected half moves its gate by −(I/gm) dβ/β, so the kit's current-factor mismatch adds to the threshold term. I/gm was read as about 67 mV at tt, from the offset that a 1 % larger current in half A gives on the nominal models (−0.674 mV). The `factuo` term is then 67 mV x sqrt(2) x 0.33 % / sqrt(10) = 0.099 mV. One nm more length on every finger of half A moved the offset by −0.083 mV, and one nm more width by +0.025 mV. The per-finger sigmas of 2 nm and 4 nm average over eight fingers and add over two halves to 1 nm and 2 nm, which gives 0.083 mV and 0.051 mV. All three together are 0.139 mV, and they raise the threshold figure by about 1 %. The simulated columns come from the deck in plain ngspice 45 on the extracted netlist with `mos_tt_mismatch`, seeds 1 to 300, with the other parameters set to zero by `.param` lines after the library. The runs with all parameters reproduce signoff's 0.952 mV and 0.796 mV exactly. Zeroing a parameter changes which random numbers the others draw, so the split holds for the statistics and not for single samples.

## Mirror accuracy

The `mirror` testbench feeds a 20 uA reference from an ideal current source into `IN` of each mirror cell, with `S` and `B` at ground. Each output current is compared with the drawn ratio times the reference. The two rows take the absolute error in percent. The window figures keep the sign, and a positive error means that the output carries more than its drawn share.

| figure | method | limit |
|---|---|---|
| `simple_error_pct` | operating point of `mirror_nmos` with both outputs held at the input's voltage by ideal voltage-controlled sources, the larger of the two output errors | 1 % |
| `cascode_error_pct` | DC sweep of the `cascode_mirror_nmos` output from 0.5 V to VDD in 101 points, the largest error over the sweep | 1 % |
| `simple_slope_pct` | `OUT2` error with both outputs 50 mV above the input's voltage, less the `OUT2` error with both 50 mV below it, in % per 100 mV | none |
| `simple_error_06_pct` | `OUT2` error with both outputs at 0.6 V | none |
| `cascode_knee_v` | DC sweep of the `cascode_mirror_nmos` output from 0.3 V in steps of 10 mV, the lowest swept voltage from which every point up to VDD is within 1 % | none |

### What the rows hold

`simple_error_pct` holds every output at the input's voltage, so each output device is biased exactly like the input device. The row therefore contains only the wiring (the drop along the source and drain tracks) and the match of the devices as drawn. It does not contain the output conductance, which is by far the largest error of a simple mirror at any other drain voltage. At tt the same cell's `OUT2` reads −7.0 % at 0.25 V, +6.1 % at 0.6 V and +21.7 % at 1.2 V.

`cascode_error_pct` holds the worst error from 0.5 V to VDD, with the finite output resistance of the cascode and the wiring included. It does not contain anything below 0.5 V. The sweep starts close to the knee at ss_hot, where the error is −1.0 % at 0.45 V and −5.0 % at 0.35 V. `BC` comes from an ideal source, so the error of a real bias circuit is not included.

Neither row contains random mismatch. The runs use the kit's corner models without mismatch (`mos_tt`, `mos_ss`, `mos_ff`) and one sample.

### Bench details

The bench also prints each output's error (`simple_out1_pct`, `simple_out2_pct`), the cascode error at both ends of the 0.5 V sweep (`cascode_low_pct`, `cascode_high_pct`) and the output voltage at the worst point (`cascode_worst_v`). `BC` is held 0.2 V above `IN` by an ideal voltage-controlled source, so it follows the corner. That keeps both mirror devices and the input cascode above the model's `vdss` at every corner. At ss_hot the output cascode is below its `vdss` by up to 80 mV at the low end of the sweep. A mirror output that carries less than a tenth of its share stops the run with an error, so an open output gives no figure.

The simple windows come from three more `mirror_nmos` instances in the same operating point, each with its own 20 uA reference. Two hold both outputs 50 mV below and above their own input's voltage, and the third holds both at 0.6 V. The two points of `simple_slope_pct` are 100 mV apart, so their difference is the slope per 100 mV around the input's voltage.

The knee sweep moves the cascode output from 0.3 V to 1.32 V, the highest supply of the corners, and judges only the points up to the corner's VDD. The knee is the swept point just above the highest point that is more than 1 % off. It is resolved to 10 mV, so the error crosses 1 % between the printed voltage and 10 mV below it. A figure of 0.3 V means that the whole sweep is within 1 %, and the knee may lie lower. An output that is more than 1 % off at VDD has no knee. The run then stops with an error after the other figures are printed, so the log still shows how far off the output is. A supply above 1.32 V also stops the run.

### Figures

The extracted figures are from `signoff run signoff/primitives.toml`, run by `bash .ci/run` on a clean clone of commit fc1e2ec with ngspice 45, on the extracted netlists with wire resistance (`build/signoff/primitives/spec/mirror/CORNER/run.log`). They are the same to the printed digits as those of commit 1a5d15e. The schematic figures are from `signoff sim signoff/primitives.toml mirror --schematic --corner CORNER` on the tree of commit 1a5d15e.

| corner | simple, extracted | simple, schematic | cascode, extracted | cascode, schematic | cascode at 0.5 V, extracted | worst at |
|---|---|---|---|---|---|---|
| tt | 0.094 % | 0.0002 % | 0.584 % | 0.541 % | 0.007 % | 1.2 V |
| ss_hot | 0.073 % | 0.0001 % | 0.583 % | 0.551 % | 0.382 % | 1.08 V |
| ff_cold | 0.115 % | 0.0003 % | 0.681 % | 0.628 % | 0.085 % | 1.32 V |

On the schematic the simple mirror's outputs sit at the input's voltage with devices of the same geometry, and the error stays below 0.001 %. The extracted figure includes the wiring resistance, and it is largest for `OUT2`, which carries 80 uA. The cascode error grows with the output voltage, because the middle node under the output cascode rises by about 22 mV over the sweep (schematic, tt) and the mirror device's output conductance turns that into current.

The window figures are from the same run of commit fc1e2ec. `IN` is the input's voltage at 20 uA, read from the operating point of the same netlists in a `signoff sim` run of the working tree before that commit.

| corner | `IN`, simple | `simple_slope_pct` | `simple_error_06_pct` | `IN`, cascode | `cascode_knee_v` |
|---|---|---|---|---|---|
| tt | 0.424 V | +3.70 % | +6.08 % | 0.523 V | 0.36 V |
| ss_hot | 0.452 V | +3.10 % | +4.34 % | 0.591 V | 0.46 V |
| ff_cold | 0.392 V | +4.28 % | +8.26 % | 0.470 V | 0.31 V |

### Error at the drain voltage

The tables below give the signed error of each mirror at the voltage on its output, for sizing a tail or a load mirror. They come from scratch copies of the bench's run decks (`run.sp` and `cells.spice` of each corner's `signoff sim` run of the working tree before commit fc1e2ec, whose cells are those of the run above), with the control section replaced by two DC sweeps from 0.2 V to 1.32 V in steps of 10 mV, run in plain ngspice 45 with the kit's `.spiceinit`. The simple sweep moves both outputs of one `mirror_nmos` together, and the cascode sweep moves the `cascode_mirror_nmos` output with `BC` 0.2 V above `IN` as in the bench. A dash marks a voltage above the corner's VDD.

`mirror_nmos`, `OUT2` (1:4). `OUT1` (1:1) reads within 0.06 % of `OUT2` at every point.

| corner | 0.25 V | 0.3 V | 0.35 V | 0.4 V | 0.45 V | 0.5 V | 0.6 V | 0.9 V | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | −7.03 % | −4.82 % | −2.76 % | −0.82 % | +1.03 % | +2.79 % | +6.08 % | +14.60 % | +18.97 % | +21.65 % | – |
| ss_hot | −7.54 % | −5.19 % | −3.29 % | −1.57 % | +0.02 % | +1.53 % | +4.34 % | +11.50 % | +15.14 % | – | – |
| ff_cold | −6.40 % | −3.99 % | −1.70 % | +0.47 % | +2.55 % | +4.53 % | +8.26 % | +17.96 % | +22.97 % | +26.05 % | +28.95 % |

`cascode_mirror_nmos`, `OUT1` (1:2).

| corner | 0.25 V | 0.3 V | 0.35 V | 0.4 V | 0.45 V | 0.5 V | 0.6 V | 0.9 V | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | −6.18 % | −2.63 % | −1.11 % | −0.39 % | −0.09 % | +0.01 % | +0.13 % | +0.39 % | +0.51 % | +0.58 % | – |
| ss_hot | −16.74 % | −9.60 % | −5.01 % | −2.39 % | −1.04 % | −0.37 % | +0.04 % | +0.42 % | +0.58 % | – | – |
| ff_cold | −2.58 % | −1.14 % | −0.38 % | −0.06 % | +0.03 % | +0.08 % | +0.19 % | +0.43 % | +0.55 % | +0.62 % | +0.68 % |

The points at 0.6 V repeat `simple_error_06_pct`, and the cascode points on either side of 1 % agree with `cascode_knee_v`. At 0.5 V the cascode points differ from `cascode_low_pct` by up to 0.008 %, which is below the solver's default relative tolerance (`reltol` = 1e-3).

### Hand check of the slope

The slope of the simple mirror follows from the output device's own conductance. With the input at its own gate voltage, the input device's `gds` does not enter, and a change ΔV on `OUT2` moves its error by 100 % × (gds/ID) × ΔV. `benches/mirror_hand.spice` holds the schematic's input device (w = 4 um, 4 fingers, l = 1 um) at 20 uA and its `OUT2` device (w = 16 um, 16 fingers) with the drain at the input's voltage, at tt and 27 C, and prints `gds` and `ids` of the `OUT2` device from the PSP model's operating point. It is run from the repository root with

```
PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice ngspice -b benches/mirror_hand.spice
```

| quantity | value |
|---|---|
| `IN` | 0.4241 V |
| gds of the `OUT2` device | 29.52 uS |
| ID of the `OUT2` device | 80.00 uA |
| 100 % × gds/ID × 0.1 V | 3.690 % per 100 mV |
| `simple_slope_pct` at tt (window figures above) | 3.696 % per 100 mV |
| bench / hand | 1.002 |

The bench figure is taken over 100 mV on the extracted netlist, and the hand figure is the derivative on the schematic's devices, yet the two agree to 0.2 %.

### Sizing of the cascode mirror

The first sizing, with the mirror devices at L = 1 um and 4 fingers of 1 um, and cascodes of the same width at L = 0.5 um, with `BC` 0.25 V above `IN`, gave 1.37 %, 1.53 % and 1.50 % at tt, ss_hot and ff_cold on the schematic, so it missed the 1 % limit. Several rounds of plain ngspice runs of the bench on schematic netlists followed. Together they covered mirror lengths from 1 to 4 um, cascode lengths from 0.5 to 2 um, cascodes of one, two and four times the mirror's width, and `BC` offsets from 0.15 V to 0.35 V, though not every combination. A longer mirror device raises its Early voltage, and a wider cascode raises its gain. The best worst-corner figures were 0.79 % at L = 2 um and 0.59 % at L = 3 um, both with a cascode of twice the width at L = 1 um. Doubling the mirror's finger width made the error larger. The gallery cell uses the L = 3 um point, with the input's 4 um of width drawn as 2 fingers of 2 um so that the rows stay short. The offset of 0.2 V was then chosen over 0.25 V, which reads 0.61 % against 0.63 %, because it leaves the input cascode above its `vdss` at ss_hot. The decks of these runs were scratch files under `build/` and are not kept.

### Other sizes and the PMOS mirrors

Five more cells were drawn once by a scratch script and run through `signoff run --only drc,lvs` with a scratch configuration under `build/`, on commit 75d61d4's library. All five were clean in DRC and matched in LVS. They are not part of the gallery, so CI does not run them.

| cell | primitive | parameters |
|---|---|---|
| PMOS simple mirror | `mirror` | `sg13_lv_pmos`, w = 1 um, l = 1 um, 4 fingers, 1:1:4 |
| PMOS cascode mirror | `cascode_mirror` | `sg13_lv_pmos`, w = 1 um, l = 1 um, 4 fingers, 1:2, lc = 0.5 um |
| smallest simple mirror | `mirror` | `sg13_lv_nmos`, w = 0.3 um, l = 0.13 um, 4 fingers, 1:2:3:1, 2 dummies |
| smallest cascode mirror | `cascode_mirror` | `sg13_lv_nmos`, w = 0.3 um, l = 0.13 um, 4 fingers, 1:2:3:1:4, lc = 0.13 um, 2 dummies |
| long-cascode PMOS mirror | `cascode_mirror` | `sg13_lv_pmos`, w = 2 um, l = 0.5 um, 2 fingers, 1:2, lc = 2 um |

## Capacitor ratio

The `caparray` testbench places four copies of `caparray_124`. In each of the first three copies one top plate is driven with 1 V AC at 1 MHz on a DC level of VDD, and the other top plates and `BOT` are held at 0 V, each through its own 0 V source. The current in the `BOT` source divided by ω is the capacitance that the driven plate couples into `BOT`, wiring included, while its coupling to the substrate and to the other top plates is left out, as it would be in a charge-sharing circuit. `ratio_error_pct` is the larger of |C2/C1 − 2| / 2 and |C3/C1 − 4| / 4 in percent. A top plate with under a tenth of its drawn capacitance stops the run with an error.

The current that the driven source delivers beyond all the 0 V sources flows into the substrate, which the extracted netlist ties to ground inside the cell. Its imaginary part over ω is the plate's capacitance to the substrate, `top1_to_sub_ff` to `top3_to_sub_ff`, and `top_to_sub_ff` is the largest of the three. The fourth copy drives `BOT` the same way for `bottom_to_sub_ff`. The same deck measures `miller_pair` (see Miller capacitor pair).

Figures of `signoff run signoff/primitives.toml`, run by `bash .ci/run` on a clean clone of commit 316edce with ngspice 45, on the extracted netlist (`build/signoff/primitives/spec/caparray/CORNER/run.log`).

| corner | C1 | C2 | C3 | C3/C1 | `ratio_error_pct` |
|---|---|---|---|---|---|
| tt | 52.183 fF | 104.367 fF | 209.145 fF | 4.0079 | 0.197 % |
| ss_hot (cap wcs) | 57.163 fF | 114.327 fF | 229.065 fF | 4.0072 | 0.180 % |
| ff_cold (cap bcs) | 47.213 fF | 94.427 fF | 189.265 fF | 4.0087 | 0.218 % |

C2/C1 reads 2 to within 0.00001 % at every corner. The whole error is in C3, and it comes from one track. Every unit's track runs beside the next column, which holds a unit of another group, except the track of the rightmost unit (group 3), which runs beside the ring's dummy column, whose plates are tied to `BOT`. The extraction gives 7.090 fF from `TOP3` to `BOT` against 1.670 fF from `TOP1`, 0.411 fF more than four times as much. The limit is 0.5 %.

### Cross-check of the capacitor ratio

The tt figures were compared once with a hand calculation from the drawn unit and the wiring capacitors of the extracted netlist (`build/signoff/primitives/netlists/caparray_124.spice` of the same run). The kit's `cap_cmim` is 1.5 fF/um2 of area and 0.04 fF/um of perimeter at tt.

| quantity | hand | bench |
|---|---|---|
| drawn unit, 5.75 x 5.75 um | 49.594 + 0.920 = 50.514 fF | |
| C1, unit and the 1.670 fF wiring to `BOT` | 52.184 fF | 52.183 fF |
| C3, four units and the 7.090 fF wiring to `BOT` | 209.145 fF | 209.145 fF |
| C3/C1 | 4.0079 | 4.0079 |
| C3/C1 without wiring | 4 | |

The bench reads each capacitance in fF with the right sign, and a factor of two or a swapped group would show at once.

### Plates of the capacitor array to the substrate

Figures of `signoff run signoff/primitives.toml` at commit 7ac553d, on the extracted netlist.

| figure | value |
|---|---|
| `top1_to_sub_ff` | 7.195 fF |
| `top2_to_sub_ff` | 6.423 fF |
| `top3_to_sub_ff` | 14.612 fF |
| `bottom_to_sub_ff` | 29.439 fF |

The figures are the same at the three corners, because the extraction gives one netlist and the kit's `cap_cmim` has no terminal to the substrate. The bottom plate's 29.4 fF come from the Metal5 strips of all 27 units, dummies included, so they do not scale with the units in use. Each top plate sees the substrate only through its stubs, tracks and bus.

## Miller capacitor pair

`miller_pair` draws a pair of Miller capacitors like the OTA's, at 9 um units, as `cap_array(w=9.0, pattern=[2, 2], dummies=False, split=True)`. Each capacitor is two units of 9 x 9 um (122.9 fF each by the kit's formula at tt), interleaved in one row as `2 1 1 2`, so both have their centroid at the centre of the row. Each has its own top plate (`TOP1`, `TOP2`) and bottom plate (`BOT1`, `BOT2`). The ring is left out, because the two capacitors need a ratio only between themselves and the ring would take more area than the four units.

The bottom plate of each capacitor faces the substrate and goes to the OTA's output on its side, which is driven by the second stage and is the node of low impedance. The top plate goes through the nulling resistor Rz to the first-stage output on the same side, where every femtofarad to the substrate lowers the second pole.

| port | OTA node |
|---|---|
| `TOP1` | first-stage output, positive side, through Rz |
| `BOT1` | output, positive side |
| `TOP2` | first-stage output, negative side, through Rz |
| `BOT2` | output, negative side |

The cell is 56.50 x 31.20 um (1762.8 um2). Two single `cmim` of the same value (12.8 x 12.8 um, 247.8 fF each at tt) would take 14.0 x 14.0 um each with the PCell's Metal5, 392 um2 for both, or 400.4 um2 side by side at the 0.6 um Metal5 space of wide lines, before any wiring. The pair's area goes to the channels that give every unit a track of its own, to the 8 um between the array and its top buses and to the bottom buses. In return, the two capacitors match and their parasitics are printed. Two joint-bottom arrays of 5 units of 5.75 um, each in its own ring, take about 5280 um2 (Design review, Third review, P4).

### Pair figures

The `caparray` testbench also places five copies of `miller_pair`. The first four drive one plate each and hold the other three at 0 V through their own sources, as for the array. `pair_c1_ff` and `pair_c2_ff` are read on the driven capacitor's own bottom source, and `pair_ratio_error_pct` is |C2/C1 − 1| in percent. The plate figures to the substrate are read as for the array, and `pair_top_to_sub_ff` and `pair_bottom_to_sub_ff` are the larger of the two capacitors' figures. The fifth copy drives both plates of the first capacitor together and reads the current into both plates of the second, which is `pair_coupling_ff`, the sum of the four couplings between the two capacitors. A capacitor with under a tenth of 245.9 fF stops the run with an error.

Figures of `signoff run signoff/primitives.toml` at commit 7ac553d, on the extracted netlist (`build/signoff/primitives/spec/caparray/CORNER/run.log`).

| corner | C1 | C2 | `pair_ratio_error_pct` |
|---|---|---|---|
| tt | 248.01 fF | 247.74 fF | 0.109 % |
| ss_hot (cap wcs) | 272.41 fF | 272.14 fF | 0.099 % |
| ff_cold (cap bcs) | 223.66 fF | 223.39 fF | 0.121 % |

| figure | value at every corner |
|---|---|
| `pair_top1_to_sub_ff` | 7.305 fF |
| `pair_top2_to_sub_ff` | 8.343 fF |
| `pair_bottom1_to_sub_ff` | 6.454 fF |
| `pair_bottom2_to_sub_ff` | 6.867 fF |
| `pair_coupling_ff` | 10.018 fF |

Without the ring the bottom plates see the substrate through the four units' strips and tails and their own bus, 2.6 to 2.8 % of the capacitor's 248 fF. The top plates see more, 7.3 and 8.3 fF (2.9 and 3.4 %), through their tracks and the TopMetal1 buses above the array, and `TOP2`, whose bus lies higher, sees 1.0 fF more than `TOP1`. The coupling is made of 4.273 fF between the bottom plates (neighbouring strips, the parallel Metal4 buses and the tails' crossings), 5.322 fF between the top buses, and 0.291 and 0.132 fF from each top plate to the other capacitor's bottom. In the OTA the first two lie between the two outputs and between the two first-stage outputs, where a differential signal sees each of them twice.

C1 is 0.27 fF above C2. The extraction gives 2.132 fF of wiring from `TOP1` to `BOT1` against 1.862 fF from `TOP2` to `BOT2`, because the two units of group 2 sit at the ends of the row and the last one's track has no strip beyond it.

### Hand check of a plate figure

The kit's `cap_cmim` has no terminal to the substrate, so a plate's capacitance to the substrate is the sum of the extracted capacitors between its net and `untied_substrate`. The sums were read from `build/extracted/miller_pair.spice`, written by `signoff extract signoff/primitives.toml miller_pair` at commit 7ac553d.

| plate | extracted capacitors to the substrate | bench at tt |
|---|---|---|
| `BOT1` | 6.454 fF | 6.454 fF |
| `TOP2` | 8.343 fF | 8.343 fF |
| C1, two units of 122.94 fF and 2.132 fF of wiring | 248.01 fF | 248.01 fF |

The bench adds the currents with the right signs and reads the plate that it drives, since a swapped plate or a missing source would move a figure by several femtofarads.

## Ladder taps

The `ladder` testbench holds `T0` at ground and `T8` at VDD through an ammeter and leaves every tap open (operating point). Tap k is compared with k/8 of V(T8), and its error is taken relative to that ideal voltage. `tap_error_pct` is the largest over the seven taps, and `ladder_current_ua` is the current drawn. An open unit, or a tap that does not lie between its neighbours, stops the run with an error.

Figures of `signoff run signoff/primitives.toml`, run by `bash .ci/run` on a clean clone of commit 316edce with ngspice 45, on the extracted netlist with wire resistance (`build/signoff/primitives/spec/ladder/CORNER/run.log`).

| corner | `tap_error_pct` | worst tap | `ladder_current_ua` |
|---|---|---|---|
| tt | 0.0019 % | 1 | 10.06 uA |
| ss_hot (res wcs) | 0.0017 % | 1 | 8.07 uA |
| ff_cold (res bcs) | 0.0021 % | 1 | 12.40 uA |

The units are drawn alike, so only the joints can unbalance the divider. The extraction gives each inner joint two pieces of 5.35 ohm and each end one of 5.00 ohm, so unit 1 is 0.35 ohm short of the others. By hand that moves tap 1 by 7/8 x 0.35 / 14914 ohm = 0.0021 %, close to the 0.0019 % read at tt. The limit is 0.5 %.

### Cross-check of the ladder

The tt figures were compared once with a hand count of squares and with a second simulation. By the kit's formula for a bent rppd, a unit has an effective length of 2 x 28.25 + (2/1.85 x 1.006 + 0.18) = 57.768 um at an effective width of 1.006 um, so 260 ohm/sq gives 14.930 kohm, and the two ends add 2 x 35 ohm, 15.000 kohm in all. Eight units then draw 10.000 uA from 1.2 V, and tap 3 sits at 0.450 V.

| quantity | hand | second simulation | bench |
|---|---|---|---|
| unit resistance | 15.000 kohm | 14.911 kohm | 14.914 kohm (1.2 V / 10.058 uA / 8, joints included) |
| ladder current | 10.000 uA | | 10.058 uA |
| tap 3 | 3/8 of V(T8) | | 3/8 of V(T8) to within 0.0003 % |

The second simulation is one rppd unit of the same size alone in plain ngspice 45 (`.lib cornerRES.lib res_typ`, 27 C), driven at 0.15 V and at 1 mV, which read the same. The kit's model is 0.6 % below the count of squares, and the bench agrees with the model. A swapped tap would read 5/8 and a factor of two in the units would halve or double the current.

## Common-mode sense network

`cm_sense` is the OTA's common-mode sense network, `resistor_ladder(w=0.5, l=20.605, units=2, b=3, ps=0.18, device="rhigh", dummy_port=True)`. `T0` and `T2` go to the two outputs and the middle tap `T1` is the sensed common mode. Each unit is 250.0 kohm by the kit's formula. The width is the kit's least, because at a given resistance the body's capacitance grows about as the square of the width, and the outputs must carry as little as possible beyond the 0.5 pF load. Three bends give a compact cell, and 0.18 um is the least stripe space and lies outside the rhigh notch range. The dummies sit on `D`, which the OTA ties to a quiet supply, so they add nothing to the outputs. The two halves matter only for the sensed common mode, not for the differential signal.

| port | OTA node |
|---|---|
| `T0` | output, positive side |
| `T1` | sensed common mode, to the error amplifier |
| `T2` | output, negative side |
| `D` | a quiet supply (VSS) |

### Sense figures

The `ladder` testbench also measures `cm_sense`. One copy is a divider from VDD to ground with `T1` open and `D` at ground, and gives each half's resistance from the tap voltage and the current (`sense_r1_kohm`, `sense_r2_kohm`, `sense_current_ua`) and `sense_ratio_error_pct`, |R1/R2 − 1| in percent. Three more copies are driven at one node each with 1 V AC at 1 MHz while the other ports sit on their own 0 V sources, and give each node's capacitance to the substrate as for the capacitor array (`sense_t0_to_sub_ff`, `sense_t2_to_sub_ff`, `sense_t1_to_sub_ff`, and the larger end as `sense_end_to_sub_ff`). An open unit, a middle tap outside its ends, or a node under 0.39 fF (a tenth of the model's own end capacitance, which is what a substrate that does not return to ground reads) stops the run with an error.

Figures of `signoff run signoff/primitives.toml` at commit 7ac553d, on the extracted netlist with wire resistance (`build/signoff/primitives/spec/ladder/CORNER/run.log`).

| corner | R1 | R2 | `sense_ratio_error_pct` | current | T0 | T2 | T1 |
|---|---|---|---|---|---|---|---|
| tt | 273.80 kohm | 273.80 kohm | 0.00019 % | 2.191 uA | 3.978 fF | 3.978 fF | 8.034 fF |
| ss_hot (res wcs) | 271.95 kohm | 271.95 kohm | 0.00017 % | 1.986 uA | 3.978 fF | 3.978 fF | 8.034 fF |
| ff_cold (res bcs) | 239.02 kohm | 239.02 kohm | 0.00021 % | 2.761 uA | 3.978 fF | 3.978 fF | 8.034 fF |

Each output sees 3.98 fF to the substrate, 0.8 % of the 0.5 pF load, against 111 fF for the rppd network of the third review (Design review, Third review, P3). The middle tap sees the inner ends of both units. rhigh falls with temperature (−2300 ppm/K), which is why ss_hot reads near tt.

### Hand checks of the sense network

The kit's formula for a bent resistor, which the PCell prints, takes the width as w − 0.04 um = 0.46 um. The effective length is 4 x 20.605 + 3 x (2/1.85 x 0.46 + 0.18) = 84.452 um, or 183.59 squares, so 1360 ohm/sq gives 249.684 kohm, and the two heads add 2 x 160 ohm, 250.004 kohm in all. The bench reads 273.80 kohm at tt, 9.5 % more, and the 3 % agreement that was asked for is missed against this count. The cause lies in the kit's model. Its `rhigh` subcircuit hands the r3_cmc card a width of w − 0.04 um, and the card takes its own width offset of −0.04 um off again, so the model's width is 0.42 um. Counted at that width, the unit is 84.452 / 0.42 x 1360 = 273.463 kohm, and with 2 x 151 ohm of heads (the model's value with `postsim=1`, as the extraction sets it) and 30 ohm of extracted wiring it comes to 273.80 kohm, the bench's figure. A plain count of the drawn squares, 4 x 20.605 / 0.5 = 164.84, gives 224.2 kohm. The rppd model does the same with its +0.006 um, which is why `ladder_8` reads 0.6 % below its count. signoff simulates the model, so the OTA will see 273.8 kohm at tt.

| quantity | hand | bench at tt |
|---|---|---|
| unit, kit's formula at 0.46 um | 250.00 kohm | 273.80 kohm (+9.5 %) |
| unit, model's width of 0.42 um, heads and wiring | 273.79 kohm | 273.80 kohm |
| end node `T0` to the substrate | 3.960 fF | 3.978 fF (−0.45 %) |

The end node's hand sum is the model's own end capacitance with `postsim=1` (the r3_cmc card's 90 aF/um2 over half the body and heads less the extracted share, a = 20.363 um2, and 25 aF/um over p = 81.212 um, 3.863 fF) and the one extracted capacitor from the `T0` net to `untied_substrate` (0.097 fF), read from the netlist that `signoff extract` writes. The remaining 0.018 fF is the extracted capacitor from `T0` to unit 1's body, which Magic extracts as a net of its own that reaches the substrate through 6.25 fF.

### Other sizes of the passive primitives

More cells were drawn by scratch scripts and run through `signoff run --only drc,lvs,pex` with scratch configurations under `build/`, on the library of commit 316edce. They are not part of the gallery, so CI does not run them.

| primitive | parameters | drc | lvs |
|---|---|---|---|
| `cap_array` | w = 5.75 um, `[4, 4]`, 2 rows | clean | 8 devices match |
| `cap_array` | w = 2.4 um (the least), `[1, 2]`, 3 rows | clean | 3 devices match |
| `resistor_ladder` | w = 1 um, l = 10 um, 4 units, b = 0 and b = 1 | clean | 4 devices match |
| `resistor_ladder` | w = 0.5 um, l = 10 um, 3 units | clean | 3 devices match |
| `resistor_ladder` | w = 1 um, l = 10 um, 5 units, taps `[2]` | clean | 5 devices match |
| `resistor_ladder` | w = 0.5 um, l = 5 um, 4 units, b = 1, taps `[1, 3]` | clean | 4 devices match |
| `resistor_ladder` | w = 0.5 um, l = 5 um, 3 units, b = 3 at ps = 0.18 um and at 0.67 um | clean | 3 devices match |
| `resistor_ladder` | w = 1 um, l = 10 um, 2 units, b = 1, ps = 0.5 um | clean | 2 devices match |

The rhigh type, the dummy port and the split bottoms were run the same way on the library of commit 7ac553d, with `parasitics = "rc"` for the resistors.

| primitive | parameters | drc | lvs |
|---|---|---|---|
| `resistor_ladder` | rhigh, w = 0.5 um, l = 20.605 um, 8 units, b = 3, dummies on the ends | clean | 8 devices match |
| `resistor_ladder` | rhigh, w = 0.5 um, l = 10 um, 8 units, b = 0 | clean | 8 devices match |
| `resistor_ladder` | rhigh, w = 0.5 um, l = 10 um, 8 units, b = 2 (six runs) | clean | 8 devices match |
| `resistor_ladder` | as `cm_sense` with b = 1 and with b = 5 | clean | 2 devices and 4 ports match |
| `resistor_ladder` | rhigh, 4 units, b = 0 and b = 2, dummies on `D` | clean | 4 devices and 6 ports match |
| `resistor_ladder` | rppd, 3 units, dummies on `D` | clean | 3 devices and 5 ports match |
| `cap_array` | w = 6.3 um, `[4, 4]`, split bottoms, no ring | clean | 8 devices match |
| `cap_array` | w = 5.75 um, `[2, 4]`, joint bottom, no ring | clean | 6 devices match |
