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

Figures of `make check` on commit 36bfb4b, on the extracted netlists (parasitics `c`).

| corner | `pair_pmos` CDA = CDB | `pair_nmos` CDA = CDB | imbalance |
|---|---|---|---|
| tt | 18.90 fF | 22.11 fF | 0 % |
| ss_hot | 19.09 fF | 22.32 fF | 0 % |
| ff_cold | 18.95 fF | 22.06 fF | 0 % |

The two drains read equal to every printed digit, as the half-turn symmetry predicts. The limit is 1 %.

The drain capacitance was compared once with a second method at tt. The bench was run in plain ngspice on the schematic netlists, which gave 11.22 fF (PMOS) and 12.54 fF (NMOS) of device capacitance. The wiring capacitance of `DA` in the extracted netlists adds up to 8.66 fF and 8.56 fF. Their sums, 19.88 fF and 21.10 fF, lie within 5 % of the extracted figures. The rest comes from the drain junction areas, which Magic extracts and the schematic leaves to the model's defaults.
