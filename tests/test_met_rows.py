import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "met"
SCRIPT = ROOT / "scripts" / "met_rows.py"
HEADER = "# written by scripts/met_rows.py from "
MAKE = shutil.which("make")

OPEN_ROWS = [
    "primitives:drc", "primitives:drc:pair_nmos", "primitives:drc:pair_pmos",
    "primitives:lvs", "primitives:lvs:pair_nmos", "primitives:lvs:pair_pmos",
    "primitives:spec:corners", "primitives:spec:pair_capacitance_imbalance",
]
PASS_ROWS = ["bias:lvs", "bias:lvs:bias_top", "bias:spec", "bias:spec:mirror_error/schematic",
             "bias:spec:reference_current"]

# a pending list and a met list with no finding between them
CLEAN_PENDING = [
    "primitives:spec:mirror_error", "ota:*", "ota:cmfb_loop_check", "bias:*", "ota_lp:*",
    "primitive:spiral_inductor", "rules:latchup", "study:ekv_fit", "cace:ota", "fault:pair_half_width",
]
CLEAN_MET = OPEN_ROWS


def run(*arguments, **options):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True,
                          cwd=ROOT, **options)


def met_file(folder, rows, header=HEADER + "build/signoff/primitives/report.json"):
    path = folder / "met"
    path.write_text("".join(f"{line}\n" for line in [header, *rows]))
    return path


def pending_file(folder, rows):
    path = folder / "pending"
    path.write_text("".join(f"{row:<29} not met yet\n" for row in rows))
    return path


def check(folder, pending, met, configs=CASES / "clean.toml", library=None, **options):
    arguments = ["check", "--pending", pending_file(folder, pending), "--met", met_file(folder, met),
                 "--configs", configs]
    if library:
        arguments += ["--library", library]
    return run(*arguments, **options)


def findings(result):
    lines = result.stdout.splitlines()
    assert lines, result.stderr
    assert " findings against " in lines[-1]
    return lines[:-1]


def edited_report(folder, change):
    report = json.loads((CASES / "open.json").read_text())
    change(report)
    path = folder / "report.json"
    path.write_text(json.dumps(report))
    return path


# write

def test_write_an_open_report():
    result = run("write", CASES / "open.json")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [HEADER + str(CASES / "open.json"), *OPEN_ROWS]


def test_write_a_pass_report():
    result = run("write", CASES / "pass.json")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [HEADER + str(CASES / "pass.json"), *PASS_ROWS]


@pytest.mark.parametrize("first, second", [("open.json", "pass.json"), ("pass.json", "open.json")])
def test_write_two_reports_in_either_order(first, second):
    result = run("write", CASES / first, CASES / second)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == f"{HEADER}{CASES / first}, {CASES / second}"
    assert lines[1:] == sorted(OPEN_ROWS + PASS_ROWS)


@pytest.mark.parametrize("case, reason", [
    ("partial.json", "verdict PARTIAL"),
    ("fail.json", "verdict FAIL"),
    ("error.json", "verdict ERROR"),
    ("not_run.json", "pex not run"),
    ("garbled.json", "not JSON"),
    ("no_checks.json", "no 'checks'"),
    ("no_status.json", "check 'lvs' has no status or no items"),
    ("no_items.json", "check 'drc' has no status or no items"),
    ("missing.json", "no such report"),
])
def test_write_refuses_a_report(case, reason):
    result = run("write", CASES / "open.json", CASES / case)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith(f"met_rows.py write: {CASES / case}: ")
    assert reason in result.stderr


@pytest.mark.parametrize("field", ["verdict", "name", "checks", "not_run"])
def test_write_refuses_a_report_without_a_field(tmp_path, field):
    path = edited_report(tmp_path, lambda report: report.pop(field))
    result = run("write", path)
    assert result.returncode == 1
    assert result.stderr.strip() == f"met_rows.py write: {path}: no '{field}'"


@pytest.mark.parametrize("change, reason", [
    (lambda report: report.update(verdict="DONE"), "is not one of"),
    (lambda report: report["checks"]["drc"]["items"][0].update(name="pair nmos"), "cannot stand in a key"),
    (lambda report: report["checks"]["drc"]["items"][0].update(status="passed"), "has status 'passed'"),
    (lambda report: report["checks"]["drc"]["items"][0].pop("name"), "has no name or no status"),
    (lambda report: report["checks"]["lvs"].update(status="ok"), "has status 'ok'"),
    (lambda report: report.update(name="primitives:x"), "cannot stand in a key"),
])
def test_write_refuses_a_malformed_report(tmp_path, change, reason):
    path = edited_report(tmp_path, change)
    result = run("write", path)
    assert result.returncode == 1
    assert reason in result.stderr


def test_write_with_one_pass_item_inside_an_open_check(tmp_path):
    def one_item(report):
        report["checks"] = {"spec": {"status": "open", "items": [
            {"name": "corners", "status": "pass"}, {"name": "mirror_error", "status": "open"}]}}
    result = run("write", edited_report(tmp_path, one_item))
    assert result.returncode == 0
    assert result.stdout.splitlines()[1:] == ["primitives:spec:corners"]


def test_keep_holds_an_old_row(tmp_path):
    old = met_file(tmp_path, ["primitives:lef", "primitives:drc"])
    result = run("write", "--keep", old, CASES / "open.json")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == f"{HEADER}{CASES / 'open.json'} and the rows already in {old}"
    assert lines[1:] == sorted(OPEN_ROWS + ["primitives:lef"])


@pytest.mark.parametrize("content", [None, "primitives:drc\n", HEADER + "x\nprimitives:*\n"])
def test_keep_refuses_a_missing_or_garbled_list(tmp_path, content):
    old = tmp_path / "met"
    if content is not None:
        old.write_text(content)
    result = run("write", "--keep", old, CASES / "open.json")
    assert result.returncode == 1
    assert result.stdout == ""
    assert str(old) in result.stderr


def test_written_list_is_read_back_by_the_check(tmp_path):
    written = run("write", CASES / "open.json", CASES / "pass.json")
    (tmp_path / "written").write_text(written.stdout)
    result = run("check", "--pending", pending_file(tmp_path, ["ota:*"]), "--met", tmp_path / "written",
                 "--configs", CASES / "clean.toml")
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines()[-1].endswith(f"(1 pending rows, {len(OPEN_ROWS + PASS_ROWS)} met rows)")


# check: pending rows over met rows

@pytest.mark.parametrize("row, key", [
    ("primitives:*", "primitives:spec:pair_capacitance_imbalance"),
    ("primitives:spec:*", "primitives:spec:pair_capacitance_imbalance"),
    ("primitives:spec:pair_*", "primitives:spec:pair_capacitance_imbalance"),
    ("primitives:drc:pair_nmos", "primitives:drc:pair_nmos"),
    ("primitives:drc", "primitives:drc"),
    ("primitives:drc", "primitives:drc:pair_nmos"),
    ("*:drc", "primitives:drc:pair_nmos"),
    ("ota:spec:dc_gain", "ota:spec:dc_gain"),
    ("ota:*", "ota:spec:dc_gain"),
    ("ota:*", "ota-slow:spec:dc_gain"),
    ("bias:spec:*", "bias:spec:mirror_error/schematic"),
])
def test_a_pending_row_over_a_met_row_fails(tmp_path, row, key):
    result = check(tmp_path, ["rules:latchup", row], [key])
    assert result.returncode == 1
    assert findings(result) == [f"{tmp_path / 'pending'}:2: {row} covers the met row {key}"]


@pytest.mark.parametrize("row, key", [
    ("primitives:spec:mirror_error", "primitives:spec:pair_capacitance_imbalance"),
    ("primitives:spec:pair_capacitance_imbalance", "primitives:spec"),
    ("primitives:drc:pair_nmos", "primitives:drc:pair_nmos_wide"),
    ("primitives:lvs:*", "primitives:drc:pair_nmos"),
    ("primitive:drc", "primitives:drc"),
    ("ota_lp:*", "ota:spec:dc_gain"),
    ("ota:*", "ota_lp:spec:dc_gain"),
])
def test_a_pending_row_beside_a_met_row_passes(tmp_path, row, key):
    result = check(tmp_path, ["rules:latchup", row], [key])
    assert result.returncode == 0, result.stdout
    assert findings(result) == []


def test_a_clean_set_passes(tmp_path):
    result = check(tmp_path, CLEAN_PENDING, CLEAN_MET)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines() == [
        f"{tmp_path / 'pending'}: 0 findings against {tmp_path / 'met'} "
        f"({len(CLEAN_PENDING)} pending rows, {len(CLEAN_MET)} met rows)"]


def test_every_covered_row_is_named(tmp_path):
    result = check(tmp_path, ["primitives:drc"], CLEAN_MET)
    assert result.returncode == 1
    assert [line.rsplit(" ", 1)[1] for line in findings(result)] == [
        "primitives:drc", "primitives:drc:pair_nmos", "primitives:drc:pair_pmos"]


# check: rows of the project's own keys

def test_a_stale_primitive_row_fails(tmp_path):
    result = check(tmp_path, CLEAN_PENDING + ["primitive:diff_pair"], CLEAN_MET)
    assert result.returncode == 1
    assert findings(result) == [f"{tmp_path / 'pending'}:{len(CLEAN_PENDING) + 1}: primitive:diff_pair names "
                                "diff_pair, which sg13analog.layout exports"]


@pytest.mark.parametrize("row", ["primitive:diff_pairs", "primitive:diff"])
def test_a_primitive_row_near_an_export_passes(tmp_path, row):
    result = check(tmp_path, CLEAN_PENDING + [row], CLEAN_MET)
    assert result.returncode == 0, result.stdout


def stand_in_library(folder, text):
    (folder / "stand_in_library.py").write_text(text)
    return {"env": {"PYTHONPATH": str(folder), "PATH": "/usr/bin:/bin"}}


def test_a_primitive_row_against_a_stand_in_library(tmp_path):
    options = stand_in_library(tmp_path, '__all__ = ["spiral_inductor"]\n')
    result = check(tmp_path, CLEAN_PENDING, CLEAN_MET, library="stand_in_library", **options)
    assert result.returncode == 1
    assert findings(result) == [f"{tmp_path / 'pending'}:6: primitive:spiral_inductor names spiral_inductor, "
                                "which stand_in_library exports"]


@pytest.mark.parametrize("text, reason", [(None, "cannot be imported"), ("names = ['x']\n", "has no __all__"),
                                          ("raise RuntimeError('no kit')\n", "RuntimeError: no kit"),
                                          ("import sys\nsys.exit(0)\n", "SystemExit")])
def test_a_library_that_cannot_be_read_fails(tmp_path, text, reason):
    options = stand_in_library(tmp_path, text) if text else {}
    result = check(tmp_path, CLEAN_PENDING, CLEAN_MET, library="stand_in_library", **options)
    assert result.returncode == 1
    assert len(findings(result)) == 1 and reason in findings(result)[0]


@pytest.mark.parametrize("row", ["fault:cc_third", "fault:guard_ring_deleted"])
def test_a_stale_fault_row_fails(tmp_path, row):
    result = check(tmp_path, CLEAN_PENDING + [row], CLEAN_MET, configs=CASES / "faults.toml")
    assert result.returncode == 1
    name = row.split(":")[1]
    assert findings(result) == [f"{tmp_path / 'pending'}:{len(CLEAN_PENDING) + 1}: {row} names the [[fault]] "
                                f"{name} of {CASES / 'faults.toml'}"]


def test_a_fault_row_without_its_fault_passes(tmp_path):
    result = check(tmp_path, CLEAN_PENDING + ["fault:cc_half"], CLEAN_MET, configs=CASES / "faults.toml")
    assert result.returncode == 0, result.stdout


@pytest.mark.parametrize("configs, reason", [(CASES / "garbled.toml", "cannot be read as TOML"),
                                             (CASES / "absent*.toml", "no configuration matches")])
def test_an_unread_configuration_fails(tmp_path, configs, reason):
    result = check(tmp_path, CLEAN_PENDING, CLEAN_MET, configs=configs)
    assert result.returncode == 1
    assert len(findings(result)) == 1 and reason in findings(result)[0]


# check: garbled lists

@pytest.mark.parametrize("content, reason", [
    (None, "no such file"),
    ("", "the first line is not the one scripts/met_rows.py writes"),
    ("primitives:drc\n", "the first line is not the one scripts/met_rows.py writes"),
    (f"{HEADER}x\nprimitives drc\n", "'primitives drc' is not a met key"),
    (f"{HEADER}x\nprimitives:spec:*\n", "'primitives:spec:*' is not a met key"),
    (f"{HEADER}x\nprimitives\n", "'primitives' is not a met key"),
    (f"{HEADER}x\nprimitives:spec:corners:tt\n", "is not a met key"),
    (f"{HEADER}x\n\nprimitives:drc\n", "'' is not a met key"),
    (b"\xff\xfe", "cannot be read"),
])
def test_a_garbled_met_list_fails(tmp_path, content, reason):
    path = tmp_path / "met"
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        path.write_text(content)
    result = run("check", "--pending", pending_file(tmp_path, CLEAN_PENDING), "--met", path,
                 "--configs", CASES / "clean.toml")
    assert result.returncode == 1
    assert len(findings(result)) == 1 and reason in findings(result)[0]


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
    result = run("check", "--pending", pending, "--met", met_file(tmp_path, CLEAN_MET),
                 "--configs", CASES / "clean.toml")
    assert result.returncode == 1
    assert len(findings(result)) == 1
    assert findings(result)[0].startswith(f"{pending}:{len(CLEAN_PENDING) + 1}: ")
    assert reason in findings(result)[0]


def test_a_missing_pending_list_fails(tmp_path):
    result = run("check", "--pending", tmp_path / "pending", "--met", met_file(tmp_path, CLEAN_MET),
                 "--configs", CASES / "clean.toml")
    assert result.returncode == 1
    assert findings(result) == [f"{tmp_path / 'pending'}: no such file"]


def test_blank_and_comment_lines_of_the_pending_list_pass(tmp_path):
    pending = pending_file(tmp_path, CLEAN_PENDING)
    pending.write_text("# open items\n\n" + pending.read_text())
    result = run("check", "--pending", pending, "--met", met_file(tmp_path, CLEAN_MET),
                 "--configs", CASES / "clean.toml")
    assert result.returncode == 0, result.stdout


# the repository's own lists, as committed

def test_the_repository_lists_pass():
    result = run("check", "--pending", "signoff/pending", "--met", "signoff/met", "--configs", "signoff/*.toml")
    assert result.returncode == 0, result.stdout


# make met and make met-check in a copy of the Makefile, with stand-ins for the slow steps

STAND_IN_PYTHON = """#!/bin/sh
case "$1" in
    -m|blocks/*) exit 0 ;;
esac
exec {python} "$@"
"""


def project_copy(folder, signoff_status=0):
    assert MAKE is not None, "make is not installed"
    for name in ("Makefile", "pyproject.toml", "scripts/met_rows.py"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    (folder / "signoff").mkdir()
    shutil.copy(CASES / "clean.toml", folder / "signoff" / "primitives.toml")

    # the gallery and pytest are skipped, and the signoff run only exits with the given status
    python = folder / "python"
    python.write_text(STAND_IN_PYTHON.format(python=sys.executable))
    python.chmod(0o755)
    run_signoff = folder / "scripts" / "run_signoff.sh"
    run_signoff.write_text(f"#!/bin/sh\nexit {signoff_status}\n")
    run_signoff.chmod(0o755)

    report = folder / "build" / "signoff" / "primitives" / "report.json"
    report.parent.mkdir(parents=True)
    shutil.copy(CASES / "open.json", report)
    return folder


def make(folder, *targets):
    # under make check the outer make's flags and variables are in the environment, and are kept out
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run([MAKE, "--no-print-directory", "-j4", f"PYTHON={folder / 'python'}", *targets],
                          cwd=folder, env=environment, capture_output=True, text=True)


def test_make_met_keeps_the_old_rows(tmp_path):
    folder = project_copy(tmp_path)
    met_file(folder / "signoff", ["primitives:lef"])
    result = make(folder, "met")
    assert result.returncode == 0, result.stderr
    lines = (folder / "signoff" / "met").read_text().splitlines()
    assert lines[0] == HEADER + "build/signoff/primitives/report.json and the rows already in signoff/met"
    assert lines[1:] == sorted(OPEN_ROWS + ["primitives:lef"])
    assert not (folder / "build" / "met.new").exists()


def test_make_met_leaves_the_list_alone_without_a_report(tmp_path):
    folder = project_copy(tmp_path)
    old = met_file(folder / "signoff", ["primitives:lef"]).read_text()
    (folder / "build" / "signoff" / "primitives" / "report.json").unlink()
    result = make(folder, "met")
    assert result.returncode != 0
    assert "no such report" in result.stderr
    assert (folder / "signoff" / "met").read_text() == old


@pytest.mark.parametrize("extra, signoff_status, count, ok", [
    ([], 0, 0, True),
    (["primitives:lvs:pair_nmos"], 0, 1, False),
    (["primitive:diff_pair"], 0, 1, False),
    ([], 1, 0, False),
    (["primitives:lvs:pair_nmos"], 1, 1, False),
])
def test_make_check_holds_the_pending_list_against_the_met_list(tmp_path, extra, signoff_status, count, ok):
    folder = project_copy(tmp_path, signoff_status)
    pending_file(folder / "signoff", CLEAN_PENDING + extra)
    met_file(folder / "signoff", CLEAN_MET)
    result = make(folder, "check")
    assert (result.returncode == 0) == ok, result.stdout + result.stderr
    assert "pending rows:" in result.stdout
    assert f"{count} findings against" in result.stdout
