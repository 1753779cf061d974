import numpy as np
import pytest

from sg13analog.sizing import caps, cgg_check, sweep

REF = sweep.REF_FINGER_UM


def test_cgg_is_the_sum_of_the_intrinsic_and_overlap_parts_at_a_sweep_point():
    data = sweep.load("nmos", "ss_hot", 0.5, finger_um=REF)
    columns = data.vgs_sweep(1.2)
    index = columns["vgs"].index(0.45)
    whole = (columns["cgg"][index] + columns["cgsol"][index] + columns["cgdol"][index]) / data.width_um
    assert caps.cgg_per_w("nmos", "ss_hot", 0.5, 0.45, 1.2, finger_um=REF) == pytest.approx(whole, rel=1e-9)
    miller = (columns["cgd"][index] + columns["cgdol"][index]) / data.width_um
    assert caps.cgd_per_w("nmos", "ss_hot", 0.5, 0.45, 1.2, finger_um=REF) == pytest.approx(miller, rel=1e-9)


def test_values_between_two_vds_sweeps_lie_between_them():
    low = caps.capacitances("pmos", "tt", 1.0, 0.5, 0.3, finger_um=REF)
    high = caps.capacitances("pmos", "tt", 1.0, 0.5, 0.6, finger_um=REF)
    middle = caps.capacitances("pmos", "tt", 1.0, 0.5, 0.45, finger_um=REF)
    for name in ("cgg", "cgd"):
        assert middle[name] == pytest.approx((low[name] + high[name]) / 2, rel=1e-9)


def test_gate_capacitance_grows_from_weak_to_strong_inversion_and_with_length():
    for kind in sweep.TYPES:
        values = caps.cgg_per_w(kind, "tt", 0.3, np.array([0.1, 0.4, 0.9]), finger_um=REF)
        assert values[0] < values[1] < values[2]
        assert caps.cgg_per_w(kind, "tt", 1.0, 0.9, finger_um=REF) > 2 * caps.cgg_per_w(kind, "tt", 0.13, 0.9, finger_um=REF)


def test_saturated_cgd_is_mostly_overlap():
    for kind in sweep.TYPES:
        values = caps.capacitances(kind, "tt", 0.3, 0.7, 1.2, finger_um=REF)
        assert abs(values["cgd_intrinsic"]) < 0.2 * values["cgd"]


def test_refusals():
    with pytest.raises(ValueError, match="L = 0.2 um is not swept"):
        caps.cgg_per_w("nmos", "tt", 0.2, 0.5, finger_um=REF)
    with pytest.raises(ValueError, match="VDS = 0.1 V is outside the swept 0.3 to 1.2 V"):
        caps.cgg_per_w("nmos", "tt", 0.3, 0.5, 0.1, finger_um=REF)
    with pytest.raises(ValueError, match="VGS outside the swept 0 to 1.32 V"):
        caps.cgg_per_w("nmos", "tt", 0.3, 1.4, finger_um=REF)
    with pytest.raises(ValueError, match="VGS outside"):
        caps.cgg_per_w("nmos", "tt", 0.3, float("nan"), finger_um=REF)
    with pytest.raises(ValueError, match="VDS = nan V is outside"):
        caps.cgg_per_w("nmos", "tt", 0.3, 0.5, float("nan"), finger_um=REF)


@pytest.mark.parametrize("device", cgg_check.DEVICES, ids=lambda device: device.name)
def test_ac_gate_current_agrees_with_the_tables(tmp_path, device):
    rows = cgg_check.compare(device, cgg_check.run_ac(device, runs=tmp_path))
    assert cgg_check.failures(rows) == []
    by_name = {row[0]: row for row in rows}
    assert abs(by_name["cgg"][3]) <= cgg_check.LIMIT
    assert abs(by_name["cgd"][3]) <= cgg_check.LIMIT
    # the operating-point cgg alone leaves out the overlap, which the AC run sees; at L = 3 um the overlap
    # is a small share of the gate
    assert by_name["cgg_intrinsic"][3] < (-0.02 if device.length_um > 1 else -0.2)


@pytest.mark.parametrize("name, factor, failing", [
    ("cgg", 1.049, 0), ("cgg", 0.951, 0), ("cgg", 1.051, 1), ("cgg", 0.949, 1), ("cgd", 1.051, 1), ("cgd", 0.949, 1)])
def test_long_nmos_run_moved_just_past_the_limit_fails(tmp_path, name, factor, failing):
    device = sweep.Device("nmos", cgg_check.CORNER, 3.0, 1.0)
    assert device in cgg_check.DEVICES
    figures = cgg_check.run_ac(device, runs=tmp_path)
    table = {row[0]: row[1] for row in cgg_check.compare(device, figures)}
    # the AC figure is set so that the table stands factor times it
    figures[f"{name}_ac"] = table[name] / factor
    assert len(cgg_check.failures(cgg_check.compare(device, figures))) == failing


@pytest.mark.parametrize("difference, failing", [(0.049, 0), (-0.049, 0), (0.051, 1), (-0.051, 1)])
def test_cross_check_limit_in_both_senses(difference, failing):
    rows = [("cgg", 1.0 + difference, 1.0, difference), ("cgd", 1.0, 1.0, 0.0), ("cgg_intrinsic", 0.6, 1.0, -0.4)]
    assert len(cgg_check.failures(rows)) == failing


def test_garbled_or_missing_ac_figure_fails():
    with pytest.raises(cgg_check.CheckError, match="ngspice printed no cgd_ac"):
        cgg_check.parse("cgg_ac = 3.0e-14\n", "run")
    with pytest.raises(cgg_check.CheckError, match="not a number"):
        cgg_check.parse("cgg_ac = 3.0e-1x4\ncgd_ac = 1e-15\n", "run")


def test_negative_ac_capacitance_fails():
    with pytest.raises(cgg_check.CheckError, match="not positive"):
        cgg_check.compare(cgg_check.DEVICES[0], {"cgg_ac": -3e-14, "cgd_ac": 6e-15})


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(cgg_check.CheckError, match="PDK_ROOT is not set"):
        cgg_check.run_ac(cgg_check.DEVICES[0], runs=tmp_path)


def test_finger_width_is_required_and_must_be_swept():
    with pytest.raises(TypeError):
        caps.cgg_per_w("nmos", "tt", 0.5, 0.5)
    with pytest.raises(TypeError):
        caps.capacitances("nmos", "tt", 0.5, 0.5, 0.6)
    with pytest.raises(ValueError, match="finger width of 3 um is not swept; the sweeps cover 1, 2, 4, 10 um"):
        caps.cgd_per_w("nmos", "tt", 0.5, 0.5, finger_um=3.0)


def test_narrow_fingers_read_their_own_sweep():
    data = sweep.load("pmos", "tt", 1.0, finger_um=1.0)
    columns = data.vgs_sweep(0.6)
    index = columns["vgs"].index(0.5)
    whole = (columns["cgg"][index] + columns["cgsol"][index] + columns["cgdol"][index]) / 4.0
    assert caps.cgg_per_w("pmos", "tt", 1.0, 0.5, finger_um=1.0) == pytest.approx(whole, rel=1e-9)
    reference = caps.cgg_per_w("pmos", "tt", 1.0, 0.5, finger_um=REF)
    assert abs(float(caps.cgg_per_w("pmos", "tt", 1.0, 0.5, finger_um=1.0)) / float(reference) - 1) > 0.01


def test_transcapacitance_is_a_share_of_the_intrinsic_gate_in_saturation():
    data = sweep.load("pmos", "tt", 0.3, finger_um=2.0)
    columns = data.vgs_sweep(0.6)
    index = columns["vgs"].index(0.45)
    values = caps.capacitances("pmos", "tt", 0.3, 0.45, 0.6, finger_um=2.0)
    assert values["cdg"] == pytest.approx(columns["cdg"][index] / data.width_um, rel=1e-9)
    for kind in sweep.TYPES:
        for length in (0.3, 1.0):
            values = caps.capacitances(kind, "tt", length, 0.6, 1.2, finger_um=REF)
            assert 0.15 * values["cgg_intrinsic"] < values["cdg"] < 0.5 * values["cgg_intrinsic"]
