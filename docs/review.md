# Review table

Every finding of the design review of the plan is listed here with the test or run that covers it. Where the part is not built yet, the step of the plan that will build it is named, and the item stays on `signoff/pending` until then.

## Design review

| id | finding | covered by | state |
|---|---|---|---|
| R1 | offset figure reads low | step 9: `offset` bench prints the signed Vout,diff·(1+A)/A, checked with an ideal 2 mV source | not built |
| R2 | benches move the input common mode | steps 7 and 8: VICM from the headroom budget, a test that fails on a negative budget | not built |
| R3 | guard-ring fault not caught by LVS or LU.b | steps 4 and 12: `rules/guard_ring.py` with closed, gapped, wrong-type and missing rings, then the fault run | not built |
| R4 | CMFB loop cannot be opened in the extracted cell | step 9: port-derived loop gain against a loop broken in a bench-only schematic | not built |
| R5 | second stage too weak for p2 | step 7: synthesis fails when p2/fu < 2.2 at tt, ss_hot or ff_cold | not built |
| R6 | one length per type cannot meet gain and offset | step 5: sweeps at three lengths per type, length-scaling error printed | not built |
| R7 | input pair misses noise at ss_hot | step 7: tail and gm1 sized at ss_hot, predicted against simulated noise | not built |
| R8 | half-width fault caught by a thin margin | steps 7 and 12: noise predicted at half width per corner, then the fault run | not built |
| R9 | a met row can return to the pending list | step 2: `signoff/met` and the met-row check in `make check` | not built |
| R10 | steps too large for three hours | every issue is filed at the size of one step | in force |
| R11 | CI time with `bias` and `amp` on two cores | steps 12 and 16: CI timed with `taskset` on two cores | not built |
| R12 | xschem netlisting with an empty HOME | `.ci/run` sets HOME to an empty folder and creates `$HOME/.xschem`; xschem is first used at step 8, where the CI run on a clean clone covers it | partly built |
| R13 | a killed signoff run passes CI | `tests/test_verdict.py`: a log cut before its verdict, a PARTIAL, FAIL and ERROR log, and a PASS with a non-zero exit all fail | built |
| R14 | self-biased reference at its zero-current point | step 15: reference current printed by every `bias` and `amp` bench, start-up bench without the start-up circuit | not built |
| R15 | fault patch that breaks the build | step 12: the half-width patch halves the finger width and keeps the count, every fault tried on the first whole layout | not built |

## Second review

Two cases were found by reading the plan after the design review. Both hold for the plan as written, and neither part is built yet.

| id | case | rule for the part | state |
|---|---|---|---|
| S1 | The CMFB margin derived from the ports as T = H/(1 − H) assumes equal gain from VCM and from the sensed average. At ss_hot the error amplifier's tail is near triode, the two gains differ (a ratio near 0.8 for gtail = gm/4), and a true margin of 40 degrees reads about 51 degrees. One comparison at tt cannot show it, because there the tail is saturated. | The broken-loop comparison runs at all five corners on a schematic copy with extracted capacitances. Where the two figures differ by more than 3 degrees, the row is held to the broken-loop figure. | pending as `ota:cmfb_loop_check` |
| S2 | The crossing study runs only the shortest bench, which is `op`. An operating point cannot see a capacitor corner, so ss transistors against bcs capacitors read the same as against typical ones, while p2/fu falls from 2.2 to about 1.7 and the phase margin to about 59 degrees. The 45 CACE conditions do not cross passives with transistors either. | Every crossing runs `op`, `ac`, `cmfb` and `noise`, and each figure is compared with its row's limit. | pending under `study:crossings` |
