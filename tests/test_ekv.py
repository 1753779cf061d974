import shutil
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from sg13analog.sizing import ekv, sweep

ROOT = sweep.ROOT
REF = sweep.REF_FINGER_UM
SYNTHETIC = ekv.Params("nmos", "tt", 27.0, n=1.25, vth=0.30, theta=1.5, alpha=2.1, beta=3.5, i_spec=1.9e-6)


@pytest.fixture(scope="module")
def results():
    return ekv.study()


def synthetic_curve(bump=0.0, at=None):
    """A model-made curve; the drain current at one point that is not fitted is divided by 1 + bump."""
    vgs = np.round(np.arange(0.0, 1.32 + 1e-9, 0.01), 6)
    current, gm, _ = ekv._evaluate(SYNTHETIC, vgs)
    current = current.copy()
    if at is not None:
        current[at] /= 1.0 + bump
    return ekv.Curve(vgs, current, gm, SYNTHETIC.temp, SYNTHETIC.length_um, "synthetic")


def unfitted_index_in_region(curve):
    candidates = np.flatnonzero(curve.region() & ekv.unfitted_points(curve))
    return int(candidates[len(candidates) // 2])


@pytest.mark.parametrize("bump, failing", [(0.049, []), (0.051, ["id"])])
def test_fit_error_just_inside_and_just_past_the_limit(bump, failing):
    clean = synthetic_curve()
    index = unfitted_index_in_region(clean)
    curve = synthetic_curve(bump, index)
    fitted = ekv.fit(curve, "nmos", "tt")
    errors = ekv.region_errors(fitted, curve)
    assert errors["id"].value == pytest.approx(bump, abs=2e-4)
    assert errors["id"].vgs == pytest.approx(curve.vgs[index])
    assert ekv.judge(errors) == failing


def test_fit_recovers_the_parameters_of_a_model_made_curve():
    fitted = ekv.fit(synthetic_curve(), "nmos", "tt")
    for name in ("n", "vth", "alpha", "i_spec"):
        assert getattr(fitted, name) == pytest.approx(getattr(SYNTHETIC, name), rel=1e-3)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_larger_of_two_corners_is_reported_in_either_order(order):
    values = {"tt": 0.012, "ss_hot": 0.031}
    records = [(corner, ekv.Error("gm", values[corner], 0.4, 10.0)) for corner in order]
    assert ekv.largest(records)[0] == "ss_hot"


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_report_names_the_worse_corner_in_either_order(results, order):
    by_corner = {entry["corner"]: entry for entry in results if entry["kind"] == "nmos"}
    values = {"tt": 0.02, "ss_hot": 0.04}
    chosen = []
    for corner in order:
        entry = dict(by_corner[corner], lengths={}, fingers={})
        entry["errors"] = {quantity: ekv.Error(quantity, values[corner] if quantity == "gm" else 0.001, 0.4, 10.0)
                           for quantity in ekv.QUANTITIES}
        chosen.append(entry)
    lines, worst, worst_own, worst_scaled, worst_narrow = ekv.report(chosen)
    assert worst[0] == "nmos ss_hot gm/W" and worst[1].value == 0.04
    assert worst_own is None and worst_scaled is None and worst_narrow is None
    assert lines[-1].startswith("largest error in the design region") and "4.00% (nmos ss_hot gm/W)" in lines[-1]


def test_report_says_above_when_the_limit_is_passed(results):
    entry = dict(results[0], lengths={}, fingers={})
    entry["errors"] = {quantity: ekv.Error(quantity, 0.0501, 0.4, 10.0) for quantity in ekv.QUANTITIES}
    lines, worst, _, _, _ = ekv.report([entry])
    assert "ABOVE the 5% limit" in lines[-1]


def test_model_gm_id_tends_to_one_over_n_ut_in_weak_inversion(results):
    for entry in results:
        p = entry["params"]
        deep = p.vth - 10 * p.n * p.ut
        assert ekv.gm_id(p, deep) * p.n * p.ut == pytest.approx(1.0, rel=0.02)
        assert ekv.gm_id(p, p.vth + 0.3) * p.n * p.ut < 0.7


def test_model_gm_matches_its_own_current_slope():
    vgs = np.linspace(0.1, 1.2, 23)
    step = 1e-6
    slope = (ekv.id_per_w(SYNTHETIC, vgs + step) - ekv.id_per_w(SYNTHETIC, vgs - step)) / (2 * step)
    assert np.allclose(ekv.gm_per_w(SYNTHETIC, vgs), slope, rtol=1e-5)


def test_vgs_at_gm_id_inverts_the_model():
    vgs = ekv.vgs_at_gm_id(SYNTHETIC, 12.0)
    assert ekv.gm_id(SYNTHETIC, vgs) == pytest.approx(12.0, rel=1e-6)
    with pytest.raises(ValueError, match="outside"):
        ekv.vgs_at_gm_id(SYNTHETIC, 1.01 / (SYNTHETIC.n * SYNTHETIC.ut))
    with pytest.raises(ValueError, match="outside the model's"):
        ekv.vgs_at_gm_id(SYNTHETIC, 1.0)


def test_reference_fit_is_within_the_limit_at_every_corner(results):
    assert {(entry["kind"], entry["corner"]) for entry in results} == {
        (kind, corner) for kind in sweep.TYPES for corner in sweep.CORNERS}
    for entry in results:
        for key in ("errors", "unfitted"):
            for quantity, error in entry[key].items():
                assert error.value <= ekv.ERROR_LIMIT, (entry["kind"], entry["corner"], key, quantity)


def test_own_fit_of_every_other_length_is_within_the_limit(results):
    for entry in results:
        assert set(entry["lengths"]) == set(sweep.LENGTHS_UM[entry["kind"]]) - {sweep.REF_LENGTH_UM}
        for length, other in entry["lengths"].items():
            assert not ekv.judge(other["own"]), (entry["kind"], entry["corner"], length)


def test_reference_fit_scaled_by_w_over_l_is_printed_with_its_large_error(results):
    lines, _, _, worst_scaled, _ = ekv.report(results)
    assert worst_scaled[1].value > ekv.ERROR_LIMIT
    assert any(line.startswith("largest error of the reference fit scaled by W/L") for line in lines)


def test_early_voltage_is_longer_for_a_longer_device():
    for kind in sweep.TYPES:
        short = ekv.early_voltage(kind, "tt", 0.13, 10.0, 0.6, finger_um=REF)
        long = ekv.early_voltage(kind, "tt", 1.0, 10.0, 0.6, finger_um=REF)
        assert long > 1.5 * short
    lengths = sweep.LENGTHS_UM["nmos"]
    voltages = [ekv.early_voltage("nmos", "ss_hot", length, 10.0, 0.3, finger_um=1.0) for length in lengths]
    assert all(later > earlier for earlier, later in zip(voltages, voltages[1:])), voltages
    with pytest.raises(ValueError, match="outside its sweep"):
        ekv.early_voltage("nmos", "ss_hot", 0.3, 60.0, 0.6, finger_um=REF)


# the Early voltage of the VGS sweep at |VGS| = 0.6 V against the slope of the VDS sweep at the same VGS
# over a window around the drain voltage
@pytest.mark.parametrize("kind, length_um, finger_um, vds, window", [
    ("pmos", 1.0, REF, 0.6, (0.5, 0.7)), ("nmos", 0.5, 1.0, 0.3, (0.26, 0.34)), ("nmos", 3.0, 1.0, 0.6, (0.5, 0.7))])
def test_early_voltage_matches_the_slope_of_the_vds_sweep(kind, length_um, finger_um, vds, window):
    data = sweep.load(kind, "tt", length_um, finger_um=finger_um)
    vgs_columns = data.vgs_sweep(vds)
    index = vgs_columns["vgs"].index(0.6)
    target = vgs_columns["gm"][index] / vgs_columns["id"][index]
    va = ekv.early_voltage(kind, "tt", length_um, target, vds, finger_um=finger_um)
    vds_columns = data.vds_sweep(0.6)
    low, high = (vds_columns["vds"].index(edge) for edge in window)
    slope = (vds_columns["id"][high] - vds_columns["id"][low]) / (window[1] - window[0])
    assert vgs_columns["id"][index] / slope == pytest.approx(va, rel=0.1)


def test_early_voltage_is_interpolated_between_the_drain_voltages():
    def conductance(vds):
        return 1 / ekv.early_voltage("nmos", "tt", 0.5, 12.0, vds, finger_um=2.0)

    assert conductance(0.45) == pytest.approx((conductance(0.3) + conductance(0.6)) / 2, rel=1e-9)
    assert conductance(0.9) == pytest.approx((conductance(0.6) + conductance(1.2)) / 2, rel=1e-9)
    # at L = 0.5 um an nmos has some 30% less Early voltage at 0.3 V than at 0.6 V, a pmos less than half
    assert 1 / conductance(0.3) < 0.8 / conductance(0.6)
    pmos = {vds: ekv.early_voltage("pmos", "tt", 0.5, 12.0, vds, finger_um=2.0) for vds in (0.3, 0.6)}
    assert pmos[0.3] < 0.5 * pmos[0.6]


@pytest.mark.parametrize("vds", [0.29, 1.21, float("nan")])
def test_early_voltage_refuses_a_drain_voltage_outside_the_sweeps(vds):
    with pytest.raises(ValueError, match="outside the swept 0.3 to 1.2 V"):
        ekv.early_voltage("nmos", "tt", 0.5, 12.0, vds, finger_um=REF)


def test_early_voltage_needs_a_finger_width():
    with pytest.raises(TypeError):
        ekv.early_voltage("nmos", "tt", 0.5, 12.0, 0.6)
    with pytest.raises(ValueError, match="finger width of 3 um is not swept"):
        ekv.early_voltage("nmos", "tt", 0.5, 12.0, 0.6, finger_um=3.0)


def test_model_refuses_a_length_that_is_not_swept():
    with pytest.raises(ValueError, match="L = 0.2 um is not swept"):
        ekv.model("nmos", "tt", 0.2, finger_um=REF)
    assert ekv.model("pmos", "ss_hot", 1.0, finger_um=REF).length_um == 1.0
    # the long lengths are swept for the nmos loads alone
    assert ekv.model("nmos", "ss_hot", 3.0, finger_um=1.0).length_um == 3.0
    with pytest.raises(ValueError, match="L = 3 um is not swept for the pmos; its sweeps cover 0.13, 0.3, 0.5, 1 um"):
        ekv.model("pmos", "ss_hot", 3.0, finger_um=1.0)


def test_model_answers_at_every_swept_finger_width_and_refuses_others():
    for finger in sweep.FINGERS_UM:
        p = ekv.model("nmos", "sf", 0.5, finger_um=finger)
        assert (p.length_um, p.finger_um) == (0.5, finger)
    with pytest.raises(ValueError, match="finger width of 3 um is not swept; the sweeps cover 1, 2, 4, 10 um"):
        ekv.model("nmos", "tt", 0.5, finger_um=3.0)
    with pytest.raises(TypeError):
        ekv.model("nmos", "tt", 0.5)


def test_narrow_fingers_move_the_two_types_apart():
    # at gm/ID = 12 an nmos in 1 um fingers needs more VGS and carries less current per micron than in 10 um
    # fingers; a pmos keeps its VGS and carries more
    moved = {}
    for kind in sweep.TYPES:
        points = []
        for finger in (REF, 1.0):
            p = ekv.model(kind, "tt", 0.5, finger_um=finger)
            vgs = ekv.vgs_at_gm_id(p, 12.0)
            points.append((vgs, float(ekv.id_per_w(p, vgs))))
        moved[kind] = (points[1][0] - points[0][0], points[1][1] / points[0][1] - 1)
    assert moved["nmos"][0] > 0.02 and moved["nmos"][1] < -0.05
    assert abs(moved["pmos"][0]) < 0.005 and moved["pmos"][1] > 0.05


@pytest.mark.parametrize("kind, length_um, finger_um, known", [
    ("nmos", 0.5, 2.0, True), ("pmos", 1.0, 10.0, True), ("pmos", 0.13, 1.0, True), ("nmos", 3.0, 1.0, True),
    ("nmos", 4.0, 10.0, True), ("pmos", 3.0, 1.0, False), ("nmos", 2.5, 1.0, False),
    ("nmos", 0.5, 3.0, False), ("nmos", 0.5, 1.25, False), ("pmos", 0.2, 2.0, False), ("nokit", 0.5, 2.0, False)])
def test_covers_says_whether_a_device_is_swept(kind, length_um, finger_um, known):
    assert ekv.covers(kind, length_um, finger_um) is known


def test_fit_in_every_narrow_finger_width_is_within_the_limit(results):
    for entry in results:
        assert set(entry["fingers"]) == {(length, finger) for length in sweep.LENGTHS_UM[entry["kind"]]
                                         for finger in sweep.NARROW_FINGERS_UM}
        for (length, finger), fitted in entry["fingers"].items():
            for key in ("errors", "unfitted"):
                assert not ekv.judge(fitted[key]), (entry["kind"], entry["corner"], length, finger, key)


@pytest.mark.parametrize("order", [(1.0, 4.0), (4.0, 1.0)])
def test_report_names_the_worse_finger_width_in_either_order(results, order):
    values = {1.0: 0.021, 4.0: 0.047}
    entry = dict(results[0], lengths={}, fingers={})
    for finger in order:
        errors = {quantity: ekv.Error(quantity, values[finger] if quantity == "id" else 0.001, 0.4, 10.0)
                  for quantity in ekv.QUANTITIES}
        entry["fingers"][0.5, finger] = dict(results[0]["fingers"][0.5, finger], errors=errors)
    lines, _, _, _, worst_narrow = ekv.report([entry])
    assert worst_narrow[0].endswith("L=0.5 in 4 um fingers I_D/W") and worst_narrow[1].value == 0.047
    assert any(line.startswith("largest error of the fits in narrow fingers: 4.70%") and "within" in line
               for line in lines)


def test_report_says_above_when_a_narrow_fit_passes_the_limit(results):
    entry = dict(results[0], lengths={})
    entry["fingers"] = {(1.0, 2.0): dict(results[0]["fingers"][1.0, 2.0], errors={
        quantity: ekv.Error(quantity, 0.0501, 0.4, 10.0) for quantity in ekv.QUANTITIES})}
    lines, _, _, _, worst_narrow = ekv.report([entry])
    assert worst_narrow[1].value == 0.0501
    assert any(line.startswith("largest error of the fits in narrow fingers") and "ABOVE the 5% limit" in line
               for line in lines)


def test_command_prints_the_largest_error_last():
    done = subprocess.run([sys.executable, "-m", "sg13analog.sizing.ekv"], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("run time of the fits: ")
    assert "largest error of the fits in narrow fingers" in done.stdout
    last = done.stdout.splitlines()[-1]
    assert last.startswith("largest error in the design region (gm/ID 5 to 20 1/V) at the reference length")
    assert "within the 5% limit" in last


def test_command_fails_on_a_truncated_sweep_and_names_it(tmp_path):
    for path in sweep.CASES.glob("*.csv"):
        shutil.copy(path, tmp_path / path.name)
    target = tmp_path / "nmos_tt_l0.13_f2um.csv"
    target.write_text("".join(target.read_text().splitlines(keepends=True)[:300]))
    done = subprocess.run([sys.executable, "-m", "sg13analog.sizing.ekv", "--sweeps", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "nmos_tt_l0.13_f2um.csv: truncated" in done.stderr


def test_no_design_region_is_an_error():
    curve = synthetic_curve()
    flat = replace(curve, gm=curve.id * 2.0)
    with pytest.raises(ValueError, match="no sweep point lies in the design region"):
        ekv.region_errors(SYNTHETIC, flat)


def test_largest_of_nothing_is_an_error():
    with pytest.raises(ValueError, match="no errors"):
        ekv.largest([])


def test_figures_of_the_document_are_small():
    for name in ("ekv_nmos_tt.png", "ekv_pmos_tt.png", "cgg_tt.png"):
        path = ROOT / "doc" / "figures" / name
        assert path.is_file(), path
        assert path.stat().st_size < 100_000, path


def test_early_voltage_refuses_a_gm_id_that_does_not_fall_steadily(tmp_path):
    source = sweep.csv_path(sweep.Device("nmos", "tt", sweep.REF_LENGTH_UM, REF))
    lines = source.read_text().splitlines(keepends=True)
    for number, line in enumerate(lines):
        fields = line.split(",")
        if fields[0] == "vgs@vds=0.6" and fields[1] == "0.8":
            fields[4] = f"{float(fields[4]) * 1.3:.6g}"
            lines[number] = ",".join(fields)
    (tmp_path / source.name).write_text("".join(lines))
    with pytest.raises(ValueError, match="does not fall steadily"):
        ekv.early_voltage("nmos", "tt", sweep.REF_LENGTH_UM, 10.0, 0.6, finger_um=REF, folder=tmp_path)


def test_vgs_at_id_per_w_inverts_the_model():
    target = float(ekv.id_per_w(SYNTHETIC, 0.45))
    assert ekv.vgs_at_id_per_w(SYNTHETIC, target) == pytest.approx(0.45, abs=1e-9)
    with pytest.raises(ValueError, match="outside the model's range"):
        ekv.vgs_at_id_per_w(SYNTHETIC, 2 * float(ekv.id_per_w(SYNTHETIC, 1.32)))
