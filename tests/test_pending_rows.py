import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from stand_ins import touch_ota_sources

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pending"
SCRIPT = ROOT / "scripts" / "pending_rows.py"
MAKE = shutil.which("make")

# a pending list with no finding against the library and clean.toml
CLEAN_PENDING = [
    "primitives:spec:mirror_error", "ota:*", "study:cmfb_loop_check", "bias:*", "ota_lp:*",
    "primitive:spiral_inductor", "rules:latchup", "study:ekv_fit", "cace:ota", "fault:pair_half_width",
]


def run(*arguments, **options):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True,
                          cwd=ROOT, **options)


def pending_file(folder, rows):
    path = folder / "pending"
    path.write_text("".join(f"{row:<29} not met yet\n" for row in rows))
    return path


def check(folder, pending, configs=CASES / "clean.toml", library=None, **options):
    arguments = ["--pending", pending_file(folder, pending), "--configs", configs]
    if library:
        arguments += ["--library", library]
    return run(*arguments, **options)


def findings(result):
    lines = result.stdout.splitlines()
    assert lines, result.stderr
    assert " findings in " in lines[-1]
    return lines[:-1]


def test_a_clean_list_passes(tmp_path):
    result = check(tmp_path, CLEAN_PENDING)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines() == [f"{tmp_path / 'pending'}: 0 findings in {len(CLEAN_PENDING)} pending rows"]


# primitive rows

def test_a_stale_primitive_row_fails(tmp_path):
    result = check(tmp_path, CLEAN_PENDING + ["primitive:diff_pair"])
    assert result.returncode == 1
    assert findings(result) == [f"{tmp_path / 'pending'}:{len(CLEAN_PENDING) + 1}: primitive:diff_pair names "
                                "diff_pair, which sg13analog.layout exports"]


def test_a_primitive_row_with_a_wildcard_names_every_export(tmp_path):
    result = check(tmp_path, ["primitive:*mirror"])
    assert result.returncode == 1
    assert sorted(line.split(" names ")[1].split(",")[0] for line in findings(result)) == ["cascode_mirror", "mirror"]


@pytest.mark.parametrize("row", ["primitive:diff_pairs", "primitive:diff", "primitive:resistor_ladder_even_bends"])
def test_a_primitive_row_near_an_export_passes(tmp_path, row):
    result = check(tmp_path, CLEAN_PENDING + [row])
    assert result.returncode == 0, result.stdout


def stand_in_library(folder, text):
    (folder / "stand_in_library.py").write_text(text)
    return {"env": {"PYTHONPATH": str(folder), "PATH": "/usr/bin:/bin"}}


def test_a_primitive_row_against_a_stand_in_library(tmp_path):
    options = stand_in_library(tmp_path, '__all__ = ["spiral_inductor"]\n')
    result = check(tmp_path, CLEAN_PENDING, library="stand_in_library", **options)
    assert result.returncode == 1
    assert findings(result) == [f"{tmp_path / 'pending'}:6: primitive:spiral_inductor names spiral_inductor, "
                                "which stand_in_library exports"]


@pytest.mark.parametrize("text, reason", [(None, "cannot be imported"), ("names = ['x']\n", "has no __all__"),
                                          ("__all__ = ['x', 3]\n", "has no __all__"),
                                          ("raise RuntimeError('no kit')\n", "RuntimeError: no kit"),
                                          ("import sys\nsys.exit(0)\n", "SystemExit")])
def test_a_library_that_cannot_be_read_fails(tmp_path, text, reason):
    options = stand_in_library(tmp_path, text) if text else {}
    result = check(tmp_path, CLEAN_PENDING, library="stand_in_library", **options)
    assert result.returncode == 1
    assert len(findings(result)) == 1 and reason in findings(result)[0]


# fault rows

@pytest.mark.parametrize("row", ["fault:cc_third", "fault:guard_ring_deleted"])
def test_a_stale_fault_row_fails(tmp_path, row):
    result = check(tmp_path, CLEAN_PENDING + [row], configs=CASES / "faults.toml")
    assert result.returncode == 1
    name = row.split(":")[1]
    assert findings(result) == [f"{tmp_path / 'pending'}:{len(CLEAN_PENDING) + 1}: {row} names the [[fault]] "
                                f"{name} of {CASES / 'faults.toml'}"]


def test_a_fault_row_without_its_fault_passes(tmp_path):
    result = check(tmp_path, CLEAN_PENDING + ["fault:cc_half"], configs=CASES / "faults.toml")
    assert result.returncode == 0, result.stdout


@pytest.mark.parametrize("configs, reason", [(CASES / "garbled.toml", "cannot be read as TOML"),
                                             (CASES / "absent*.toml", "no configuration matches")])
def test_an_unread_configuration_fails(tmp_path, configs, reason):
    result = check(tmp_path, CLEAN_PENDING, configs=configs)
    assert result.returncode == 1
    assert len(findings(result)) == 1 and reason in findings(result)[0]


def test_a_fault_entry_that_is_not_a_table_fails(tmp_path):
    config = tmp_path / "faults.toml"
    config.write_text('fault = ["cc_third"]\n')
    result = check(tmp_path, CLEAN_PENDING, configs=config)
    assert result.returncode == 1
    assert findings(result) == [f"{config}: 'fault' is not a list of [[fault]] tables"]


# stretch rows

STRETCH = CASES / "stretch"
STRETCH_ROWS = ["stretch:ota:area", "stretch:ota:closed_loop_bandwidth"]
CLOSEDLOOP_BENCH = '\n[[bench]]\nname = "closedloop"\ndeck = "benches/ota_closedloop.spice"\n'
LIBRARY_LAYOUT = 'layout = "build/gds/{cell}.gds"'


def stretch_config(folder, extra="", name="ota", layout='layout = ""'):
    config = folder / f"{name}.toml"
    text = (STRETCH / "ota.toml").read_text().replace('layout = ""', layout)
    config.write_text(text + extra)
    return config


def test_stretch_rows_waiting_for_their_bench_and_layout_pass(tmp_path):
    result = check(tmp_path, CLEAN_PENDING + STRETCH_ROWS, configs=STRETCH / "ota.toml")
    assert result.returncode == 0, result.stdout


def test_a_stretch_row_whose_bench_is_configured_fails(tmp_path):
    config = stretch_config(tmp_path, CLOSEDLOOP_BENCH)
    result = check(tmp_path, STRETCH_ROWS, configs=config)
    assert result.returncode == 1
    assert findings(result) == [f"{tmp_path / 'pending'}:2: stretch:ota:closed_loop_bandwidth names the row "
                                f"closed_loop_bandwidth, whose bench closedloop is configured in {config}"]


@pytest.mark.parametrize("layout, extra, ok", [
    (LIBRARY_LAYOUT, "", False),
    ('layout = ""', '\n[[cell]]\nname = "ota"\nlayout = "build/gds/ota_top.gds"\n', False),
    (LIBRARY_LAYOUT, '\n[[cell]]\nname = "ota"\nlayout = ""\n', True),
    (LIBRARY_LAYOUT, '\n[[cell]]\nname = "ota"\nparasitics = "rc"\n', False),
    ("", "", True),
])
def test_a_stretch_area_row_fails_once_a_layout_is_set(tmp_path, layout, extra, ok):
    config = stretch_config(tmp_path, extra, layout=layout)
    result = check(tmp_path, STRETCH_ROWS, configs=config)
    assert (result.returncode == 0) == ok, result.stdout
    if not ok:
        assert len(findings(result)) == 1
        assert findings(result)[0].startswith(f"{tmp_path / 'pending'}:1: stretch:ota:area names the row area, "
                                              "whose cell ota has the layout build/gds/ota")


def test_a_cell_of_its_own_takes_the_library_layout(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text((STRETCH / "ota.limits.toml").read_text().replace('"ota.area_um2"', '"ota_core.area_um2"'))
    config = stretch_config(tmp_path, '\n[[cell]]\nname = "ota_core"\n', layout=LIBRARY_LAYOUT)
    config.write_text(config.read_text().replace("tests/cases/pending/stretch/ota.limits.toml", str(limits)))
    result = check(tmp_path, STRETCH_ROWS, configs=config)
    assert result.returncode == 1
    assert findings(result) == [f"{tmp_path / 'pending'}:1: stretch:ota:area names the row area, whose cell "
                                f"ota_core has the layout build/gds/ota_core.gds set in {config}"]


@pytest.mark.parametrize("row, reason", [
    ("stretch:opamp:area", "stretch:opamp:area: no configuration named opamp"),
    ("stretch:ota:slew_rate", "stretch:ota:slew_rate: no [[spec]] named slew_rate is configured for ota"),
    ("stretch:ota:dc_gain", "stretch:ota:dc_gain names the row dc_gain of tests/cases/pending/stretch/"
                            "ota.limits.toml, which is not a stretch row"),
    ("stretch:ota:*_rate", "no [[spec]] named *_rate"),
    ("stretch:ota:dc_*", "which is not a stretch row"),
    ("stretch:ota", "names no row"),
])
def test_a_stretch_row_that_names_no_stretch_row_fails(tmp_path, row, reason):
    result = check(tmp_path, CLEAN_PENDING + [row], configs=STRETCH / "ota.toml")
    assert result.returncode == 1
    assert len(findings(result)) == 1
    assert findings(result)[0].startswith(f"{tmp_path / 'pending'}:{len(CLEAN_PENDING) + 1}: ")
    assert reason in findings(result)[0]


def test_wildcard_stretch_rows_cover_only_stretch_rows(tmp_path):
    config = stretch_config(tmp_path)
    result = check(tmp_path, ["stretch:ota:*", "stretch:o*:*_bandwidth"], configs=config)
    assert result.returncode == 0, result.stdout

    config.write_text(config.read_text() + CLOSEDLOOP_BENCH)
    result = check(tmp_path, ["stretch:*:*"], configs=config)
    assert result.returncode == 1
    assert [line.split(" names the row ")[1].split(",")[0] for line in findings(result)] == ["closed_loop_bandwidth"]


def test_a_configuration_goes_by_its_name_key(tmp_path):
    renamed = stretch_config(tmp_path, CLOSEDLOOP_BENCH, name="amplifier")
    renamed.write_text('name = "ota"\n' + renamed.read_text())
    result = check(tmp_path, STRETCH_ROWS, configs=renamed)
    assert result.returncode == 1
    assert len(findings(result)) == 1 and "whose bench closedloop" in findings(result)[0]

    renamed.write_text(renamed.read_text().replace('name = "ota"', 'name = "ota_lp"'))
    result = check(tmp_path, ["stretch:ota:area"], configs=tmp_path / "*.toml")
    assert result.returncode == 1
    assert findings(result) == [f"{tmp_path / 'pending'}:1: stretch:ota:area: no configuration named ota"]


def test_a_bench_in_a_nested_include_is_found(tmp_path):
    benches = tmp_path / "benches.toml"
    benches.write_text(CLOSEDLOOP_BENCH)
    middle = tmp_path / "middle.toml"
    middle.write_text(f'include = ["{benches}"]\n')
    config = stretch_config(tmp_path)
    config.write_text(config.read_text().replace('include = "tests/cases/pending/stretch/ota.limits.toml"',
                                                 f'include = ["tests/cases/pending/stretch/ota.limits.toml", '
                                                 f'"{middle}"]'))
    result = check(tmp_path, STRETCH_ROWS, configs=config)
    assert result.returncode == 1
    assert findings(result) == [f"{tmp_path / 'pending'}:2: stretch:ota:closed_loop_bandwidth names the row "
                                f"closed_loop_bandwidth, whose bench closedloop is configured in {benches}"]


@pytest.mark.parametrize("include, reason", [
    ("tests/cases/pending/stretch/absent.limits.toml", "the include tests/cases/pending/stretch/absent.limits.toml "
                                                       "does not exist"),
    ("tests/cases/pending/garbled.toml", "tests/cases/pending/garbled.toml: cannot be read as TOML"),
    ("{config}", "the include {config} forms a cycle"),
])
def test_a_configuration_whose_includes_cannot_be_read_fails(tmp_path, include, reason):
    config = stretch_config(tmp_path)
    config.write_text(config.read_text().replace("tests/cases/pending/stretch/ota.limits.toml",
                                                 include.format(config=config)))
    result = check(tmp_path, STRETCH_ROWS, configs=config)
    assert result.returncode == 1
    assert len(findings(result)) == 1 and reason.format(config=config) in findings(result)[0]


def test_a_garbled_configuration_fails_a_stretch_row(tmp_path):
    config = tmp_path / "ota.toml"
    config.write_text((CASES / "garbled.toml").read_text())
    result = check(tmp_path, STRETCH_ROWS, configs=config)
    assert result.returncode == 1
    assert findings(result)[0].startswith(f"{config}: cannot be read as TOML")


@pytest.mark.parametrize("rows", [STRETCH_ROWS, STRETCH_ROWS[::-1]])
def test_two_stretch_rows_give_two_findings_in_either_order(tmp_path, rows):
    config = stretch_config(tmp_path, CLOSEDLOOP_BENCH, layout=LIBRARY_LAYOUT)
    result = check(tmp_path, rows, configs=config)
    assert result.returncode == 1
    assert [line.split(" names the row ")[0] for line in findings(result)] == [
        f"{tmp_path / 'pending'}:{number}: {row}" for number, row in enumerate(rows, start=1)]


# garbled and missing lists

@pytest.mark.parametrize("line, reason", [
    ("primitives:spec:mirror_error", "has no reason"),
    ("primitives:spec:mirror_error   ", "has no reason"),
    ("primitives/spec    no bench yet", "is not a key"),
    ("ota    not signed off", "is not a key"),
    ("ota:spec:dc_gain:tt    not met at tt", "is not a key"),
    ("ota:spec,dc_gain    not met", "is not a key"),
    ("    and held to the broken-loop figure", "does not start with its key"),
])
def test_a_garbled_pending_line_fails(tmp_path, line, reason):
    pending = pending_file(tmp_path, CLEAN_PENDING)
    pending.write_text(pending.read_text() + line + "\n")
    result = run("--pending", pending, "--configs", CASES / "clean.toml")
    assert result.returncode == 1
    assert len(findings(result)) == 1
    assert findings(result)[0].startswith(f"{pending}:{len(CLEAN_PENDING) + 1}: ")
    assert reason in findings(result)[0]


def test_a_missing_pending_list_fails(tmp_path):
    result = run("--pending", tmp_path / "pending", "--configs", CASES / "clean.toml")
    assert result.returncode == 1
    assert findings(result) == [f"{tmp_path / 'pending'}: no such file"]


def test_an_unreadable_pending_list_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_bytes(b"\xff\xfe")
    result = run("--pending", pending, "--configs", CASES / "clean.toml")
    assert result.returncode == 1
    assert len(findings(result)) == 1 and "cannot be read" in findings(result)[0]


def test_blank_and_comment_lines_of_the_pending_list_pass(tmp_path):
    pending = pending_file(tmp_path, CLEAN_PENDING)
    pending.write_text("# open items\n\n" + pending.read_text())
    result = run("--pending", pending, "--configs", CASES / "clean.toml")
    assert result.returncode == 0, result.stdout


def test_the_repository_list_passes():
    result = run("--pending", "signoff/pending", "--configs", "signoff/*.toml")
    assert result.returncode == 0, result.stdout


# make check in a copy of the Makefile, with stand-ins for the slow steps

STAND_IN_PYTHON = """#!/bin/sh
case "$1" in
    -m|blocks/*) exit 0 ;;
    rules/*) exit {rules_status} ;;
esac
exec {python} "$@"
"""


def project_copy(folder, signoff_status=0, rules_status=0):
    assert MAKE is not None, "make is not installed"
    for name in ("Makefile", "pyproject.toml", "scripts/pending_rows.py"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    (folder / "signoff").mkdir()
    shutil.copy(CASES / "clean.toml", folder / "signoff" / "primitives.toml")

    # the gallery and pytest are skipped, and the signoff run and the own layout checks only exit with the
    # given status
    (folder / "build" / "gds").mkdir(parents=True)
    (folder / "build" / "gds" / "cell.gds").touch()
    touch_ota_sources(folder)
    python = folder / "python"
    python.write_text(STAND_IN_PYTHON.format(python=sys.executable, rules_status=rules_status))
    python.chmod(0o755)
    run_signoff = folder / "scripts" / "run_signoff.sh"
    run_signoff.write_text(f"#!/bin/sh\nexit {signoff_status}\n")
    run_signoff.chmod(0o755)
    return folder


def make(folder, *targets):
    # under make check the outer make's flags and variables are in the environment, and are kept out
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run([MAKE, "--no-print-directory", "-j4", f"PYTHON={folder / 'python'}", *targets],
                          cwd=folder, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("extra, signoff_status, count, ok", [
    ([], 0, 0, True),
    (["primitive:diff_pair"], 0, 1, False),
    ([], 1, 0, False),
    (["primitive:diff_pair"], 1, 1, False),
])
def test_make_check_runs_the_pending_check(tmp_path, extra, signoff_status, count, ok):
    folder = project_copy(tmp_path, signoff_status)
    pending_file(folder / "signoff", CLEAN_PENDING + extra)
    result = make(folder, "check")
    assert (result.returncode == 0) == ok, result.stdout + result.stderr
    assert "pending rows:" in result.stdout
    assert f"{count} findings in" in result.stdout


def test_make_check_fails_when_an_own_layout_check_fails(tmp_path):
    folder = project_copy(tmp_path, rules_status=1)
    pending_file(folder / "signoff", CLEAN_PENDING)
    result = make(folder, "check")
    assert result.returncode != 0
    assert "pending rows:" in result.stdout and "0 findings in" in result.stdout


def test_make_check_fails_without_a_pending_list(tmp_path):
    folder = project_copy(tmp_path)
    result = make(folder, "check")
    assert result.returncode != 0
    assert "no such file" in result.stdout + result.stderr
