from pathlib import Path

import pytest

import bench_run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "caparray.spice"
CASES = ROOT / "tests" / "cases" / "millerpair"
# the bench also measures caparray_124, which these cases hold at its drawn values
ARRAY = ROOT / "tests" / "cases" / "caparray" / "exact.spice"
PLATES = ("pair_top1_to_sub_ff", "pair_top2_to_sub_ff", "pair_bottom1_to_sub_ff", "pair_bottom2_to_sub_ff")
FIGURES = ("pair_c1_ff", "pair_c2_ff", "pair_ratio", "pair_ratio_error_pct") + PLATES + (
    "pair_top_to_sub_ff", "pair_bottom_to_sub_ff", "pair_coupling_ff")


PAIR_BENCH = bench_run.Bench(BENCH, FIGURES, ahead=[ARRAY])


def figures_of(tmp_path, case):
    return PAIR_BENCH.figures(tmp_path, CASES / case)


def test_drawn_values_read_no_error_and_no_parasitics(tmp_path):
    figures = figures_of(tmp_path, "exact.spice")

    assert figures["pair_c1_ff"] == pytest.approx(250, rel=1e-6)
    assert figures["pair_c2_ff"] == pytest.approx(250, rel=1e-6)
    assert figures["pair_ratio"] == pytest.approx(1, rel=1e-9)
    for name in ("pair_ratio_error_pct", "pair_top_to_sub_ff", "pair_bottom_to_sub_ff", "pair_coupling_ff") + PLATES:
        assert figures[name] == pytest.approx(0, abs=1e-6), name


# 251.25 and 248.75 fF against 250 fF are 0.5 % either way
@pytest.mark.parametrize("case, ratio", [("high_second.spice", 1.005), ("low_second.spice", 0.995)])
def test_ratio_error_reads_positive_either_way(tmp_path, case, ratio):
    figures = figures_of(tmp_path, case)

    assert figures["pair_ratio"] == pytest.approx(ratio, rel=1e-6)
    assert figures["pair_ratio_error_pct"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("case, tops, bottoms", [
    ("substrate_first_larger.spice", [8, 7], [6, 5]),
    ("substrate_second_larger.spice", [7, 8], [5, 6]),
])
def test_larger_plate_to_substrate_is_reported(tmp_path, case, tops, bottoms):
    figures = figures_of(tmp_path, case)

    assert [figures[name] for name in PLATES] == pytest.approx(tops + bottoms, rel=1e-6)
    assert figures["pair_top_to_sub_ff"] == pytest.approx(8, rel=1e-6)
    assert figures["pair_bottom_to_sub_ff"] == pytest.approx(6, rel=1e-6)
    assert figures["pair_coupling_ff"] == pytest.approx(0, abs=1e-6)
    assert figures["pair_c1_ff"] == pytest.approx(250, rel=1e-6)


def test_strays_between_the_capacitors_add_up_to_the_coupling(tmp_path):
    figures = figures_of(tmp_path, "strays_between_capacitors.spice")

    assert figures["pair_coupling_ff"] == pytest.approx(5 + 4 + 1 + 0.5, rel=1e-6)
    assert figures["pair_c1_ff"] == pytest.approx(250, rel=1e-6)
    assert figures["pair_c2_ff"] == pytest.approx(250, rel=1e-6)
    for name in PLATES:
        assert figures[name] == pytest.approx(0, abs=1e-6), name


def test_stray_within_one_capacitor_is_no_coupling(tmp_path):
    figures = figures_of(tmp_path, "stray_within_capacitor.spice")

    assert figures["pair_c1_ff"] == pytest.approx(252, rel=1e-6)
    assert figures["pair_ratio_error_pct"] == pytest.approx(100 * (1 - 250 / 252), rel=1e-6)
    assert figures["pair_coupling_ff"] == pytest.approx(0, abs=1e-6)


# the open guard sits at a tenth of 245.9 fF
def test_small_capacitor_above_the_open_guard_is_read(tmp_path):
    figures = figures_of(tmp_path, "small_first.spice")

    assert figures["pair_c1_ff"] == pytest.approx(25, rel=1e-6)
    assert figures["pair_ratio_error_pct"] == pytest.approx(900, rel=1e-6)


@pytest.mark.parametrize("case, capacitor", [("open_first.spice", 1), ("open_second.spice", 2)])
def test_open_capacitor_stops_the_run(tmp_path, case, capacitor):
    done, figures = PAIR_BENCH.run(tmp_path, CASES / case)

    bench_run.assert_stopped(done, figures, f"miller_pair capacitor {capacitor} is open")


@pytest.mark.parametrize("case", ["missing_cell.spice", "wrong_ports.spice"])
def test_bad_cells_give_no_figure(tmp_path, case):
    assert (CASES / case).exists()

    done, figures = PAIR_BENCH.run(tmp_path, CASES / case)

    bench_run.assert_no_figures(done, figures, FIGURES)


def test_missing_cells_file_gives_no_figure(tmp_path):
    PAIR_BENCH.assert_missing_cells_fail(tmp_path)
