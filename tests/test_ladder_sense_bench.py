from pathlib import Path

import pytest

import bench_run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ladder.spice"
CASES = ROOT / "tests" / "cases" / "cmsense"
# the bench also measures ladder_8, which these cases hold at its drawn values
LADDER = ROOT / "tests" / "cases" / "ladder" / "exact.spice"
FIGURES = ("sense_ratio_error_pct", "sense_end_to_sub_ff", "sense_r1_kohm", "sense_r2_kohm", "sense_current_ua",
           "sense_t0_to_sub_ff", "sense_t2_to_sub_ff", "sense_t1_to_sub_ff")


SENSE_BENCH = bench_run.Bench(BENCH, FIGURES, ahead=[LADDER])


def figures_of(tmp_path, case):
    return SENSE_BENCH.figures(tmp_path, CASES / case)


def substrate_figures(figures):
    names = ("sense_t0_to_sub_ff", "sense_t2_to_sub_ff", "sense_t1_to_sub_ff", "sense_end_to_sub_ff")
    return [figures[name] for name in names]


def test_drawn_values_read_zero(tmp_path):
    figures = figures_of(tmp_path, "exact.spice")

    assert figures["sense_ratio_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["sense_r1_kohm"] == pytest.approx(250, rel=1e-6)
    assert figures["sense_r2_kohm"] == pytest.approx(250, rel=1e-6)
    assert figures["sense_current_ua"] == pytest.approx(2.4, rel=1e-6)
    assert substrate_figures(figures) == pytest.approx([4, 4, 8, 4], rel=1e-6)


# R1 against a 250 kohm R2, on either side of a 0.5 % limit
@pytest.mark.parametrize("case, r1, expected, passes", [
    ("inside_limit.spice", 251.225, 0.49, True),
    ("past_limit.spice", 251.275, 0.51, False),
    ("low_sign.spice", 248.75, 0.5, True),
])
def test_ratio_error_at_a_half_percent(tmp_path, case, r1, expected, passes):
    figures = figures_of(tmp_path, case)

    assert figures["sense_r1_kohm"] == pytest.approx(r1, rel=1e-6)
    assert figures["sense_r2_kohm"] == pytest.approx(250, rel=1e-6)
    assert figures["sense_ratio_error_pct"] == pytest.approx(expected, rel=1e-6)
    assert (figures["sense_ratio_error_pct"] <= 0.5) == passes


def test_hand_calculated_halves(tmp_path):
    figures = figures_of(tmp_path, "unequal_halves.spice")

    # 260 and 240 kohm: 260/240 - 1 = 8.3333 %, and 1.2 V / 500 kohm = 2.4 uA
    assert figures["sense_r1_kohm"] == pytest.approx(260, rel=1e-6)
    assert figures["sense_r2_kohm"] == pytest.approx(240, rel=1e-6)
    assert figures["sense_ratio_error_pct"] == pytest.approx(8.33333, rel=1e-5)
    assert figures["sense_current_ua"] == pytest.approx(2.4, rel=1e-6)


@pytest.mark.parametrize("case, t0, t2", [
    ("t0_larger.spice", 5, 3),
    ("t2_larger.spice", 3, 5),
])
def test_larger_end_is_reported(tmp_path, case, t0, t2):
    figures = figures_of(tmp_path, case)

    assert substrate_figures(figures) == pytest.approx([t0, t2, 8, 5], rel=1e-6)


def test_stray_to_other_ports_leaves_the_substrate_figures(tmp_path):
    figures = figures_of(tmp_path, "stray_to_ports.spice")

    assert substrate_figures(figures) == pytest.approx([4, 4, 8, 4], rel=1e-6)


def test_stray_to_substrate_adds_its_value(tmp_path):
    figures = figures_of(tmp_path, "stray_to_substrate.spice")

    assert substrate_figures(figures) == pytest.approx([5.5, 4, 8, 5.5], rel=1e-6)


# a tenth of the 2.4 uA of two 250 kohm halves is the floor of the current
def test_current_just_above_the_floor_is_read(tmp_path):
    figures = figures_of(tmp_path, "current_inside_floor.spice")

    assert figures["sense_current_ua"] == pytest.approx(1.2 / 4.9, rel=1e-6)
    assert figures["sense_ratio_error_pct"] == pytest.approx(0, abs=1e-6)


def test_capacitance_just_above_the_floor_is_read(tmp_path):
    figures = figures_of(tmp_path, "capacitance_inside_floor.spice")

    assert substrate_figures(figures) == pytest.approx([0.4, 0.4, 0.4, 0.4], rel=1e-6)


# T1 one ohm from either end still lies between them
@pytest.mark.parametrize("case, r1, r2", [
    ("lower_unit_nearly_shorted.spice", 0.001, 250),
    ("upper_unit_nearly_shorted.spice", 250, 0.001),
])
def test_nearly_shorted_unit_is_read(tmp_path, case, r1, r2):
    figures = figures_of(tmp_path, case)

    assert figures["sense_r1_kohm"] == pytest.approx(r1, rel=1e-3)
    assert figures["sense_r2_kohm"] == pytest.approx(r2, rel=1e-3)
    assert figures["sense_ratio_error_pct"] == pytest.approx(100 * abs(r1 / r2 - 1), rel=1e-3)


@pytest.mark.parametrize("case", ["missing_cell.spice", "wrong_ports.spice"])
def test_bad_cells_give_no_figure(tmp_path, case):
    assert (CASES / case).exists()

    done, figures = SENSE_BENCH.run(tmp_path, CASES / case)

    bench_run.assert_no_figures(done, figures, FIGURES)


@pytest.mark.parametrize("case, message", [
    ("open_unit.spice", "cm_sense carries no current"),
    ("current_past_floor.spice", "cm_sense carries no current"),
    ("swapped_ports.spice", "cm_sense T1 is outside T0 and T2"),
    ("open_tap.spice", "cm_sense T1 is outside T0 and T2"),
    ("floating_substrate.spice", "cm_sense T0 reads no capacitance to the substrate"),
    ("t0_past_floor.spice", "cm_sense T0 reads no capacitance to the substrate"),
    ("t2_past_floor.spice", "cm_sense T2 reads no capacitance to the substrate"),
    ("t1_past_floor.spice", "cm_sense T1 reads no capacitance to the substrate"),
])
def test_broken_cell_stops_the_run(tmp_path, case, message):
    done, figures = SENSE_BENCH.run(tmp_path, CASES / case)

    bench_run.assert_stopped(done, figures, message)


def test_missing_cells_file_gives_no_figure(tmp_path):
    SENSE_BENCH.assert_missing_cells_fail(tmp_path)
