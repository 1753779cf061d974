# Own layout checks

Every layout is judged by signoff, which runs the kit's KLayout DRC deck and matches the extracted netlist with Magic and Netgen. Two checks of the project's own are added where signoff does not judge what the design needs: the latch-up rule LU.b measured on every part of an N+ area, and a guard-ring rule of the project's own that the planted guard-ring fault of the OTA relies on. `make rules` runs both on every GDS under `build/gds/` after the gallery is drawn, and `make check` runs `make rules`, so a violation, an unreadable file or an empty `build/gds/` fails CI.

| script | rule | limit |
|---|---|---|
| `rules/latchup.py` | LU.b (SG13G2 Open Source Layout Rules, section 7.2) | every part of N+ Activ outside NWell lies within 20 um of a contacted pSD tie outside NWell |
| `rules/guard_ring.py` | the project's own | every transistor lies inside a closed, contacted tap ring of its substrate type, a ptap ring for NMOS and an ntap ring in its own NWell for PMOS |

## Running a check

```
python rules/latchup.py FILE.gds [CELL]
python rules/guard_ring.py FILE.gds [CELL]
```

Without a cell name the file must hold exactly one top cell. Shapes are collected through every level of the hierarchy, so a flattened or renamed copy of a cell gives the same report. The layer numbers are those of `sg13analog.layout.kit`. Each violation is printed on a line of its own, followed by one summary line that names the file and the cell. Places are in um of the checked cell, to 1 nm.

| exit code | meaning |
|---|---|
| 0 | no violation |
| 1 | at least one violation |
| 2 | the input cannot be judged: no file, a file that is not a layout or is cut short, a named cell that is missing, several top cells and no name, a cell without shapes, or a wrong command line |

## Latch-up, LU.b

N+ Activ is Activ that lies neither under pSD nor under the nSD block layer (7/21), outside NWell and outside the PWell block layer (46/21). The gate region counts, as in the rule. A tie is Activ under pSD outside NWell and the PWell block, and only a merged tie area that holds at least one contact counts. For every merged N+ area the check finds the largest distance from any of its points to the nearest tie. A distance of exactly 20 um passes. An area in a cell without any contacted tie is reported as such.

The distance is found by branch and bound over boxes. Each area and each tie is cut into trapezoids. Over a box cut to a trapezoid of the area, the distance to one tie is convex and so largest at a corner of the cut, and the least of those corner maxima over the ties bounds the distance to the nearest tie from above. Corners of the cut are real points of the area and bound it from below. Boxes are split until the two bounds meet within 1e-5 um. The figure is printed to 0.01 um with the point where it is reached.

```
LU.b N+ Activ area (0.000, 0.000) to (60.000, 1.000) um: its point (60.000, 1.000) um lies 61.00 um from the nearest pSD tie, above 20.00 um
latchup: lub.gds cell lub: 1 N+ Activ area outside NWell, 1 contacted pSD tie, 1 violation of LU.b (20.00 um), farthest 61.00 um at (60.000, 1.000) um
```

The summary gives the farthest distance even when no area breaks the rule. signoff's drc also runs the kit's own LU.b, but that rule in the deck flags an N+ area only when no part of it comes within 20 um of a tie. The strip above (N+ from x = 0 to 60 um, a contacted tie from x = -3 to -1 um) passed a `signoff run --only drc` on a scratch configuration, while its far end lies 61 um from the tie. The row `rules:latchup` therefore stays on `signoff/pending` as a `tool:` row, and `rules/latchup.py` stands in for the rule on every GDS.

## Guard rings

The check recognises devices and rings from the layers alone.

- A MOS area is a merged Activ area that holds a gate (Activ under GatPoly). Its diffusion outside the gates sets its type: N+ outside NWell is NMOS, P+ inside NWell is PMOS. A multi-finger transistor, or a row of transistors on one diffusion, is one MOS area.
- Tap diffusion is P+ outside NWell and the PWell block (ptap) or N+ inside NWell (ntap), outside the gates. A merged tap area with a hole is a closed ring. A gate drawn across a ring cuts its diffusion, so the ring is open there.
- The ring of a MOS area is the closed ring with the smallest hole that holds the whole area.

| report | when |
|---|---|
| `lies in no tap ring` | no closed ring holds the MOS area, and no tap area spans it |
| `its tap ring is not closed around it` | no closed ring holds the MOS area, but an open tap area spans it (a ring with a gap) |
| `its innermost ring is an ntap ring, and an NMOS needs a ptap ring` (and the same for PMOS) | the ring is of the wrong type |
| `reaches past the inner edge of its ptap ring` | the MOS area or its gate poly reaches over the ring's diffusion or out of its hole |
| `its ptap ring also holds 1 other ring, so the transistor has no ring of its own` | the ring holds other closed rings, so it is a ring around a group |
| `its ntap ring lies in another NWell` | a PMOS whose NWell does not reach its ring |
| `its ptap ring has no contact on its top side` | a side of the ring beside its hole's bounding box holds no contact on the ring's diffusion |
| `gate ... lies on tap diffusion` | GatPoly over N+ in NWell or P+ outside NWell, a transistor in the wrong well or poly across a tap |
| `has source and drain diffusion of both types` | one MOS area with N+ and P+ source and drain |

Each line names the device type and the centre of its MOS area, and the lines are sorted by place, so the report does not depend on the order in which the shapes were drawn. The rule about a ring that holds other rings catches a local ring deleted inside a ring around a whole block. Without it, the transistors of the planted guard-ring fault would lie in the block's ring and pass. Metal1 over the ring and the net that the ring is wired to are left to LVS, and contact sizes and enclosures to signoff's drc.

## Wide-metal spacing

The wide-metal spacing rules M1.e and M1.f (section 5.16), Mn.e and Mn.f (section 5.17) and TM2.bR (section 5.25) are judged by signoff's drc, which runs the kit's deck with these rules on every cell (its log under `build/signoff/NAME/drc/` lists them). A script of the project's own would repeat a check that signoff makes, so none was written and the row `rules:wide_metal` left the pending list. The plan's table of own checks still lists `rules/wide_metal.py`.

## Tests

The tests draw their layouts in code at test time and write no GDS into the repository.

| file | cases |
|---|---|
| `tests/test_rules_latchup.py` | farthest distance of 19.99 um passes and 20.01 um fails; a farthest point between two ties against the hand value sqrt(772) = 27.785 um at (16, 26); a slanted area measured at its far vertex (26.00 um); two violations of 25 and 30 um in both orders, with 30 um as the farthest; no tie, a tie without contact and a tie in NWell each fail; N+ in NWell is not judged; the nearer of two ties is used; every area of a random layout of fixed seed against a 0.05 um grid of its points |
| `tests/test_rules_guard_ring.py` | a closed, contacted ptap ring passes, as do the library's rings around NMOS and PMOS pairs and the ring primitive alone; a ring with a gap, a missing ring, an NMOS in an ntap ring, a PMOS in a ptap ring, a PMOS in another NWell than its ring, a ring without contacts on one or two sides, gate poly over the ring, a transistor in a ring that also holds another ring, and an NMOS in NWell each fail; the report does not follow the drawing order; the gallery's `pair_nmos` with its ring instance deleted fails the command line; a flattened and renamed copy gives the same lines |
| `tests/test_rules_input.py` | for both scripts: a missing file, a garbled file, a truncated GDS, a missing cell and a cell without shapes each exit with 2 and name the file, and a missing argument exits with 2; a clean cell exits with 0 and a violation with 1; several top cells need a name |
| `tests/test_makefile.py` | `make rules` fails without any GDS, checks every file after a violation and fails, and passes on clean files |
| `tests/test_pending_rows.py` | `make check` fails when an own check fails and still prints the pending list |

## Gallery

The figures below were printed by `make rules` in the CI run of commit a681209. No gallery cell breaks either rule, and no primitive needed a change.

| cell | N+ areas | contacted ties | farthest LU.b distance (um) | MOS areas | closed rings | violations |
|---|---|---|---|---|---|---|
| `pair_pmos` | 0 | 0 | none to judge | 2 PMOS | 1 | 0 |
| `pair_nmos` | 2 | 1 | 4.24 | 2 NMOS | 1 | 0 |
| `mirror_nmos` | 1 | 1 | 2.24 | 1 NMOS | 1 | 0 |
| `cascode_mirror_nmos` | 6 | 1 | 5.25 | 6 NMOS | 1 | 0 |
| `caparray_124` | 0 | 0 | none to judge | 0 | 0 | 0 |
| `ladder_8` | 0 | 0 | none to judge | 0 | 0 | 0 |
