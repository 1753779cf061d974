# sg13analog

sg13analog is a Python library of layout primitives for the IHP SG13G2 open PDK, together with the analog blocks that are built from it. Layouts are drawn with `klayout.db` around the kit's SG13_dev PCells, and every block is held to its specification by `signoff` on its extracted netlist.

| block | signoff name | contents |
|---|---|---|
| primitives | `primitives` | gallery of the primitives (differential pair, simple and cascode mirrors, MIM capacitor array and split-plate Miller pair, rppd ladder and rhigh sense network, guard rings), each with its schematic and testbench |
| OTA | `ota` | fully differential two-stage Miller-compensated OTA with common-mode feedback at 1.2 V |
| bias | `bias` | bias generator and the mirror tree that feeds the OTA |
| amplifier | `amp` | `bias` and `ota` placed together |

The primitives gallery comes first, and the other blocks are built on it.

## Tools

| tool | use |
|---|---|
| KLayout Python module (`klayout` 0.30 or later, installed by pip) | drawing layouts and loading the kit's PCells |
| ngspice 45 | simulation of the testbenches |
| Magic and Netgen | extraction and LVS, run by `signoff`; `signoff extract` also gives the mirror case of pytest its netlist |
| xschem (3.4.7 was used) | the OTA's schematic and testbenches, netlisted by `make`; `make` and `.ci/run` stop when it is not on `PATH` |
| IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2` |
| `signoff` | sign-off of every block |
| Python 3.11 with `venv` (Debian `python3`, `python3-venv`), `make` | build |
| NumPy and SciPy (installed by pip) | the EKV fit, the capacitance tables, the closed-loop mapping and the noise sizing |
| Matplotlib (`pip install -e '.[plot]'`, not installed by CI) | the figures of `doc/sizing.md` |

## Sign-off

A block is judged with `signoff run signoff/NAME.toml` from the repository root. The configuration includes `signoff/NAME.limits.toml`, a locked copy of the specification's limits that is never edited in this repository. The last line of the output is the verdict.

| last line | exit code | meaning | CI |
|---|---|---|---|
| `SIGNOFF PASS` | 0 | every check passed | passes |
| `SIGNOFF OPEN` | 0 | every failure is listed in `signoff/pending` | passes |
| `SIGNOFF PARTIAL` | 0 | checks were left out with `--only` or `--early` | fails |
| `SIGNOFF FAIL` | 1 | a check failed | fails |
| `SIGNOFF ERROR` | 2 | the configuration cannot be read | fails |
| no verdict | any | the run was killed or cut short | fails |

Only `SIGNOFF PASS` is signed off. A run counts as passed in CI only when signoff exits with 0 and the last line of its log is `SIGNOFF PASS` or `SIGNOFF OPEN`. This rule is applied by `scripts/verdict.py`.

`signoff/pending` holds one row for every item that is not met yet. `make check` prints the whole list after every run, and no release is cut while it holds a row.

signoff judges the rows of its own keys (`NAME:CHECK` or `NAME:CHECK:ITEM`, wildcards included). A run fails when such a row has nothing failing under it, and the lock check fails on a row that is not on the locked list. Rows of the project's own keys (`primitive:`, `fault:`, `stretch:`, `rules:`, `study:`, `cace:`) are not judged by signoff. `make check` runs `scripts/pending_rows.py` on them, which fails when a `primitive:` row names a primitive that `sg13analog.layout` exports, when a `fault:` row names a `[[fault]]` of a configuration, or when a line of the list cannot be read as a key with a reason. A `stretch:NAME:ROW` row fails once the bench or the cell layout that the stretch row ROW of configuration NAME waits for is configured, and also when it names no such stretch row.

## Setup and running

On a fresh machine, the tools above must be installed, `PDK_ROOT` must name the folder that contains `ihp-sg13g2`, and `signoff` must be on `PATH`. Then two commands do all the rest from a fresh clone:

```
make
make check
```

`make` runs the main job: it creates `build/venv` with `python3 -m venv` when it is missing, installs the package and its test tools (pytest, docutils) into it with pip from the package index, draws the gallery, netlists the OTA's schematic and testbenches with xschem, runs `signoff` on every configuration and then the sizing report, which reads the OTA's run, and the CMFB loop study. `make check` is the test command: pytest, the gallery, the OTA's netlists, the signoff runs, the sizing report, the CMFB loop study, the project's own layout checks, the pending list and the check of its own rows. When `python3 -m venv` cannot run, make stops with a message that names the missing Debian package (`python3-venv`). The Makefile sets `PDK=ihp-sg13g2` for the simulations. `make PYTHON=/path/to/python ...` uses another Python with the package installed and leaves `build/venv` alone.

The CI job, `bash .ci/run`, is run as root. It stops when `PDK_ROOT`, `signoff` or `xschem` is missing, installs `make` and `python3-venv` with apt-get, removes `build/venv` so that make creates it afresh, sets `HOME` to the empty folder `build/home` (with `$HOME/.xschem`) and runs `make -j $(nproc) check`. The time it took is printed at the end.

| target | does |
|---|---|
| `make` (`all`) | the main job: the Python environment when it is missing, the gallery, then `signoff run` on every configuration, the sizing report and the CMFB loop study |
| `make venv` | creates `build/venv` and installs the package into it |
| `make gallery` | writes `build/gds/*.gds` and `build/schematics/*.spice` |
| `make ota-netlists` | writes the OTA's sizes for xschem (`build/ota/sizes.tcl`) and the testbenches' parameters (`build/ota/design.spice`) from the design point, then netlists the schematic to `build/ota/ota.spice` and the testbenches to `build/ota/benches/` |
| `make ota-picture` | exports the schematic with xschem to `doc/figures/ota_schematic.svg`; not part of CI |
| `make signoff` | `signoff run` on every configuration in `CONFIGS` |
| `make signoff-NAME` | `signoff run signoff/NAME.toml` alone |
| `make test` | the gallery and the OTA's netlists, then pytest (the mirror case extracts the gallery's `mirror_nmos`, and the bench cases run `signoff sim` on the OTA's benches and on changed copies of them from scratch configurations in `build/tests/`); pytest's temporary folders go to `build/pytest/` |
| `make ekv-study` | runs the EKV study as a command and prints its run time and last lines, for the CI log |
| `make rules` | the gallery, then the project's own layout checks (`rules/latchup.py`, `rules/guard_ring.py`) on every GDS under `build/gds/`; it fails on a violation, an unreadable file or an empty folder |
| `make pending-check` | holds the `primitive:`, `fault:` and `stretch:` rows of `signoff/pending` against the library's primitives, the configured faults and the configured benches and layouts, and is run by `make check` after the pending list |
| `make sweeps` | ngspice sweeps of both low-voltage transistor types at four lengths (0.13 to 1 um) and of the nmos at three more (2, 3 and 4 um), six corners and four finger widths (10 um in one finger, 1, 2 and 4 um in four), written to `tests/cases/sweeps/`, their drain noise at 10 MHz, written to `tests/cases/noise/`, and their drain junction capacitance, written to `tests/cases/junction/`; not part of CI, `SWEEP_JOBS` sets the runs side by side (4) |
| `make design-point` | writes the OTA's design point `blocks/ota/design.toml` with `python -m sg13analog.sizing.ota`; the file is committed, and a test fails when it differs from what the command writes |
| `make sizing-report` | runs `signoff run signoff/ota.toml` first, then prints the design point's predicted figures at the seven corners of the OTA's limits beside each row's limit, with its budgets and the ngspice cross-check of p2, and beside the schematic's figures of that run with their differences; it fails when a prediction misses its row, a budget breaks, or the run's `values.csv` lacks a figure, cannot be read or is older than the design point |
| `make cmfb-study` | `python -m sg13analog.cmfb_loop`: the `cmfb` bench's phase margin beside the loop broken at the error amplifier's sense input in a copy of the OTA's netlist, both through `signoff sim` at the seven corners of the OTA's limits; it fails when they differ by more than 3 degrees at a corner or a run gives no margin (`doc/ota.md`, section CMFB loop study) |
| `make check` | the test command: pytest and the EKV study's run time, the gallery, the signoff runs, the sizing report, the CMFB loop study and `make rules`, the pending list, then `make pending-check` |
| `make clean` | removes `build/` |

Each configuration is its own target, so `make -j` runs them in parallel, and `.ci/run` uses `-j $(nproc)`. The output of each run is kept in `build/logs/signoff-NAME.out`, and signoff writes its report and the tools' logs to `build/signoff/NAME/`. A whole run takes minutes.

## Repository layout

| path | contents |
|---|---|
| `sg13analog/layout/` | layout primitives, routing helpers, ports and kit access |
| `blocks/primitives/` | the gallery of primitives (`layout.py`) |
| `blocks/ota/` | the OTA's design point (`design.toml`), its xschem schematic (`ota.sch`) and symbol (`ota.sym`), described in `doc/ota.md` |
| `sg13analog/sizing/` | sizing code: device sweeps (`sweep`), the EKV fit (`ekv`), its tables against finger width (`finger_width`) and its cross-check on the extracted `mirror_nmos` (`mirror_check`), gate capacitance tables (`caps`) and their AC cross-check (`cgg_check`), the Early voltage against a fresh ngspice run (`early_check`), drain noise at 10 MHz (`drain_noise`), the closed-loop mapping (`closedloop`), the noise sizing of the input pair (`noise`), the OTA's synthesis (`ota`), its sizes for xschem (`xschem_sizes`) and the sizing report (`report`), described in `doc/sizing.md` |
| `sg13analog/cmfb_loop.py` | the CMFB loop study, described in `doc/ota.md` |
| `sg13analog/netlist.py` | xschem netlists of the schematic and testbenches with the design point's sizes, and the rules they are held to |
| `rules/` | the project's own layout checks in KLayout Python, described in `doc/rules.md` |
| `benches/` | testbenches: the primitives' decks, the OTA's xschem testbenches (`ota_*.sch`, with the differential DC loop `ota_loop.sch` and the unity-gain loop `ota_unity.sch`), and their measurement includes (`*.control`) |
| `signoff/` | configurations `NAME.toml`, locked `NAME.limits.toml`, the pending list |
| `tests/` | pytest suites, `tests/cases/` for inputs the project writes (the device sweeps in `tests/cases/sweeps/` and their drain noise in `tests/cases/noise/`), `tests/fixtures/` for files from elsewhere, `tests/faults/` for planted-fault patches |
| `doc/` | every document: the gallery datasheet (`primitives.md`), the own layout checks (`rules.md`), the device model and the OTA's sizing (`sizing.md`, with its figures and their script in `figures/`), the OTA's schematic and testbenches (`ota.md`) and the design review table (`design_review.rst`) |
| `scripts/` | `run_signoff.sh`, `verdict.py`, `review_table.py` (the check of the design review table) and `pending_rows.py` (the check of the project's own pending rows) |
| `.ci/run` | the CI job |
| `Makefile`, `pyproject.toml` | build and Python package |

Built files go under `build/` and are never committed.

## Run time

Measured with ngspice 45 on this machine (8 cores), with `HOME=build/home` and `PDK=ihp-sg13g2`. The first two rows were run one after the other on a clean clone of commit fc1e2ec, with the gallery of two pair cells, two mirror cells, the capacitor array and the resistor ladder, and the pair's 40 mismatch samples. The last two rows are the CI job on clean clones of commit 13373ef and of commit 31266b5, one after the other; the second adds the nmos sweeps and fits at L = 2, 3 and 4 um.

| command | wall time |
|---|---|
| `time scripts/run_signoff.sh signoff/primitives.toml` (the signoff part, fc1e2ec) | 6 s |
| `time make -j8 check` (`build/venv` already made: pytest, gallery, signoff, pending-row check; fc1e2ec) | 16 s |
| `bash .ci/run` (apt-get, a fresh `build/venv` with NumPy and SciPy, gallery, the OTA's netlists, pytest, the EKV study, signoff on `primitives` and `ota`, the sizing report, the CMFB loop study, pending-row check; 13373ef), as printed by the job | 3 min 08 s |
| the same on 31266b5 | 3 min 33 s |

pytest took 149 s of the run on 13373ef and 174 s of the run on 31266b5, most of it in the EKV fits of `tests/test_ekv.py`, the synthesis of the design point in `tests/test_ota.py` and the noise sizing of `tests/test_noise.py`, and the EKV study beside it printed a run time of 20.1 s and 33.6 s for its fits; the fits of the nmos at the new lengths (72 own fits and 36 refits of the reference) and their tests thus added 25 s to the job. `make sweeps` is not part of CI; its 342 ngspice runs took 18 s with four side by side at commit 9c66068.
