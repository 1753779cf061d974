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

## Gallery cells

Sizes are printed by `make gallery` and areas by signoff (`figures:` line), both from `bash .ci/run` on a clean clone of commit 1a5d15e. The pair figures are the same as those of commit b6fae7f.

| cell | device | devices | size | area |
|---|---|---|---|---|
| `pair_pmos` | `sg13_lv_pmos` in an ntap ring | 8 fingers of 2.5 um per device, L = 0.5 um | 14.18 x 12.67 um | 179.7 um2 |
| `pair_nmos` | `sg13_lv_nmos` in a ptap ring | 8 fingers of 2.5 um per device, L = 0.5 um | 13.90 x 12.39 um | 172.2 um2 |
| `mirror_nmos` | `sg13_lv_nmos` in a ptap ring | 1:1:4, fingers of 1 um, L = 1 um, 4 at the input | 39.47 x 5.94 um | 234.5 um2 |
| `cascode_mirror_nmos` | `sg13_lv_nmos` in a ptap ring | 1:2, fingers of 2 um, L = 3 um, 2 at the input; cascodes with fingers of 4 um, L = 1 um | 30.63 x 13.89 um | 425.5 um2 |

`pair_pmos` is sized like the OTA input pair. The two mirrors take the OTA's 20 uA reference. The mirror cells are extracted with wire resistance (`parasitics = "rc"`), because the drop along a mirror's source and drain tracks moves its currents, and the pairs with capacitance alone.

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
