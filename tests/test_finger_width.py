import pytest

from sg13analog.sizing import ekv, finger_width, sweep


def test_the_reference_finger_has_no_shift():
    moved = finger_width.shift("pmos", "tt", 0.5, sweep.REF_FINGER_UM, 12.0)
    assert moved.vgs == 0 and moved.current == 0


def test_shift_is_the_narrow_device_against_the_reference():
    wide = ekv.model("nmos", "ss_hot", 0.5, finger_um=sweep.REF_FINGER_UM)
    narrow = ekv.model("nmos", "ss_hot", 0.5, finger_um=2.0)
    vgs_wide, vgs_narrow = ekv.vgs_at_gm_id(wide, 8.0), ekv.vgs_at_gm_id(narrow, 8.0)
    moved = finger_width.shift("nmos", "ss_hot", 0.5, 2.0, 8.0)
    assert moved.vgs == pytest.approx(vgs_narrow - vgs_wide, abs=1e-9)
    assert moved.current == pytest.approx(float(ekv.id_per_w(narrow, vgs_narrow) / ekv.id_per_w(wide, vgs_wide)) - 1)
    assert moved.vgs > 0.02 and moved.current < 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_shift_is_the_largest_magnitude_in_either_order(order):
    records = [("tt in 1 um", finger_width.Shift(0.030, 0.02)), ("ss_hot in 1 um", finger_width.Shift(-0.035, -0.09))]
    chosen = [records[index] for index in order]
    assert finger_width.largest(chosen, "vgs")[0] == "ss_hot in 1 um"
    assert finger_width.largest(chosen, "current")[0] == "ss_hot in 1 um"


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_fit_errors_name_the_worse_corner_in_either_order(order):
    worst = finger_width.fit_errors("nmos", 2.0, corners=order, lengths=(0.13,))
    alone = {corner: ekv.region_errors(ekv.model("nmos", corner, 0.13, finger_um=2.0), ekv.curve_from_sweep(
        sweep.load("nmos", corner, 0.13, finger_um=2.0)))["gm_id"].value for corner in order}
    expected = max(alone, key=alone.get)
    assert alone["tt"] != alone["ss_cold"]
    assert worst["gm_id"][0] == f"{expected} L=0.13" and worst["gm_id"][1].value == alone[expected]


def test_largest_of_nothing_is_an_error():
    with pytest.raises(ValueError, match="no shifts"):
        finger_width.largest([], "vgs")


def test_markdown_table_has_one_line_per_row():
    lines = finger_width.markdown(["a", "b"], [["1", "2"], ["3", "4"]])
    assert lines == ["| a | b |", "|---|---|", "| 1 | 2 |", "| 3 | 4 |"]


def test_command_fails_on_a_missing_sweep_folder(tmp_path, capsys):
    assert finger_width.main(["--sweeps", str(tmp_path)]) == 1
    assert "the sweep file is missing" in capsys.readouterr().err
