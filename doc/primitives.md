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

`cap_array(layout, w, pattern, l=None, rows=1)` draws `cmim` units of one size (w x l um, square when `l` is left out) in a common-centroid array. `pattern` gives the unit count of each group, so `[1, 2, 4]` is a binary-weighted array of three capacitors and `[4, 4]` two matched halves. The inner array has `rows` rows. Its positions pair up under a half turn about the centre, and every group takes whole pairs, so every group has its centroid at the centre of the array. A group with an odd count takes the centre unit, which needs an odd number of rows and columns, and only one group can. A pattern with two odd groups is therefore refused. The pairs are handed out from the centre outwards, each group's share spread evenly over that order, and fill dummies take the outermost pairs when the units do not fill the rows. The gallery pattern gives the row below (groups 1 to 3).

```
3 2 3 1 3 2 3
```

A ring of dummy units surrounds the inner array. Every dummy, in the ring or as a fill, has its top plate tied to its own bottom plate through a TopVia1 just below the MIM, so LVS drops it as a shorted device.

The bottom plates of a column form one Metal5 strip, and the strips meet in a Metal5 bus below the array, which is `BOT`. Each unit's top plate leaves on a TopMetal1 stub to the right, into the channel between its column and the next. There a TopMetal2 track for that unit runs up to the bus of its group. Each of the `rows` units of a column has its own track, and every stub crosses all tracks of its channel, so all units have stubs and tracks of one length. The wiring of a group therefore grows in step with its unit count. The group buses are TopMetal1 lines above the array. They keep 8 um clear of it, which is the side halo of Magic's capacitance extraction, so the extraction finds no coupling from a bus to `BOT`.

| port | layer | place |
|---|---|---|
| `TOP1` .. `TOPN` | TopMetal1 | bus of group k (`TOPk`) above the array, group 1 lowest |
| `BOT` | Metal5 | bus below the array |

The schematic has one `cap_cmim` per unit, top plate first, and no dummies. The following inputs are refused with a `ValueError` before any shape is drawn.

| input | limit |
|---|---|
| `w`, `l` | at least 2.4 um, the least size whose top plate holds two rows of Vmim and so meets TopMetal1's width of 1.64 um (the PCell itself goes down to 1.14 um), and on the 10 nm grid |
| unit area | at most 5625 um2 (MIM.g) |
| `pattern` | one or more whole numbers of at least 1, at most one of them odd |
| `rows` | a whole number of at least 1, odd when a group is odd |
| kit | `PDK_ROOT` set and holding `ihp-sg13g2` |

All bottom plates are one net. A split bottom, one per group as the OTA's two Miller capacitors would need, is not built.

## Resistor ladder

`resistor_ladder(layout, w, l, units, taps=None, b=0, ps=0.18)` draws `units` rppd units of width `w` and stripe length `l` in series, side by side with 0.9 um between their bodies. Each unit is one kit PCell, bent `b` times at a stripe space `ps`. A straight unit (b = 0) has its contacts at opposite ends, so every other unit runs backwards and the joints alternate between the bottom and the top edge. An odd `b` brings both contacts of a unit to the bottom, and every joint then lies on the bottom edge. The joints are Metal1 jumpers between neighbouring contacts. A dummy unit of the same size at each end has both contacts tied to the adjacent end of the ladder, so LVS drops it as a shorted device. The PCell leaves gaps in EXTBlock narrower than EXTB.b allows for some bends and spaces, and the primitive fills them.

| port | layer | place |
|---|---|---|
| `T0` | Metal1 | first contact of unit 1 |
| `Tk` | Metal1 | jumper between unit k and unit k+1, for each k in `taps` (by default every inner joint) |
| `TN` | Metal1 | last contact of unit N, tied to the right-hand dummy |

The schematic has one `rppd` per unit with its bulk on `sub!`, and `ps` when the unit is bent. A joint that is not a tap is an internal net `Jk`. The following inputs are refused with a `ValueError` before any shape is drawn.

| input | limit |
|---|---|
| `w`, `l` | from 0.5 um to 1000 um and on the PCell's 5 nm grid |
| `b` | a whole number from 0 to 100, and not even above 0 (see below) |
| `ps` | from 0.18 um to 9.99 um and on the 5 nm grid; with two or more bends not between 0.36 and 0.67 um, where the PCell stops on an error in its pSD notch fill and leaves the unit unfinished |
| `l` with bends | with two or more bends and `ps` below 0.4 um the PCell moves the contacts out and shortens the inner stripes, which must keep 0.5 um |
| `units` | a whole number of at least 2 |
| `taps` | whole numbers from 1 to N − 1, each once |
| kit | `PDK_ROOT` set and holding `ihp-sg13g2` |

An even `b` is refused. From a stripe space of 0.4 um the PCell draws such a unit broken without a warning. Below 0.4 um it draws it cleanly, but Magic then extracts the shorted dummy with a width that was never set, and signoff's LVS and extraction stop with `X4 (rppd) needs 2 nodes and sizes above zero` in some runs and pass in others (6 of 11 trial runs of ladders with an even b failed). Mirroring, turning or shifting the dummy did not mend it.

## Gallery cells

Sizes are printed by `make gallery` and areas by signoff (`figures:` line), both from `bash .ci/run` on a clean clone of commit 316edce. The pair and mirror figures are the same as those of commit 1a5d15e.

| cell | device | devices | size | area |
|---|---|---|---|---|
| `pair_pmos` | `sg13_lv_pmos` in an ntap ring | 8 fingers of 2.5 um per device, L = 0.5 um | 14.18 x 12.67 um | 179.7 um2 |
| `pair_nmos` | `sg13_lv_nmos` in a ptap ring | 8 fingers of 2.5 um per device, L = 0.5 um | 13.90 x 12.39 um | 172.2 um2 |
| `mirror_nmos` | `sg13_lv_nmos` in a ptap ring | 1:1:4, fingers of 1 um, L = 1 um, 4 at the input | 39.47 x 5.94 um | 234.5 um2 |
| `cascode_mirror_nmos` | `sg13_lv_nmos` in a ptap ring | 1:2, fingers of 2 um, L = 3 um, 2 at the input; cascodes with fingers of 4 um, L = 1 um | 30.63 x 13.89 um | 425.5 um2 |
| `caparray_124` | `cap_cmim` | 1:2:4, units of 5.75 x 5.75 um (50.5 fF each at tt), one row of 7 in a ring of 20 dummies | 96.15 x 43.75 um | 4206.6 um2 |
| `ladder_8` | `rppd` | 8 units of w = 1 um, l = 28.25 um, b = 1 (15.0 kohm each by the kit's formula), all 7 inner taps | 30.30 x 30.06 um | 910.8 um2 |

`pair_pmos` is sized like the OTA input pair. The two mirrors take the OTA's 20 uA reference. The ladder draws about 10 uA from 1.2 V. The mirror cells and the ladder are extracted with wire resistance (`parasitics = "rc"`), because the drop along a mirror's source and drain tracks moves its currents and the ladder's joints are part of its divider. The pairs and the capacitor array, whose plates carry no DC current, are extracted with capacitance alone.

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

## Mirror accuracy

The `mirror` testbench feeds a 20 uA reference from an ideal current source into `IN` of each mirror cell, with `S` and `B` at ground. Each output current is compared with the drawn ratio times the reference, and the error is printed as an absolute percentage.

| figure | method | limit |
|---|---|---|
| `simple_error_pct` | operating point of `mirror_nmos` with both outputs held at the input's voltage by ideal voltage-controlled sources, the larger of the two output errors | 1 % |
| `cascode_error_pct` | DC sweep of the `cascode_mirror_nmos` output from 0.5 V to VDD in 101 points, the largest error over the sweep | 1 % |

The bench also prints each output's error (`simple_out1_pct`, `simple_out2_pct`), the cascode error at both ends of the sweep (`cascode_low_pct`, `cascode_high_pct`) and the output voltage at the worst point (`cascode_worst_v`). `BC` is held 0.2 V above `IN` by an ideal voltage-controlled source, so it follows the corner. That keeps both mirror devices and the input cascode above the model's `vdss` at every corner. At ss_hot the output cascode is below its `vdss` by up to 80 mV at the low end of the sweep. A mirror output that carries less than a tenth of its share stops the run with an error, so an open output gives no figure.

Figures of `signoff run signoff/primitives.toml`, run by `bash .ci/run` on a clean clone of commit 1a5d15e with ngspice 45, on the extracted netlists with wire resistance (`build/signoff/primitives/spec/mirror/CORNER/run.log`), and of `signoff sim signoff/primitives.toml mirror --schematic --corner CORNER` on the schematics of the same tree.

| corner | simple, extracted | simple, schematic | cascode, extracted | cascode, schematic | cascode at 0.5 V, extracted | worst at |
|---|---|---|---|---|---|---|
| tt | 0.094 % | 0.0002 % | 0.584 % | 0.541 % | 0.007 % | 1.2 V |
| ss_hot | 0.073 % | 0.0001 % | 0.583 % | 0.551 % | 0.382 % | 1.08 V |
| ff_cold | 0.115 % | 0.0003 % | 0.681 % | 0.628 % | 0.085 % | 1.32 V |

On the schematic the simple mirror's outputs sit at the input's voltage with devices of the same geometry, and the error stays below 0.001 %. The extracted figure includes the wiring resistance, and it is largest for `OUT2`, which carries 80 uA. The cascode error grows with the output voltage, because the middle node under the output cascode rises by about 22 mV over the sweep (schematic, tt) and the mirror device's output conductance turns that into current.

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

The `caparray` testbench places three copies of `caparray_124`. In each copy one top plate is driven with 1 V AC at 1 MHz on a DC level of VDD, and the other top plates and `BOT` are held at 0 V. The current in the `BOT` source divided by ω is the capacitance that the driven plate couples into `BOT`, wiring included, while its coupling to the substrate and to the other top plates is left out, as it would be in a charge-sharing circuit. `ratio_error_pct` is the larger of |C2/C1 − 2| / 2 and |C3/C1 − 4| / 4 in percent. A top plate with under a tenth of its drawn capacitance stops the run with an error.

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
