import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from sg13analog.sizing import ota, report, sweep

CASES = Path(__file__).parent / "cases" / "ota"

LIMITS = {
    "dc_gain": ("ac.dc_gain_db", 50.0, None, "dB", False),
    "unity_gain_bandwidth": ("ac.ugbw_mhz", 200.0, None, "MHz", False),
    "phase_margin": ("ac.phase_margin_deg", 60.0, None, "degrees", False),
    "input_noise": ("noise.vn_10meg_nv", None, 15.0, "nV/rtHz", False),
    "supply_current": ("op.idd_ma", None, 1.5, "mA", False),
    "cmfb_phase_margin": ("cmfb.phase_margin_deg", 45.0, None, "degrees", False),
}


def figure(corner, **values):
    inside = dict(dc_gain_db=54.0, ugbw_hz=315e6, phase_margin_deg=67.0, noise_nv=10.5, supply_ma=0.84,
                  cmfb_margin_deg=61.0)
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
