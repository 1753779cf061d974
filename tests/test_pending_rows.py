import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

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
