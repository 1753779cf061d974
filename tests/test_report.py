import math
import os
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from sg13analog.sizing import ota, report, sweep

CASES = Path(__file__).parent / "cases" / "ota"
VALUES = Path(__file__).parent / "cases" / "report"
CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs", "ss_hot_rc", "ff_cold_rc")

LIMITS = {
    "dc_gain": ("ac.dc_gain_db", 50.0, None, "dB", False),
    "unity_gain_bandwidth": ("ac.ugbw_mhz", 200.0, None, "MHz", False),
    "phase_margin": ("ac.phase_margin_deg", 60.0, None, "degrees", False),
    "input_noise": ("noise.vn_10meg_nv", None, 15.0, "nV/rtHz", False),
    "supply_current": ("op.idd_ma", None, 1.5, "mA", False),
    "cmfb_phase_margin": ("cmfb.phase_margin_deg", 45.0, None, "degrees", False),
    "offset_sigma": ("offset.vos_mv", None, 2.0, "mV", False),
    "closed_loop_bandwidth": ("closedloop.bw_mhz", 20.0, None, "MHz", True),
}


def figure(corner, **values):
    inside = dict(dc_gain_db=54.0, ugbw_hz=315e6, phase_margin_deg=67.0, noise_nv=10.5, supply_ma=0.84,
                  cmfb_margin_deg=61.0, offset_mv=1.2, closed_loop_hz=42e6)
    inside.update(values)
    return SimpleNamespace(corner=SimpleNamespace(name=corner), **inside)


# worst corner

@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("row, attribute, low, high, expected", [
    ("dc_gain", "dc_gain_db", 51.1, 51.2, 51.1),
    ("supply_current", "supply_ma", 0.831, 0.848, 0.848),
])
def test_worst_picks_the_corner_nearest_the_limit(row, attribute, low, high, expected, order):
    pair = [figure("ss_hot", **{attribute: low}), figure("ff_cold", **{attribute: high})]
    if order:
        pair.reverse()
    chosen = report.worst(pair, row, LIMITS)
    assert getattr(chosen, attribute) == expected
    assert chosen.corner.name == ("ss_hot" if expected == low else "ff_cold")


def test_worst_without_corners_or_limit_fails():
    with pytest.raises(report.ReportError, match="no corners to judge dc_gain"):
        report.worst([], "dc_gain", LIMITS)
    with pytest.raises(report.ReportError, match="neither a min nor a max"):
        report.worst([figure("tt")], "dc_gain", {"dc_gain": ("ac.dc_gain_db", None, None, "dB", False)})


# misses

@pytest.mark.parametrize("row, attribute, number, flagged", [
    ("dc_gain", "dc_gain_db", 49.999, True),
    ("dc_gain", "dc_gain_db", 50.001, False),
    ("unity_gain_bandwidth", "ugbw_hz", 199.9e6, True),
    ("unity_gain_bandwidth", "ugbw_hz", 200.1e6, False),
    ("supply_current", "supply_ma", 1.501, True),
    ("supply_current", "supply_ma", 1.499, False),
])
def test_misses_at_the_limit(row, attribute, number, flagged):
    found = report.misses([figure("tt"), figure("ss_hot", **{attribute: number})], LIMITS)
    _, low, high, _, _ = LIMITS[row]
    assert [(name, corner, limit) for name, corner, _, limit in found] == \
        ([(row, "ss_hot", low if low is not None else high)] if flagged else [])


def test_misses_without_a_prediction_or_row_fail():
    with pytest.raises(report.ReportError, match="phase_margin at ss_hot has no finite prediction"):
        report.misses([figure("ss_hot", phase_margin_deg=math.nan)], LIMITS)
    partial = {row: entry for row, entry in LIMITS.items() if row != "input_noise"}
    with pytest.raises(report.ReportError, match="the limits hold no row input_noise"):
        report.misses([figure("tt")], partial)


# the command

def test_report_of_a_missing_design_point_fails(tmp_path, capsys):
    assert report.main(["--design", str(tmp_path / "design.toml")]) == 1
    assert "the design point is missing" in capsys.readouterr().err


def test_report_of_a_garbled_design_point_fails(capsys):
    assert report.main(["--design", str(CASES / "garbled.toml")]) == 1
    assert "the design point cannot be read" in capsys.readouterr().err


def test_report_of_the_committed_design_point(capsys):
    assert report.main([]) == 0
    printed = capsys.readouterr().out
    assert "all predictions meet their rows" in printed
    assert "BROKEN" in printed


# poles

def test_second_pole_of_a_listing():
    text = (CASES / "poles.txt").read_text()
    assert report.poles(text)[0] == pytest.approx(8e-3)
    assert report.second_pole_hz(text) == pytest.approx(1e9, rel=1e-5)


def test_pole_at_the_floor_is_left_out():
    text = (CASES / "poles_floor.txt").read_text()
    with pytest.raises(report.ReportError, match="fewer than two poles above 1000 rad/s"):
        report.second_pole_hz(text)
    assert report.second_pole_hz(text, floor_rad=999.0) == pytest.approx(3.14159e6 / (2 * math.pi))


@pytest.mark.parametrize("case, message", [
    ("poles_none.txt", "ngspice printed no poles"),
    ("poles_garbled.txt", "unreadable pole line: pole(2) = -3.14l59e+06"),
])
def test_listing_without_readable_poles_fails(case, message):
    with pytest.raises(report.ReportError, match=re.escape(message)):
        report.second_pole_hz((CASES / case).read_text())


# p2 against ngspice

def test_predicted_p2_against_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    tt = next(corner for corner in ota.limit_corners() if corner.name == "tt")
    predicted, simulated, vout = report.cross_check(ota.from_toml(ota.DESIGN), tt, runs=tmp_path)
    assert predicted == pytest.approx(simulated, rel=0.15)
    assert vout == pytest.approx(0.6, abs=0.005)


def test_cross_check_without_ngspice_fails(tmp_path, monkeypatch):
    tt = next(corner for corner in ota.limit_corners() if corner.name == "tt")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(sweep.SweepError, match="ngspice is not on PATH"):
        report.cross_check(ota.from_toml(ota.DESIGN), tt, runs=tmp_path / "run")


# simulated figures

def comparison(row, predicted, simulated, corner="tt"):
    return report.Comparison(row, corner, predicted, simulated, LIMITS[row][3])


@pytest.mark.parametrize("row, predicted, simulated, held", [
    ("dc_gain", 51.0, 52.0, True),
    ("dc_gain", 50.99, 52.0, False),
    ("dc_gain", 53.0, 52.0, True),
    ("dc_gain", 53.01, 52.0, False),
    ("unity_gain_bandwidth", 315.0, 300.0, True),
    ("unity_gain_bandwidth", 315.1, 300.0, False),
    ("unity_gain_bandwidth", 285.0, 300.0, True),
    ("unity_gain_bandwidth", 284.9, 300.0, False),
    ("phase_margin", 67.0, 70.0, True),
    ("phase_margin", 66.99, 70.0, False),
    ("phase_margin", 73.0, 70.0, True),
    ("phase_margin", 73.01, 70.0, False),
    ("input_noise", 8.4, 8.0, True),
    ("input_noise", 8.41, 8.0, False),
    ("input_noise", 7.6, 8.0, True),
    ("input_noise", 7.59, 8.0, False),
    ("supply_current", 0.927, 0.9, True),
    ("supply_current", 0.928, 0.9, False),
    ("supply_current", 0.873, 0.9, True),
    ("supply_current", 0.872, 0.9, False),
    ("cmfb_phase_margin", 62.0, 65.0, True),
    ("cmfb_phase_margin", 61.99, 65.0, False),
    ("cmfb_phase_margin", 68.0, 65.0, True),
    ("cmfb_phase_margin", 68.01, 65.0, False),
    ("offset_sigma", 1.25, 1.0, True),
    ("offset_sigma", 1.251, 1.0, False),
    ("offset_sigma", 0.75, 1.0, True),
    ("offset_sigma", 0.749, 1.0, False),
    ("closed_loop_bandwidth", 42.0, 40.0, True),
    ("closed_loop_bandwidth", 42.01, 40.0, False),
    ("closed_loop_bandwidth", 38.0, 40.0, True),
    ("closed_loop_bandwidth", 37.99, 40.0, False),
])
def test_bound_of_each_row(row, predicted, simulated, held):
    judged = comparison(row, predicted, simulated)
    assert judged.held == held
    assert report.past([judged]) == ([] if held else [judged])


def test_bounds_are_judged_at_tt_and_ss_hot_only():
    everywhere = [comparison("dc_gain", 50.0, 52.0, corner) for corner in CORNERS]
    assert [judged.corner for judged in report.past(everywhere)] == ["tt", "ss_hot"]


@pytest.mark.parametrize("order", [0, 1])
def test_largest_difference_names_the_same_corner_in_either_order(order):
    pair = [comparison("phase_margin", 71.0, 70.0, "tt"), comparison("phase_margin", 67.5, 70.0, "ss_hot")]
    if order:
        pair.reverse()
    assert report.largest(pair, "phase_margin").corner == "ss_hot"


def test_largest_of_equal_differences_is_the_first():
    pair = [comparison("dc_gain", 53.0, 52.0, "tt"), comparison("dc_gain", 51.0, 52.0, "ss_hot")]
    assert report.largest(pair, "dc_gain").corner == "tt"


def test_comparison_of_the_run_values():
    figures = [figure(corner, supply_ma=0.885) for corner in CORNERS]
    compared = report.compare(figures, report.read_values(VALUES / "values.csv"), LIMITS)
    assert [(judged.row, judged.corner) for judged in compared] == \
        [(row, corner) for row in report.BOUNDS for corner in CORNERS if row != "offset_sigma" or corner == "tt"]
    offset = next(judged for judged in compared if judged.row == "offset_sigma")
    assert offset.predicted == pytest.approx(1.2)
    assert offset.simulated == pytest.approx(0.9277595160320519)
    bandwidth = next(judged for judged in compared if judged.row == "unity_gain_bandwidth" and judged.corner == "tt")
    assert bandwidth.predicted == pytest.approx(315.0)
    assert bandwidth.difference == pytest.approx(100 * (315.0 - 333.5523) / 333.5523)

    printed = report.simulated_lines(compared, "values.csv, schematic, run at commit 4dd7051")
    assert "simulated figures: values.csv, schematic, run at commit 4dd7051" in printed
    assert "largest dc_gain difference: -2.810 dB at ff_cold_rc, bound of 1 dB past at tt and ss_hot" in printed
    assert "largest supply_current difference: -1.756% at ff_cold, bound of 3% held at tt and ss_hot" in printed
    assert "PAST BOUND dc_gain at ss_hot: 54.000 dB predicted, 52.149 dB simulated, difference +1.851 dB, " \
        "bound 1 dB" in printed
    assert "PAST BOUND input_noise at tt: 10.500 nV/rtHz predicted, 7.918 nV/rtHz simulated, difference +32.602%, " \
        "bound 5%" in printed
    assert not any(line.startswith(("PAST BOUND input_noise at ss_hot", "PAST BOUND supply_current"))
                   for line in printed)
    assert "largest offset_sigma difference: +29.344% at tt, bound of 25% past at tt" in printed
    assert printed[-1] == "11 of 15 predictions at tt and ss_hot are past their bounds"


def test_layout_rows_are_left_out():
    assert report.read_values(VALUES / "layout.csv") == report.read_values(VALUES / "values.csv")


@pytest.mark.parametrize("case, message", [
    ("garbled.csv", "line 3 of {path} has no finite number: 52.l4911"),
    ("nonfinite.csv", "line 9 of {path} has no finite number: inf"),
    ("duplicate.csv", "{path} holds supply_current at tt twice"),
    ("layout_only.csv", "{path} holds no schematic figures"),
    ("columns.csv", "line 52 of {path} has 4 columns, not 5"),
    ("statistic.csv", "line 37 of {path} names an unknown statistic: mean of 40 samples"),
    ("header.csv", "{path} has an unknown header: row,corner,value,unit,netlist"),
    ("netlist.csv", "line 33 of {path} names an unknown netlist: extracted"),
])
def test_unreadable_values_fail(case, message):
    path = VALUES / case
    with pytest.raises(report.ReportError, match=re.escape(message.format(path=path))):
        report.read_values(path)


def test_missing_or_unreadable_values_fail(tmp_path):
    with pytest.raises(report.ReportError, match="the simulated figures .* are missing"):
        report.read_values(tmp_path / "values.csv")
    with pytest.raises(report.ReportError, match="the simulated figures .* cannot be read"):
        report.read_values(tmp_path)


@pytest.mark.parametrize("case, message", [
    ("no_row.csv", "the simulated figures hold no input_noise at tt"),
    ("no_corner.csv", "the simulated figures hold no phase_margin at ss_hot_rc"),
    ("unit.csv", "the simulated unity_gain_bandwidth at tt is in Hz, not MHz"),
    ("no_offset.csv", "the simulated figures hold no offset_sigma at tt"),
])
def test_incomplete_values_fail(case, message):
    simulated = report.read_values(VALUES / case)
    with pytest.raises(report.ReportError, match=re.escape(message)):
        report.compare([figure(corner) for corner in CORNERS], simulated, LIMITS)


def test_comparison_without_a_judged_corner_or_with_a_zero_fails():
    simulated = report.read_values(VALUES / "values.csv")
    with pytest.raises(report.ReportError, match="no prediction at ss_hot"):
        report.compare([figure("tt")], simulated, LIMITS)
    simulated["supply_current", "fs"] = (0.0, "mA")
    with pytest.raises(report.ReportError, match="the simulated supply_current at fs is zero"):
        report.compare([figure(corner) for corner in CORNERS], simulated, LIMITS)


def stamped(tmp_path, seconds, changes=()):
    """A copy of the run values, modified the given number of seconds after the design point."""
    text = (VALUES / "values.csv").read_bytes()
    for old, new in changes:
        text = text.replace(old, new)
    values = tmp_path / "values.csv"
    values.write_bytes(text)
    stamp = ota.DESIGN.stat().st_mtime + seconds
    os.utime(values, (stamp, stamp))
    return values


def test_values_older_than_the_design_point_fail(tmp_path, capsys):
    design = tmp_path / "design.toml"
    shutil.copy2(ota.DESIGN, design)
    values = stamped(tmp_path, -60)
    assert report.main(["--design", str(design), "--values", str(values)]) == 1
    assert f"report: the simulated figures {values} are older than the design point {design}" \
        in capsys.readouterr().err


def test_report_of_garbled_values_fails(capsys):
    assert report.main(["--values", str(VALUES / "garbled.csv")]) == 1
    assert capsys.readouterr().err.startswith("report: line 3 of ")


def test_commit_with_and_without_local_changes(monkeypatch):
    answers = {"rev-parse": "4dd7051", "status": "M  blocks/ota/design.toml"}
    monkeypatch.setattr(report, "git", lambda root, *arguments: answers[arguments[0]])
    assert report.commit() == "4dd7051 plus local changes"
    answers["status"] = ""
    assert report.commit() == "4dd7051"


def test_report_without_git_fails(tmp_path, monkeypatch, capsys):
    values = stamped(tmp_path, 60)
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert report.main(["--values", str(values)]) == 1
    assert "report: git cannot be run in" in capsys.readouterr().err


def test_commit_outside_a_checkout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(report.ReportError, match="git rev-parse --short HEAD failed in"):
        report.commit(tmp_path)


def test_report_beside_the_run_values(tmp_path, capsys):
    values = stamped(tmp_path, 60, [(b"phase_margin,tt,70.9513,", b"phase_margin,tt,90.0,")])
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=sweep.ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()

    assert report.main(["--values", str(values)]) == 0
    printed = capsys.readouterr().out
    assert re.search(rf"^simulated figures: {re.escape(str(values))}, schematic, run at commit {head}"
                     r"( plus local changes)?$", printed, re.M)
    assert re.search(r"^PAST BOUND phase_margin at tt: [\d.]+ degrees predicted, 90.000 degrees simulated, "
                     r"difference -[\d.]+ degrees, bound 3 degrees$", printed, re.M)
    assert re.search(r"^[1-9]\d* of 15 predictions at tt and ss_hot are past their bounds$", printed, re.M)
