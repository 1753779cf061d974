import math
import subprocess
import sys

import pytest

from sg13analog.sizing import closedloop, sweep
from sg13analog.sizing.closedloop import Ota, Stage

PAPER = Stage(closedloop.PAPER_GAIN, corner_hz=closedloop.PAPER_CORNER_HZ)
PAPER_OTA = Ota.from_figures(closedloop.PAPER_DC_GAIN_DB, closedloop.PAPER_UGBW_HZ)
OTA = Ota.from_figures(50, 200e6, phase_margin_deg=60)


def test_paper_least_ugbw_is_near_440_mhz():
    least = closedloop.least_ugbw(PAPER, 0.2, PAPER_OTA)
    assert least.first_order_hz == pytest.approx(440e6, rel=1e-6)
    assert least.numeric_hz == pytest.approx(440e6, rel=0.1)


def test_sensitivity_either_side_of_the_bound():
    least = closedloop.least_ugbw(PAPER, 0.2, PAPER_OTA).numeric_hz
    assert closedloop.sensitivity(PAPER, PAPER_OTA.at_ugbw(1.01 * least)) < 0.2
    assert closedloop.sensitivity(PAPER, PAPER_OTA.at_ugbw(0.99 * least)) > 0.2


def test_least_dc_gain_for_a_fifth():
    gain = closedloop.least_dc_gain(Stage(10), 0.2)
    assert gain == pytest.approx(44)
    assert closedloop.decibels(gain) == pytest.approx(32.87, abs=0.01)


def test_resistive_stage():
    assert closedloop.least_ugbw(Stage(10), 0.2, OTA) == (None, None)
    bare = closedloop.least_ugbw_for_bandwidth(Stage(10), 20e6, OTA)
    loaded = closedloop.least_ugbw_for_bandwidth(Stage(10, cin_f=100e-15), 20e6, OTA)
    # both sit below 20 MHz / beta0: |A| = 1 at f_u with p2 near it puts A0 p1 above f_u, and the pole
    # of Cin takes phase margin from the loop, which lifts the response near the band edge
    assert 150e6 < loaded < bare < 220e6
    assert closedloop.f3db(Stage(10), OTA.at_ugbw(bare)) == pytest.approx(20e6, rel=1e-6)


def test_refusals():
    for make, name in [
        (lambda: Stage(0), "closed-loop gain"),
        (lambda: Stage(-10), "closed-loop gain"),
        (lambda: Stage(10, r1_ohm=-1e3), "R1"),
        (lambda: Stage(10, corner_hz=0), "corner frequency"),
        (lambda: Stage(10, cin_f=-1e-15), "input capacitance"),
        (lambda: Ota.from_figures(-6, 200e6), "DC gain"),
        (lambda: Ota.from_figures(50, 0), "unity-gain frequency"),
        (lambda: closedloop.least_ugbw_for_bandwidth(Stage(10), -20e6, OTA), "target bandwidth"),
        (lambda: closedloop.least_ugbw(PAPER, 1.2, PAPER_OTA), "sensitivity bound"),
        (lambda: closedloop.least_dc_gain(PAPER, 0), "sensitivity bound"),
        (lambda: closedloop.least_dc_gain(PAPER, 1), "sensitivity bound"),
    ]:
        with pytest.raises(ValueError, match=name):
            make()


@pytest.mark.parametrize("name", ["resistive", "rc"])
def test_ngspice_agrees_with_the_formulas(name):
    stage, ota = closedloop.cross_check_cases()[name]
    figures = closedloop.cross_check(name, stage, ota)
    for spice, formula in figures.values():
        assert spice == pytest.approx(formula, rel=closedloop.CROSS_CHECK_LIMIT)


def test_command_prints_the_paper_comparison():
    done = subprocess.run([sys.executable, "-m", "sg13analog.sizing.closedloop"], cwd=sweep.ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "against its 440.0 MHz, ratio 0.9" in done.stdout


def test_loop_margin_of_a_single_pole_ota_by_hand():
    ota = Ota.from_figures(60, 200e6)
    crossover, margin = closedloop.loop_margin(Stage(10), ota)
    expected = ota.p1_hz * math.sqrt((ota.dc_gain / 11) ** 2 - 1)
    assert crossover == pytest.approx(expected, rel=1e-9)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / ota.p1_hz)), abs=1e-9)


def test_peaking_shows_only_with_a_low_margin():
    high = Ota.from_figures(50, 200e6, phase_margin_deg=60)
    assert closedloop.loop_margin(Stage(10, cin_f=179e-15), high)[1] > 70
    assert closedloop.peaking_db(Stage(10, cin_f=179e-15), high) == pytest.approx(0, abs=1e-9)
    # p2 at 25 MHz, near the gain-of-10 loop's crossover, leaves about 25 degrees
    low = Ota.from_figures(60, 200e6, p2_hz=25e6)
    assert closedloop.loop_margin(Stage(10), low)[1] < 30
    assert closedloop.peaking_db(Stage(10), low) > 6


def test_loop_past_minus_180_degrees_is_refused():
    unstable = Ota.from_figures(50, 200e6, p2_hz=20e6)
    stage = Stage(10, cin_f=1e-12)
    assert closedloop.loop_margin(stage, unstable)[1] < 0
    for measure in (closedloop.f3db, closedloop.peaking_db):
        with pytest.raises(ValueError, match="unstable"):
            measure(stage, unstable)


def test_loop_that_never_reaches_one_is_refused():
    with pytest.raises(ValueError, match="does not cross 1"):
        closedloop.loop_margin(Stage(10), Ota.from_figures(20, 1e6))
