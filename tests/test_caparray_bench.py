from pathlib import Path

import pytest

import bench_run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "caparray.spice"
CASES = ROOT / "tests" / "cases" / "caparray"
# the bench also measures the Miller pair, which these cases hold at its drawn values
PAIR = ROOT / "tests" / "cases" / "millerpair" / "exact.spice"
JUDGED = ("ratio_error_pct",)
SUBSTRATE = ("top1_to_sub_ff", "top2_to_sub_ff", "top3_to_sub_ff", "top_to_sub_ff", "bottom_to_sub_ff")
HELPERS = ("c1_ff", "c2_ff", "c3_ff", "ratio2", "ratio3", "ratio2_error_pct", "ratio3_error_pct") + SUBSTRATE


ARRAY_BENCH = bench_run.Bench(BENCH, JUDGED + HELPERS, after=[PAIR])


def figures_of(tmp_path, case):
    return ARRAY_BENCH.figures(tmp_path, CASES / case)


def test_drawn_values_read_zero(tmp_path):
    figures = figures_of(tmp_path, "exact.spice")

    assert figures["c1_ff"] == pytest.approx(50, rel=1e-6)
    assert figures["c2_ff"] == pytest.approx(100, rel=1e-6)
    assert figures["c3_ff"] == pytest.approx(200, rel=1e-6)
    assert figures["ratio2"] == pytest.approx(2, rel=1e-6)
    assert figures["ratio3"] == pytest.approx(4, rel=1e-6)
    for name in ("ratio2_error_pct", "ratio3_error_pct", "ratio_error_pct") + SUBSTRATE:
        assert figures[name] == pytest.approx(0, abs=1e-6), name


@pytest.mark.parametrize("case, expected, passes", [
    ("inside_limit.spice", 0.49, True),
    ("past_limit.spice", 0.51, False),
])
def test_limit_edges(tmp_path, case, expected, passes):
    figures = figures_of(tmp_path, case)

    for name in ("ratio2_error_pct", "ratio3_error_pct", "ratio_error_pct"):
        assert figures[name] == pytest.approx(expected, rel=1e-6), name
    assert (figures["ratio_error_pct"] <= 0.5) == passes


@pytest.mark.parametrize("case, ratio2_error, ratio3_error", [
    ("ratio2_larger.spice", 0.3, 0.2),
    ("ratio3_larger.spice", 0.2, 0.3),
])
def test_larger_ratio_error_is_reported(tmp_path, case, ratio2_error, ratio3_error):
    figures = figures_of(tmp_path, case)

    assert figures["ratio2_error_pct"] == pytest.approx(ratio2_error, rel=1e-6)
    assert figures["ratio3_error_pct"] == pytest.approx(ratio3_error, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(0.3, rel=1e-6)


def test_low_ratios_read_positive(tmp_path):
    figures = figures_of(tmp_path, "low_sign.spice")

    assert figures["ratio2"] < 2
    assert figures["ratio3"] < 4
    for name in ("ratio2_error_pct", "ratio3_error_pct", "ratio_error_pct"):
        assert figures[name] == pytest.approx(0.5, rel=1e-6), name


# the other tops sit on their own 0 V sources and the substrate goes to ground, so neither reaches the BOT ammeter
@pytest.mark.parametrize("case", ["stray_between_tops.spice", "stray_to_substrate.spice"])
def test_strays_away_from_bot_leave_the_figure(tmp_path, case):
    figures = figures_of(tmp_path, case)

    assert figures["c1_ff"] == pytest.approx(50, rel=1e-6)
    assert figures["c2_ff"] == pytest.approx(100, rel=1e-6)
    assert figures["c3_ff"] == pytest.approx(200, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(0, abs=1e-6)


def test_substrate_figures_of_each_plate(tmp_path):
    figures = figures_of(tmp_path, "stray_to_substrate.spice")

    assert [figures[name] for name in SUBSTRATE] == pytest.approx([8, 12, 20, 20, 30], rel=1e-6)


# couplings to the other plates end in their ammeters, not in the substrate figures
@pytest.mark.parametrize("case", ["stray_between_tops.spice", "stray_to_bot.spice"])
def test_strays_between_plates_leave_the_substrate_figures(tmp_path, case):
    figures = figures_of(tmp_path, case)

    for name in SUBSTRATE:
        assert figures[name] == pytest.approx(0, abs=1e-6), name


@pytest.mark.parametrize("case, largest", [
    ("substrate_top1_largest.spice", [21, 20, 19]),
    ("substrate_top2_largest.spice", [20, 21, 19]),
    ("stray_to_substrate.spice", [8, 12, 20]),
])
def test_largest_top_plate_to_substrate_is_reported(tmp_path, case, largest):
    figures = figures_of(tmp_path, case)

    assert [figures[f"top{plate}_to_sub_ff"] for plate in (1, 2, 3)] == pytest.approx(largest, rel=1e-6)
    assert figures["top_to_sub_ff"] == pytest.approx(max(largest), rel=1e-6)


def test_stray_to_bot_moves_the_figure(tmp_path):
    figures = figures_of(tmp_path, "stray_to_bot.spice")

    # 0.5 fF on TOP1 makes C1 50.5 fF, so both ratios read 50/50.5 of drawn, 0.990 % low
    assert figures["c1_ff"] == pytest.approx(50.5, rel=1e-6)
    for name in ("ratio2_error_pct", "ratio3_error_pct", "ratio_error_pct"):
        assert figures[name] == pytest.approx(100 * (1 - 50 / 50.5), rel=1e-6), name


@pytest.mark.parametrize("case", ["missing_cell.spice", "wrong_ports.spice"])
def test_bad_cells_give_no_figure(tmp_path, case):
    assert (CASES / case).exists()

    done, figures = ARRAY_BENCH.run(tmp_path, CASES / case)

    bench_run.assert_no_figures(done, figures, JUDGED + HELPERS)


@pytest.mark.parametrize("case, plate", [
    ("open_top1.spice", "TOP1"),
    ("open_top2.spice", "TOP2"),
    ("open_top3.spice", "TOP3"),
])
def test_open_top_plate_stops_the_run(tmp_path, case, plate):
    done, figures = ARRAY_BENCH.run(tmp_path, CASES / case)

    bench_run.assert_stopped(done, figures, f"caparray_124 {plate} is open")


def test_missing_cells_file_gives_no_figure(tmp_path):
    ARRAY_BENCH.assert_missing_cells_fail(tmp_path)
