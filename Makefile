PYTHON ?= python3
CONFIGS = primitives

SIGNOFF_RUNS = $(addprefix signoff-,$(CONFIGS))

.PHONY: all gallery signoff $(SIGNOFF_RUNS) test check clean

all: gallery signoff

# layouts and schematics
gallery:
	$(PYTHON) blocks/primitives/layout.py

# one signoff run per configuration, so that make -j runs them side by side
signoff: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	scripts/run_signoff.sh signoff/$*.toml

signoff-primitives: gallery

test:
	$(PYTHON) -m pytest -q tests

# the pending list is printed even after a failed run, and the run's status is kept
check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	echo; echo "pending rows:"; cat signoff/pending || status=1; \
	if [ $$status -ne 0 ]; then echo "check failed before the pending list" >&2; fi; \
	exit $$status

clean:
	rm -rf build
