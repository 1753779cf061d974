include = "signoff/ota.limits.toml"

[[fault]]
name = "cc_third"
build = "python3 tests/faults/cc_third.py"
command = "make signoff-ota"
says = "phase_margin"

[[fault]]
patch = "tests/faults/guard_ring_deleted.patch"
fails = "drc"
