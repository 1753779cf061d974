from pathlib import Path

import pytest

import bench_run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ladder.spice"
CASES = ROOT / "tests" / "cases" / "ladder"
# the bench also measures cm_sense, which these cases hold at its drawn values
SENSE = ROOT / "tests" / "cases" / "cmsense" / "exact.spice"
TAPS = tuple(f"tap{k}_pct" for k in range(1, 8))
JUDGED = ("tap_error_pct",)
HELPERS = TAPS + ("ladder_current_ua",)


LADDER_BENCH = bench_run.Bench(BENCH, JUDGED + HELPERS, after=[SENSE])


def figures_of(tmp_path, case):
    return LADDER_BENCH.figures(tmp_path, CASES / case)


def tap_errors(figures):
    return [figures[name] for name in TAPS]


def test_drawn_values_read_zero(tmp_path):
    figures = figures_of(tmp_path, "exact.spice")

    for name in TAPS + JUDGED:
        assert figures[name] == pytest.approx(0, abs=1e-6), name
    assert figures["ladder_current_ua"] == pytest.approx(10, rel=1e-6)


# one tap moved, the other six on their ideal voltages
@pytest.mark.parametrize("case, expected, passes", [
    ("inside_limit.spice", 0.49, True),
    ("past_limit.spice", 0.51, False),
])
def test_limit_edges(tmp_path, case, expected, passes):
    figures = figures_of(tmp_path, case)

    assert tap_errors(figures) == pytest.approx([0, 0, expected, 0, 0, 0, 0], abs=1e-6)
    assert figures["tap_error_pct"] == pytest.approx(expected, rel=1e-6)
    assert (figures["tap_error_pct"] <= 0.5) == passes


@pytest.mark.parametrize("case, tap2, tap5", [
    ("tap2_larger.spice", 0.3, 0.2),
    ("tap5_larger.spice", 0.2, 0.3),
])
def test_larger_tap_error_is_reported(tmp_path, case, tap2, tap5):
    figures = figures_of(tmp_path, case)

    assert tap_errors(figures) == pytest.approx([0, tap2, 0, 0, tap5, 0, 0], abs=1e-6)
    assert figures["tap_error_pct"] == pytest.approx(0.3, rel=1e-6)


def test_low_tap_reads_positive(tmp_path):
    figures = figures_of(tmp_path, "low_sign.spice")

    assert figures["tap6_pct"] == pytest.approx(0.5, rel=1e-6)
    assert figures["tap_error_pct"] == pytest.approx(0.5, rel=1e-6)


def test_hand_calculated_values(tmp_path):
    figures = figures_of(tmp_path, "one_unit_high.spice")

    # R1 is 15.15 kohm and the other seven are 15 kohm, so the ladder is 120.15 kohm and tap k sits at
    # (15 k + 0.15)/120.15 of T8. Against k/8 that is 0.15 (8 - k)/(120.15 k), or 0.12484 % x (8 - k)/k.
    # The current is 1.2 V / 120.15 kohm = 9.98752 uA.
    assert tap_errors(figures) == pytest.approx([0.87391, 0.37453, 0.20807, 0.12484, 0.07491, 0.04161, 0.01783],
                                                rel=1e-3)
    assert figures["tap_error_pct"] == pytest.approx(0.87391, rel=1e-4)
    assert figures["ladder_current_ua"] == pytest.approx(9.98752, rel=1e-5)


@pytest.mark.parametrize("case", ["missing_cell.spice", "wrong_ports.spice"])
def test_bad_cells_give_no_figure(tmp_path, case):
    assert (CASES / case).exists()

    done, figures = LADDER_BENCH.run(tmp_path, CASES / case)

    bench_run.assert_no_figures(done, figures, JUDGED + HELPERS)


@pytest.mark.parametrize("case, message", [
    ("open_unit.spice", "ladder_8 carries no current"),
    ("swapped_taps.spice", "ladder_8 has a tap outside its neighbours"),
    ("open_tap.spice", "ladder_8 has a tap outside its neighbours"),
])
def test_broken_ladder_stops_the_run(tmp_path, case, message):
    done, figures = LADDER_BENCH.run(tmp_path, CASES / case)

    bench_run.assert_stopped(done, figures, message)


def test_missing_cells_file_gives_no_figure(tmp_path):
    LADDER_BENCH.assert_missing_cells_fail(tmp_path)
