from pathlib import Path

import pytest

import bench_run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mirror.spice"
CASES = ROOT / "tests" / "cases" / "mirror"
JUDGED = ("simple_error_pct", "cascode_error_pct")
HELPERS = ("simple_out1_pct", "simple_out2_pct", "cascode_low_pct", "cascode_high_pct", "cascode_worst_v")


def run_bench(folder, cells):
    return bench_run.run_bench(BENCH, folder, cells)


def figures_of(tmp_path, case):
    return bench_run.figures_once(BENCH, tmp_path, CASES / case, JUDGED + HELPERS)


def test_exact_outputs_read_zero(tmp_path):
    figures = figures_of(tmp_path, "exact.spice")

    for name in JUDGED + HELPERS[:4]:
        assert figures[name] == pytest.approx(0, abs=1e-6), name


@pytest.mark.parametrize("case, expected, passes", [
    ("inside_limit.spice", 0.99, True),
    ("past_limit.spice", 1.01, False),
])
def test_limit_edges(tmp_path, case, expected, passes):
    figures = figures_of(tmp_path, case)

    for name in JUDGED:
        assert figures[name] == pytest.approx(expected, rel=1e-6), name
        assert (figures[name] <= 1) == passes, name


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


@pytest.mark.parametrize("case", ["missing_cell.spice", "wrong_ports.spice"])
def test_bad_cells_give_no_figure(tmp_path, case):
    assert (CASES / case).exists()

    done, figures = run_bench(tmp_path, CASES / case)

    bench_run.assert_no_figures(done, figures, JUDGED)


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

    bench_run.assert_no_figures(done, figures, JUDGED)
    assert done.returncode != 0
