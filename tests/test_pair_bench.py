import re
from pathlib import Path

import pytest

import bench_run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pair.spice"
CASES = ROOT / "tests" / "cases" / "pair"


def imbalance(first, second):
    return 200 * abs(first - second) / (first + second)


def run_bench(folder, cells):
    return bench_run.run_bench(BENCH, folder, cells)


def imbalances(tmp_path, case):
    done, figures = run_bench(tmp_path, CASES / case)
    assert done.returncode == 0, done.stderr
    assert len(figures.get("cap_imbalance_pct", [])) == 2, done.stdout
    return figures


def test_equal_halves_read_zero(tmp_path):
    figures = imbalances(tmp_path, "equal.spice")

    assert figures["cap_imbalance_pct"] == pytest.approx([0, 0], abs=1e-6)

    # gate, source and the other drain must all be AC ground
    assert figures["pmos_cda_ff"] == pytest.approx([45], rel=1e-6)
    assert figures["pmos_cdb_ff"] == pytest.approx([45], rel=1e-6)

    # the resistors carry only real current
    assert figures["nmos_cda_ff"] == pytest.approx([40], rel=1e-6)
    assert figures["nmos_cdb_ff"] == pytest.approx([40], rel=1e-6)


@pytest.mark.parametrize("case, larger, expected, passes", [
    ("past_limit.spice", 40.4222, 1.05, False),
    ("inside_limit.spice", 40.3818, 0.95, True),
])
def test_limit_edges(tmp_path, case, larger, expected, passes):
    figures = imbalances(tmp_path, case)

    assert imbalance(larger, 40) == pytest.approx(expected, rel=1e-3)
    for value in figures["cap_imbalance_pct"]:
        assert value == pytest.approx(imbalance(larger, 40), rel=1e-4)
        assert (value <= 1) == passes


def test_both_orders_read_equal_and_positive(tmp_path):
    figures = imbalances(tmp_path, "hand_value.spice")

    assert figures["pmos_cda_ff"][0] > figures["pmos_cdb_ff"][0]
    assert figures["nmos_cda_ff"][0] < figures["nmos_cdb_ff"][0]

    larger_da, larger_db = figures["cap_imbalance_pct"]
    assert larger_da > 0
    assert larger_db > 0
    assert larger_da == pytest.approx(larger_db, rel=1e-9)


def test_hand_calculated_value(tmp_path):
    figures = imbalances(tmp_path, "hand_value.spice")

    # 44 fF against 40 fF is 4 / 42 of the mean
    assert figures["pmos_cda_ff"] == pytest.approx([44], rel=1e-6)
    assert figures["pmos_cdb_ff"] == pytest.approx([40], rel=1e-6)
    for value in figures["cap_imbalance_pct"]:
        assert value == pytest.approx(9.52, rel=0.01)


@pytest.mark.parametrize("case", ["missing_cell.spice", "wrong_ports.spice", "open_drains.spice"])
def test_bad_cells_give_no_figure(tmp_path, case):
    assert (CASES / case).exists()

    done, figures = run_bench(tmp_path, CASES / case)

    assert "cap_imbalance_pct" not in figures, done.stdout
    assert done.returncode != 0 or re.search(r"(?im)^\s*error\b", done.stderr), done.stderr


def test_missing_cells_file_gives_no_figure(tmp_path):
    done, figures = run_bench(tmp_path, tmp_path / "absent.spice")

    assert "cap_imbalance_pct" not in figures, done.stdout
    assert done.returncode != 0
