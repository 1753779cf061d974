import re
from pathlib import Path

import pytest

import bench_run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mirror.spice"
CASES = ROOT / "tests" / "cases" / "mirror"
JUDGED = ("simple_error_pct", "cascode_error_pct")
HELPERS = ("simple_out1_pct", "simple_out2_pct", "cascode_low_pct", "cascode_high_pct", "cascode_worst_v")
WINDOWS = ("simple_slope_pct", "simple_error_06_pct", "cascode_knee_v")
NO_KNEE = "cascode_mirror_nmos OUT1 is more than 1 % off at vdd and has no knee"


def run_bench(folder, cells):
    return bench_run.run_bench(BENCH, folder, cells)


def figures_of(tmp_path, case):
    return bench_run.figures_once(BENCH, tmp_path, CASES / case, JUDGED + HELPERS + WINDOWS)


def assert_no_knee(done, figures):
    assert done.returncode != 0
    assert re.search(rf"(?m)^Error: {NO_KNEE}", done.stdout), done.stdout
    assert "cascode_knee_v" not in figures, done.stdout


def test_exact_outputs_read_zero(tmp_path):
    figures = figures_of(tmp_path, "exact.spice")

    for name in JUDGED + HELPERS[:4] + WINDOWS[:2]:
        assert figures[name] == pytest.approx(0, abs=1e-6), name
    assert figures["cascode_knee_v"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("case, expected, passes", [
    ("inside_limit.spice", 0.99, True),
    ("past_limit.spice", 1.01, False),
])
def test_limit_edges(tmp_path, case, expected, passes):
    done, figures = run_bench(tmp_path, CASES / case)

    for name in JUDGED:
        assert figures[name] == [pytest.approx(expected, rel=1e-6)], name
        assert (figures[name][0] <= 1) == passes, name

    # a cascode that is 1.01 % off at vdd has no knee, so its run fails after the figures above
    if passes:
        assert done.returncode == 0, done.stderr
        assert figures["cascode_knee_v"] == [pytest.approx(0.3, abs=1e-6)]
    else:
        assert_no_knee(done, figures)


@pytest.mark.parametrize("case, out1, out2", [
    ("simple_out1_larger.spice", 0.8, 0.3),
    ("simple_out2_larger.spice", 0.3, 0.8),
])
def test_larger_simple_output_is_reported(tmp_path, case, out1, out2):
    figures = figures_of(tmp_path, case)

    assert figures["simple_out1_pct"] == pytest.approx(out1, rel=1e-6)
    assert figures["simple_out2_pct"] == pytest.approx(out2, rel=1e-6)
    assert figures["simple_error_pct"] == pytest.approx(0.8, rel=1e-6)
    assert figures["cascode_error_pct"] == pytest.approx(0, abs=1e-6)


# the 5 Mohm in each stand-in adds 0.1 uA at 0.5 V and 0.24 uA at 1.2 V to the 40 uA share
@pytest.mark.parametrize("case, low, high, worst_v", [
    # 1.984 x 20 uA = 39.68 uA, so 39.78 uA (-0.55 %) at 0.5 V and 39.92 uA (-0.2 %) at 1.2 V
    ("cascode_low_end.spice", 0.55, 0.2, 0.5),
    # 2.002 x 20 uA = 40.04 uA, so 40.14 uA (+0.35 %) at 0.5 V and 40.28 uA (+0.7 %) at 1.2 V
    ("cascode_high_end.spice", 0.35, 0.7, 1.2),
])
def test_larger_cascode_end_is_reported(tmp_path, case, low, high, worst_v):
    figures = figures_of(tmp_path, case)

    assert figures["cascode_low_pct"] == pytest.approx(low, rel=1e-6)
    assert figures["cascode_high_pct"] == pytest.approx(high, rel=1e-6)
    assert figures["cascode_error_pct"] == pytest.approx(max(low, high), rel=1e-6)
    assert figures["cascode_worst_v"] == pytest.approx(worst_v, rel=1e-6)
    assert figures["simple_error_pct"] == pytest.approx(0, abs=1e-6)


def test_low_outputs_read_positive(tmp_path):
    figures = figures_of(tmp_path, "low_sign.spice")

    for name in JUDGED + HELPERS[:4]:
        assert figures[name] == pytest.approx(0.5, rel=1e-6), name


def test_low_window_reads_negative(tmp_path):
    figures = figures_of(tmp_path, "low_sign.spice")

    assert figures["simple_error_06_pct"] == pytest.approx(-0.5, rel=1e-6)
    assert figures["simple_slope_pct"] == pytest.approx(0, abs=1e-6)


# IN sits at 20 uA x 20 kohm = 0.4 V. The 1 uS across OUT2 adds 0.1 uA per 100 mV, which is 0.125 % of
# its 80 uA share, and 0.6 uA (0.75 %) at 0.6 V.
@pytest.mark.parametrize("case, slope, error_06", [
    ("slope_rising.spice", 0.125, 0.75),
    ("slope_falling.spice", -0.125, -0.75),
])
def test_simple_windows(tmp_path, case, slope, error_06):
    figures = figures_of(tmp_path, case)

    assert figures["simple_slope_pct"] == pytest.approx(slope, rel=1e-6)
    assert figures["simple_error_06_pct"] == pytest.approx(error_06, rel=1e-6)
    assert figures["simple_out2_pct"] == pytest.approx(0.5, rel=1e-6)
    assert figures["cascode_knee_v"] == pytest.approx(0.3, abs=1e-6)


# 40 uA/V below the ramp's corner takes 1 % of the 40 uA share per 10 mV
@pytest.mark.parametrize("case, knee", [
    # ramp from 0.605 V: -1.5 % at 0.59 V, -0.5 % at 0.60 V
    ("knee.spice", 0.6),
    # ramp from 0.5099 V: -1.99 % at 0.49 V, -0.99 % at 0.50 V
    ("knee_inside.spice", 0.5),
    # ramp from 0.5101 V: -1.01 % at 0.50 V, -0.01 % at 0.51 V
    ("knee_past.spice", 0.51),
    # ramp from 0.405 V, -10.5 % at 0.30 V to -1.5 % at 0.39 V, and a dip to -1.5 % at 0.80 V alone
    ("knee_low_larger.spice", 0.81),
    # ramp from 0.315 V, -1.5 % at 0.30 V alone, and a dip to -5 % at 0.80 V alone
    ("knee_dip_larger.spice", 0.81),
    # a dip to -5 % at 1.3 V, above the deck's vdd of 1.2 V
    ("knee_dip_above_vdd.spice", 0.3),
    # 0.33 uS x 1.2 V = 0.396 uA, +0.99 % at vdd and less below
    ("top_inside.spice", 0.3),
])
def test_cascode_knee(tmp_path, case, knee):
    figures = figures_of(tmp_path, case)

    assert figures["cascode_knee_v"] == pytest.approx(knee, abs=1e-6)


def test_cascode_off_at_vdd_has_no_knee(tmp_path):
    done, figures = run_bench(tmp_path, CASES / "top_past.spice")

    # 0.33667 uS x 1.2 V = 0.404 uA, +1.01 % at vdd
    assert figures["cascode_high_pct"] == [pytest.approx(1.01, rel=1e-4)]
    assert_no_knee(done, figures)


def test_supply_above_the_knee_sweep_stops_the_run(tmp_path):
    deck = tmp_path / "deck"
    deck.mkdir()
    (deck / "mirror.control").write_text((BENCH.parent / "mirror.control").read_text())
    (deck / BENCH.name).write_text(BENCH.read_text().replace(".param vdd=1.2", ".param vdd=1.4"))
    run = tmp_path / "run"
    run.mkdir()

    done, figures = bench_run.run_bench(deck / BENCH.name, run, CASES / "exact.spice")

    bench_run.assert_stopped(done, figures, "the knee sweep ends below vdd")


@pytest.mark.parametrize("case", ["missing_cell.spice", "wrong_ports.spice", "garbled.spice"])
def test_bad_cells_give_no_figure(tmp_path, case):
    assert (CASES / case).exists()

    done, figures = run_bench(tmp_path, CASES / case)

    bench_run.assert_no_figures(done, figures, JUDGED + WINDOWS)


@pytest.mark.parametrize("case, message", [
    ("open_simple_out1.spice", "mirror_nmos OUT1"),
    ("open_simple_out2.spice", "mirror_nmos OUT2"),
    ("open_cascode_out1.spice", "cascode_mirror_nmos OUT1"),
])
def test_open_output_stops_the_run(tmp_path, case, message):
    done, figures = run_bench(tmp_path, CASES / case)

    bench_run.assert_stopped(done, figures, f"{message} carries no current")


def test_missing_cells_file_gives_no_figure(tmp_path):
    done, figures = run_bench(tmp_path, tmp_path / "absent.spice")

    bench_run.assert_no_figures(done, figures, JUDGED + WINDOWS)
    assert done.returncode != 0
