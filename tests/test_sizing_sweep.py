import shutil

import pytest

from sg13analog.sizing import sweep

REFERENCE = sweep.Device("nmos", "tt", sweep.REF_LENGTH_UM, sweep.REF_FINGER_UM)


def load_reference(folder):
    return sweep.load("nmos", "tt", sweep.REF_LENGTH_UM, finger_um=sweep.REF_FINGER_UM, folder=folder)


def copy_reference(folder):
    target = sweep.csv_path(REFERENCE, folder)
    shutil.copy(sweep.csv_path(REFERENCE), target)
    return target


def test_every_device_has_its_committed_sweep():
    for device in sweep.devices():
        data = sweep.load(device.kind, device.corner, device.length_um, finger_um=device.finger_um)
        assert data.path.read_text().splitlines()[0] == sweep.FIRST_LINE
        assert data.meta["device"] == device.model
        assert data.temp == device.temp
        assert data.finger_um == device.finger_um and int(data.meta["ng"]) == device.fingers
        assert data.width_um == device.finger_um * device.fingers
        for vds in sweep.VDS_OF_VGS_SWEEPS:
            columns = data.vgs_sweep(vds)
            assert columns["vgs"][0] == 0 and columns["vgs"][-1] == pytest.approx(sweep.VGS_MAX)
            assert set(columns["vds"]) == {vds}
        for vgs in sweep.VGS_OF_VDS_SWEEPS:
            assert set(data.vds_sweep(vgs)["vgs"]) == {vgs}


def test_drain_current_rises_with_vgs_for_both_types():
    for kind in sweep.TYPES:
        columns = sweep.load(kind, "tt", sweep.REF_LENGTH_UM, finger_um=sweep.REF_FINGER_UM).vgs_sweep()
        current = columns["id"]
        assert current[-1] > 1e4 * current[10]
        assert all(later > earlier for earlier, later in zip(current[10:], current[11:]))


def test_pmos_deck_drives_gate_and_drain_below_the_source():
    text = sweep.deck(sweep.Device("pmos", "ss_hot", 0.5, 10.0))
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".temp 125" in text
    assert "alter vd dc=-0.6" in text and "dc vg 0 -1.32 -0.01" in text
    assert "alter vg dc=-0.4" in text and "dc vd 0 -1.32 -0.02" in text
    assert "sg13_lv_pmos w=10u l=0.5u ng=1" in text


def test_long_lengths_are_swept_for_the_nmos_alone():
    swept = {(device.kind, device.length_um) for device in sweep.devices()}
    assert {length for kind, length in swept if kind == "nmos"} == {0.13, 0.3, 0.5, 1.0, 2.0, 3.0, 4.0}
    assert {length for kind, length in swept if kind == "pmos"} == {0.13, 0.3, 0.5, 1.0}
    assert len(sweep.devices()) == 264
    assert sweep.Device("nmos", "ss_hot", 3.0, 1.0).name == "nmos_ss_hot_l3.00_f1um"
    with pytest.raises(ValueError, match="L = 2 um is not swept for the pmos"):
        sweep.load("pmos", "tt", 2.0, finger_um=1.0)
    with pytest.raises(ValueError, match="unknown type 'nokit'"):
        sweep.check_length("nokit", 0.3)


def test_narrow_fingers_are_swept_as_four_fingers():
    assert [device.finger_um for device in sweep.devices(("nmos",), ("tt",), (0.5,))] == [1.0, 2.0, 4.0, 10.0]
    text = sweep.deck(sweep.Device("nmos", "tt", 0.5, 1.0))
    assert "xm d g 0 0 sg13_lv_nmos w=4u l=0.5u ng=4" in text
    assert "sg13_lv_pmos w=16u l=1u ng=4" in sweep.deck(sweep.Device("pmos", "tt", 1.0, 4.0))
    assert sweep.Device("nmos", "tt", 0.5, 2.0).name == "nmos_tt_l0.50_f2um"


def test_file_of_another_finger_width_is_refused(tmp_path):
    source = sweep.csv_path(sweep.Device("nmos", "tt", sweep.REF_LENGTH_UM, 4.0))
    shutil.copy(source, sweep.csv_path(REFERENCE, tmp_path))
    with pytest.raises(sweep.SweepError, match="holds nmos tt L=0.3 um in 4 um fingers, not nmos tt L=0.3 um in 10 um"):
        load_reference(tmp_path)


def test_width_that_is_not_the_fingers_is_refused(tmp_path):
    path = copy_reference(tmp_path)
    path.write_text(path.read_text().replace(" ng=1 ", " ng=4 ", 1))
    with pytest.raises(sweep.SweepError, match="w_um=10 is not ng=4 fingers of 10 um"):
        load_reference(tmp_path)


def test_finger_width_that_is_not_swept_is_refused_with_the_swept_ones():
    with pytest.raises(ValueError, match="finger width of 3 um is not swept; the sweeps cover 1, 2, 4, 10 um"):
        sweep.load("nmos", "tt", sweep.REF_LENGTH_UM, finger_um=3.0)
    with pytest.raises(TypeError):
        sweep.load("nmos", "tt", sweep.REF_LENGTH_UM)


def test_nmos_deck_sweeps_upwards():
    text = sweep.deck(REFERENCE)
    assert "alter vd dc=0.3" in text and "dc vg 0 1.32 0.01" in text
    assert "@n.xm.nsg13_lv_nmos[cgdol]" in text and "set num_threads=1" in text


def test_missing_file_is_named(tmp_path):
    with pytest.raises(sweep.SweepError, match="nmos_tt_l0.30_f10um.csv: the sweep file is missing"):
        load_reference(tmp_path)


def test_truncated_file_is_named(tmp_path):
    path = copy_reference(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:250]))
    with pytest.raises(sweep.SweepError, match=r"nmos_tt_l0.30_f10um.csv: truncated, the end line is missing"):
        load_reference(tmp_path)


def test_file_cut_inside_a_line_is_refused(tmp_path):
    path = copy_reference(tmp_path)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(sweep.SweepError, match="nmos_tt_l0.30_f10um.csv"):
        load_reference(tmp_path)


def test_rows_missing_before_the_end_line_are_refused(tmp_path):
    path = copy_reference(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:100] + lines[-1:]))
    with pytest.raises(sweep.SweepError, match=r"nmos_tt_l0.30_f10um.csv: truncated, 97 rows where the end line says 600"):
        load_reference(tmp_path)


def test_garbled_number_is_named_with_its_line(tmp_path):
    path = copy_reference(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[50].split(",")
    fields[4] = "0.00x3"
    lines[50] = ",".join(fields)
    path.write_text("".join(lines))
    with pytest.raises(sweep.SweepError, match=r"nmos_tt_l0.30_f10um.csv:51: a field is not a number"):
        load_reference(tmp_path)


def edit_rows(path, change):
    lines = path.read_text().splitlines(keepends=True)
    change(lines)
    path.write_text("".join(lines))


def test_repeated_row_is_refused(tmp_path):
    path = copy_reference(tmp_path)
    edit_rows(path, lambda lines: lines.__setitem__(44, lines[43]))
    with pytest.raises(sweep.SweepError, match=r"nmos_tt_l0.30_f10um.csv:45: the row is not at point 42 of sweep vgs@vds=0.3"):
        load_reference(tmp_path)


def test_swapped_rows_are_refused(tmp_path):
    path = copy_reference(tmp_path)

    def swap(lines):
        lines[200], lines[201] = lines[201], lines[200]

    edit_rows(path, swap)
    with pytest.raises(sweep.SweepError, match=r"nmos_tt_l0.30_f10um.csv:201: the row is not at point"):
        load_reference(tmp_path)


def test_row_at_another_drain_voltage_is_refused(tmp_path):
    path = copy_reference(tmp_path)

    def move(lines):
        fields = lines[180].split(",")
        assert fields[0] == "vgs@vds=0.6"
        fields[2] = "1.2"
        lines[180] = ",".join(fields)

    edit_rows(path, move)
    with pytest.raises(sweep.SweepError, match=r"nmos_tt_l0.30_f10um.csv:181: the row is not at point"):
        load_reference(tmp_path)


def test_missing_column_is_refused(tmp_path):
    path = copy_reference(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    lines[60] = lines[60].rsplit(",", 1)[0] + "\n"
    path.write_text("".join(lines))
    with pytest.raises(sweep.SweepError, match=r"nmos_tt_l0.30_f10um.csv:61: 10 fields where 11 are expected"):
        load_reference(tmp_path)


def test_file_without_the_first_line_is_refused(tmp_path):
    path = copy_reference(tmp_path)
    path.write_text(path.read_text().split("\n", 1)[1])
    with pytest.raises(sweep.SweepError, match="first line is not the one make sweeps writes"):
        load_reference(tmp_path)


def test_file_of_another_device_is_refused(tmp_path):
    source = sweep.csv_path(sweep.Device("pmos", "tt", sweep.REF_LENGTH_UM, sweep.REF_FINGER_UM))
    shutil.copy(source, sweep.csv_path(REFERENCE, tmp_path))
    with pytest.raises(sweep.SweepError, match="holds pmos tt"):
        load_reference(tmp_path)


def test_wrong_kit_device_is_refused(tmp_path):
    path = copy_reference(tmp_path)
    path.write_text(path.read_text().replace("device=sg13_lv_nmos", "device=nokit_nmos"))
    with pytest.raises(sweep.SweepError, match="unknown device nokit_nmos"):
        load_reference(tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sweep.SweepError, match="ngspice is not on PATH"):
        sweep.run_device(REFERENCE, runs=tmp_path)


@pytest.mark.parametrize("value, expected", [
    (0.2, (0.2, 0.2, 0.0)), (0.45, (0.3, 0.6, 0.5)), (0.6, (0.6, 0.6, 0.0)), (0.3 + 1e-12, (0.3, 0.3, 0.0))])
def test_bracket_gives_the_swept_values_around_a_value(value, expected):
    assert sweep.bracket((0.2, 0.3, 0.6), value) == pytest.approx(expected)
