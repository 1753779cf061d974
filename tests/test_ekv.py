import shutil
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from sg13analog.sizing import ekv, sweep

ROOT = sweep.ROOT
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
        entry = dict(by_corner[corner], lengths={})
        entry["errors"] = {quantity: ekv.Error(quantity, values[corner] if quantity == "gm" else 0.001, 0.4, 10.0)
                           for quantity in ekv.QUANTITIES}
        chosen.append(entry)
    lines, worst, worst_own, worst_scaled = ekv.report(chosen)
    assert worst[0] == "nmos ss_hot gm/W" and worst[1].value == 0.04
    assert worst_own is None and worst_scaled is None
    assert lines[-1].startswith("largest error in the design region") and "4.00% (nmos ss_hot gm/W)" in lines[-1]


def test_report_says_above_when_the_limit_is_passed(results):
    entry = dict(results[0], lengths={})
    entry["errors"] = {quantity: ekv.Error(quantity, 0.0501, 0.4, 10.0) for quantity in ekv.QUANTITIES}
    lines, worst, _, _ = ekv.report([entry])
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
        assert set(entry["lengths"]) == set(sweep.LENGTHS_UM) - {sweep.REF_LENGTH_UM}
        for length, other in entry["lengths"].items():
            assert not ekv.judge(other["own"]), (entry["kind"], entry["corner"], length)


def test_reference_fit_scaled_by_w_over_l_is_printed_with_its_large_error(results):
    lines, _, _, worst_scaled = ekv.report(results)
    assert worst_scaled[1].value > ekv.ERROR_LIMIT
    assert any(line.startswith("largest error of the reference fit scaled by W/L") for line in lines)


def test_early_voltage_is_longer_for_a_longer_device():
    for kind in sweep.TYPES:
        short = ekv.early_voltage(sweep.load(kind, "tt", 0.13), 10.0)
        long = ekv.early_voltage(sweep.load(kind, "tt", 1.0), 10.0)
        assert long > 1.5 * short
    with pytest.raises(ValueError, match="outside its sweep"):
        ekv.early_voltage(sweep.load("nmos", "ss_hot", 0.3), 60.0)


def test_early_voltage_matches_the_slope_of_the_vds_sweep():
    data = sweep.load("pmos", "tt", 1.0)
    vgs_columns = data.vgs_sweep(0.6)
    index = vgs_columns["vgs"].index(0.6)
    va = ekv.early_voltage(data, vgs_columns["gm"][index] / vgs_columns["id"][index])
    vds_columns = data.vds_sweep(0.6)
    low = vds_columns["vds"].index(0.5)
    high = vds_columns["vds"].index(0.7)
    slope = (vds_columns["id"][high] - vds_columns["id"][low]) / 0.2
    assert vgs_columns["id"][index] / slope == pytest.approx(va, rel=0.1)


def test_model_refuses_a_length_that_is_not_swept():
    with pytest.raises(ValueError, match="L = 0.2 um is not swept"):
        ekv.model("nmos", "tt", 0.2)
    assert ekv.model("pmos", "ss_hot", 1.0).length_um == 1.0


def test_command_prints_the_largest_error_last():
    done = subprocess.run([sys.executable, "-m", "sg13analog.sizing.ekv"], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    last = done.stdout.splitlines()[-1]
    assert last.startswith("largest error in the design region (gm/ID 5 to 20 1/V) at the reference length")
    assert "within the 5% limit" in last


def test_command_fails_on_a_truncated_sweep_and_names_it(tmp_path):
    for path in sweep.CASES.glob("*.csv"):
        shutil.copy(path, tmp_path / path.name)
    target = tmp_path / "pmos_ff_cold_l0.50.csv"
    target.write_text("".join(target.read_text().splitlines(keepends=True)[:300]))
    done = subprocess.run([sys.executable, "-m", "sg13analog.sizing.ekv", "--sweeps", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "pmos_ff_cold_l0.50.csv: truncated" in done.stderr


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
    source = sweep.csv_path(sweep.Device("nmos", "tt", sweep.REF_LENGTH_UM))
    lines = source.read_text().splitlines(keepends=True)
    for number, line in enumerate(lines):
        fields = line.split(",")
        if fields[0] == "vgs@vds=0.6" and fields[1] == "0.8":
            fields[4] = f"{float(fields[4]) * 1.3:.6g}"
            lines[number] = ",".join(fields)
    (tmp_path / source.name).write_text("".join(lines))
    with pytest.raises(ValueError, match="does not fall steadily"):
        ekv.early_voltage(sweep.load("nmos", "tt", sweep.REF_LENGTH_UM, tmp_path), 10.0)


def test_vgs_at_id_per_w_inverts_the_model():
    target = float(ekv.id_per_w(SYNTHETIC, 0.45))
    assert ekv.vgs_at_id_per_w(SYNTHETIC, target) == pytest.approx(0.45, abs=1e-9)
    with pytest.raises(ValueError, match="outside the model's range"):
        ekv.vgs_at_id_per_w(SYNTHETIC, 2 * float(ekv.id_per_w(SYNTHETIC, 1.32)))
