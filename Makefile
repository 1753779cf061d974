# the virtual environment is made on first use; PYTHON=... on the command line uses another Python instead
VENV := build/venv
PYTHON = $(VENV)/bin/python
CONFIGS = primitives ota

# the kit's ngspice models and .spiceinit read PDK
export PDK = ihp-sg13g2

SIGNOFF_RUNS = $(addprefix signoff-,$(CONFIGS))

.PHONY: all venv gallery ota-netlists ota-picture rules signoff $(SIGNOFF_RUNS) test ekv-study sizing-report cmfb-study design-point pending-check check sweeps clean

all: gallery signoff sizing-report cmfb-study

# python environment, made only when the default PYTHON is used
ifeq ($(PYTHON),$(VENV)/bin/python)
PYTHON_READY = $(VENV)/.installed
endif

venv: $(PYTHON_READY)

$(VENV)/.installed: pyproject.toml
	@if ! python3 -c 'import sys' 2>/dev/null; then \
	    echo "python3 cannot be run: install the Debian package python3 (apt-get install python3)" >&2; exit 1; fi
	@mkdir -p build && rm -rf $(VENV)
	@if ! python3 -m venv $(VENV) >$(VENV).err 2>&1; then \
	    cat $(VENV).err >&2; rm -rf $(VENV) $(VENV).err; \
	    echo "python3 -m venv failed: install the Debian package python3-venv (apt-get install python3-venv)" >&2; \
	    exit 1; fi
	@rm -f $(VENV).err
	$(VENV)/bin/pip install -q -e '.[test]'
	@touch $@

# layouts and schematics
gallery: $(PYTHON_READY)
	$(PYTHON) blocks/primitives/layout.py

# the OTA's netlists, written by xschem from its schematic and testbenches with the sizes of the design point;
# the sizes and the benches' parameters are written from the design point first
OTA_BENCHES = op ac noise offset cmfb closedloop
OTA_NETLISTS = build/ota/ota.spice $(OTA_BENCHES:%=build/ota/benches/%.spice)

ota-netlists: $(OTA_NETLISTS) build/ota/design.spice

build/ota/sizes.tcl build/ota/design.spice &: blocks/ota/design.toml sg13analog/sizing/xschem_sizes.py $(PYTHON_READY)
	$(PYTHON) -m sg13analog.sizing.xschem_sizes --design blocks/ota/design.toml --tcl build/ota/sizes.tcl \
	    --params build/ota/design.spice

build/ota/ota.spice: blocks/ota/ota.sch blocks/ota/ota.sym build/ota/sizes.tcl sg13analog/netlist.py
	$(PYTHON) -m sg13analog.netlist $< --sizes build/ota/sizes.tcl --out $@

build/ota/benches/%.spice: benches/ota_%.sch benches/ota_loop.sch benches/ota_loop.sym benches/ota_unity.sch \
	    benches/ota_unity.sym blocks/ota/ota.sch \
	    blocks/ota/ota.sym build/ota/sizes.tcl sg13analog/netlist.py
	$(PYTHON) -m sg13analog.netlist $< --sizes build/ota/sizes.tcl --bench ota --out $@

# the schematic's picture for doc/ota.md, exported by xschem with the sizes of the design point; outside CI
ota-picture: build/ota/sizes.tcl
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR) xschem -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
	    --tcl 'set undo_type memory; set dark_colorscheme 0; source build/ota/sizes.tcl' \
	    --svg --plotfile build/ota/ota.svg blocks/ota/ota.sch
	sed '1a <!-- written by make ota-picture (xschem --svg of blocks/ota/ota.sch); do not edit -->' \
	    build/ota/ota.svg > doc/figures/ota_schematic.svg

# the own layout checks on every built GDS; no GDS at all is a failure, and every file is checked
# even after one has failed
RULES = latchup guard_ring

rules: gallery
	@status=0; set -- build/gds/*.gds; \
	if [ ! -e "$$1" ]; then echo "no GDS under build/gds for the own layout checks" >&2; exit 1; fi; \
	for gds in "$$@"; do for rule in $(RULES); do \
	    $(PYTHON) rules/$$rule.py "$$gds" || status=1; \
	done; done; exit $$status

# one signoff run per configuration, so that make -j runs them side by side
signoff: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	scripts/run_signoff.sh signoff/$*.toml

signoff-primitives: gallery

signoff-ota: ota-netlists

# the device sweeps that the EKV fit and the capacitance tables read, written to tests/cases/sweeps, the
# drain noise at 10 MHz that noise sizing reads, written to tests/cases/noise, and the drain junction
# capacitance that the pole estimates read, written to tests/cases/junction; a study outside CI, one
# ngspice thread per run
SWEEP_JOBS ?= 4

sweeps: $(PYTHON_READY)
	$(PYTHON) -m sg13analog.sizing.sweep --jobs $(SWEEP_JOBS)
	$(PYTHON) -m sg13analog.sizing.drain_noise --jobs $(SWEEP_JOBS)
	$(PYTHON) -m sg13analog.sizing.junction --jobs $(SWEEP_JOBS)

# the mirror case extracts the gallery's mirror_nmos, and the bench cases run the OTA's netlists, so both are
# built first
test: $(PYTHON_READY) gallery ota-netlists
	$(PYTHON) -m pytest -q tests

# the EKV study as a command, for its run time and verdict in the log
ekv-study: $(PYTHON_READY)
	@mkdir -p build
	@status=0; $(PYTHON) -m sg13analog.sizing.ekv > build/ekv_study.txt || status=$$?; \
	echo; head -n 1 build/ekv_study.txt; tail -n 3 build/ekv_study.txt; exit $$status

# the OTA's design point, written by its synthesis and committed; the report prints its predictions at
# every corner of the OTA's limits beside the schematic's figures of the OTA's signoff run, which empties its
# folder first, so the report runs after it
design-point: $(PYTHON_READY)
	$(PYTHON) -m sg13analog.sizing.ota

sizing-report: signoff-ota $(PYTHON_READY)
	$(PYTHON) -m sg13analog.sizing.report --cross-check --values build/signoff/ota/spec/values.csv

# study:cmfb_loop_check on the schematic: the cmfb bench's margin beside the loop broken at the error amplifier's
# sense input in a copy of the netlist, at every corner of the OTA's limits, through signoff sim
cmfb-study: ota-netlists $(PYTHON_READY)
	$(PYTHON) -m sg13analog.cmfb_loop

# the project's own pending rows, which signoff does not judge; the library is imported for primitive:
# rows, so the project's python runs the check
pending-check: $(PYTHON_READY)
	$(PYTHON) scripts/pending_rows.py --pending signoff/pending --configs 'signoff/*.toml'

# the pending list is printed even after a failed run and then checked, and the first failing status is kept
check: test ekv-study
	@status=0; $(MAKE) --no-print-directory -k signoff sizing-report cmfb-study rules || status=$$?; \
	echo; echo "pending rows:"; cat signoff/pending || status=1; \
	if [ $$status -ne 0 ]; then echo "check failed before the pending list" >&2; fi; \
	echo; if ! $(MAKE) --no-print-directory pending-check; then [ $$status -ne 0 ] || status=1; fi; \
	exit $$status

clean:
	rm -rf build
