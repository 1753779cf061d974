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

## Gallery cells

Sizes are printed by `make gallery` and areas by signoff (`figures:` line), both from `bash .ci/run` on a clean clone of commit b6fae7f.

| cell | device | per device | size | area |
|---|---|---|---|---|
| `pair_pmos` | `sg13_lv_pmos` in an ntap ring | 8 fingers of 2.5 um, L = 0.5 um | 14.18 x 12.67 um | 179.7 um2 |
| `pair_nmos` | `sg13_lv_nmos` in a ptap ring | 8 fingers of 2.5 um, L = 0.5 um | 13.90 x 12.39 um | 172.2 um2 |

`pair_pmos` is sized like the OTA input pair.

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
