import math
import shutil
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from sg13analog.sizing import drain_noise, ekv, noise, sweep

ROOT = sweep.ROOT
BOLTZMANN = 1.380649e-23
PAIR = noise.Operating(vgs=0.43, vds=0.33, gm=0.5e-3, gm_id=12.5, density=8e-7,
                       gamma={"total": 1.45, "thermal": 1.07, "gate": 0.31})
LOAD = noise.Operating(vgs=0.32, vds=0.4, gm=0.4e-3, gm_id=10.0, density=2.5e-6,
                       gamma={"total": 0.82, "thermal": 0.70, "gate": 0.05})
TT = noise.Corner("tt", "tt", 27.0, 1.2)
SS_HOT = noise.Corner("ss_hot", "ss_hot", 125.0, 1.08)

CORNER_LINES = """
[[corner]]
name = "{name}"
process = "{process}"
vdd = 1.2
temp = {temp}
"""


@pytest.fixture(scope="module")
def sized():
    corners, limit_nv, sizing, design, gm_pair = noise.sized_first_stage()
    return {corner.name: corner for corner in corners}, limit_nv, sizing, design, gm_pair


def stage(corner, nv):
    return noise.StageNoise(corner, PAIR, LOAD, nv * 1e-9, 0.3)


def garbled_noise_folder(folder):
    shutil.copytree(drain_noise.CASES, folder)
    path = folder / "pmos_ss_hot_l0.50_f10um.csv"
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[120].split(",")
    fields[5] = "4.2e-2z5"
    lines[120] = ",".join(fields)
    path.write_text("".join(lines))
    return folder


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "sg13analog.sizing.noise", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


# limits

def test_limit_corners_map_the_crossed_corners_to_their_process_model():
    corners = noise.limit_corners()
    assert [corner.name for corner in corners] == ["tt", "ss_hot", "ff_cold", "sf", "fs", "ss_hot_rc", "ff_cold_rc"]
    models = {corner.name: corner.model for corner in corners}
    assert models["ss_hot_rc"] == "ss_hot" and models["ff_cold_rc"] == "ff_cold"
    assert all(models[name] == name for name in ("tt", "ss_hot", "ff_cold", "sf", "fs"))
    by_name = {corner.name: corner for corner in corners}
    assert by_name["ss_hot_rc"].temp == 125 and by_name["ff_cold_rc"].vdd == 1.32


@pytest.mark.parametrize("process, temp", [("nokit", 27), ("tt", 60)])
def test_corner_without_a_sweep_is_refused(tmp_path, process, temp):
    path = tmp_path / "ota.limits.toml"
    path.write_text(CORNER_LINES.format(name="tt", process="tt", temp=27)
                    + CORNER_LINES.format(name="odd", process=process, temp=temp))
    with pytest.raises(ValueError, match=f"corner odd \\({process} at {temp} C\\) has no swept model"):
        noise.limit_corners(path)


def test_missing_or_garbled_limits_are_refused(tmp_path):
    missing = tmp_path / "missing.toml"
    for read in (noise.limit_corners, noise.noise_limit_nv):
        with pytest.raises(ValueError, match="missing.toml: the OTA's limits are missing"):
            read(missing)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = tt\n")
    for read in (noise.limit_corners, noise.noise_limit_nv):
        with pytest.raises(ValueError, match="garbled.toml: cannot be read"):
            read(garbled)


def test_noise_limit_is_the_input_noise_row():
    assert noise.noise_limit_nv() == 15


def test_limits_without_the_input_noise_row_are_refused(tmp_path):
    path = tmp_path / "ota.limits.toml"
    path.write_text(noise.LIMITS.read_text().replace('name = "input_noise"', 'name = "output_noise"'))
    assert len(noise.limit_corners(path)) == 7
    with pytest.raises(ValueError, match="no row input_noise"):
        noise.noise_limit_nv(path)


# judging

@pytest.mark.parametrize("nv, passes", [(14.99, True), (15.01, False)])
def test_meets_just_inside_and_just_past_the_limit(nv, passes):
    assert noise.meets(stage(SS_HOT, nv), 15.0) is passes


def test_meets_on_a_real_result_with_its_density_changed(sized):
    corners, limit_nv, _, design, _ = sized
    real = noise.stage_noise(design, corners["ss_hot"])
    assert noise.meets(replace(real, density_v=14.99e-9), limit_nv)
    assert not noise.meets(replace(real, density_v=15.01e-9), limit_nv)


@pytest.mark.parametrize("order", [(TT, SS_HOT), (SS_HOT, TT)])
def test_higher_of_two_corners_is_reported_in_either_order(order):
    values = {"tt": 10.7, "ss_hot": 13.5}
    results = [stage(corner, values[corner.name]) for corner in order]
    assert noise.worst(results).corner.name == "ss_hot"


def test_worst_of_nothing_is_refused():
    with pytest.raises(ValueError, match="no corners to judge"):
        noise.worst([])


# formula

def test_density_by_hand():
    four_kt = 4 * BOLTZMANN * (125 + 273.15)
    pair_power = 2 * four_kt * 1.45 * 0.5e-3 / 0.5e-3 ** 2
    load_power = 2 * four_kt * 0.82 * 0.4e-3 / 0.5e-3 ** 2
    value, share = noise.density(PAIR, LOAD, 125.0)
    assert value == pytest.approx(math.sqrt(pair_power + load_power), rel=1e-12)
    assert value == pytest.approx(13.61e-9, rel=1e-3)
    assert share == pytest.approx(0.82 * 0.4 / (1.45 * 0.5 + 0.82 * 0.4), rel=1e-12)


def test_thermal_part_alone_by_hand():
    four_kt = 4 * BOLTZMANN * (27 + 273.15)
    expected = math.sqrt(2 * four_kt * (1.07 * 0.5e-3 + 0.70 * 0.4e-3)) / 0.5e-3 * 1e9
    assert noise.thermal_only_nv(stage(TT, 10.0)) == pytest.approx(expected, rel=1e-12)


def test_second_stage_estimate_against_the_miller_stage_solved_in_full():
    values = dict(gm5=2e-3, gm7=1e-3, gamma=1.5, cc=0.3e-12, c1=0.1e-12)
    gm_pair, load, r1, r2 = 0.5e-3, 0.5e-12, 100e3, 10e3
    s = 2j * math.pi * drain_noise.FREQUENCY_HZ

    # nodal equations of the first-stage output and the output, for a current into each
    admittance = [[1 / r1 + s * (values["c1"] + values["cc"]), -s * values["cc"]],
                  [values["gm5"] - s * values["cc"], 1 / r2 + s * (load + values["cc"])]]
    signal = np.linalg.solve(admittance, [gm_pair, 0])[1]
    drain = np.linalg.solve(admittance, [0, 1])[1]
    four_kt = 4 * BOLTZMANN * (27 + 273.15)
    full = math.sqrt(2 * four_kt * values["gamma"] * (values["gm5"] + values["gm7"])) * abs(drain / signal)
    assert noise.second_stage_density(gm_pair, 27.0, **values) == pytest.approx(full, rel=0.1)


def test_mobility_ratio_is_the_ratio_of_specific_currents_at_equal_inversion(monkeypatch):
    shape = dict(temp=27.0, n=1.25, vth=0.3, theta=1.4, alpha=2.0, beta=3.5)
    fitted = {"nmos": ekv.Params("nmos", "tt", i_spec=2.4e-6, **shape),
              "pmos": ekv.Params("pmos", "tt", i_spec=0.8e-6, **dict(shape, vth=0.4))}
    asked = []

    def model(kind, corner, length_um, *, finger_um):
        asked.append((kind, finger_um))
        return fitted[kind]

    monkeypatch.setattr(noise.ekv, "model", model)
    assert noise.mobility_ratio("tt", nmos_finger_um=1.0, pmos_finger_um=2.0) == pytest.approx(3.0, rel=1e-6)
    assert asked == [("nmos", 1.0), ("pmos", 2.0)]


def test_bisection_refuses_widths_that_meet_the_budget_at_half_the_current(monkeypatch):
    quiet = replace(stage(SS_HOT, 1.0), density_v=1e-9)
    monkeypatch.setattr(noise, "stage_noise", lambda design, corner, folder=None: quiet)
    with pytest.raises(ValueError, match="already with half the current"):
        noise.size(noise.BUDGET_NV, SS_HOT)


# sizing

def test_sized_stage_meets_the_budget_at_ss_hot(sized):
    corners, _, sizing, design, gm_pair = sized
    assert sizing == corners["ss_hot"]
    value = noise.stage_noise(design, sizing).nv
    assert 0.999 * noise.BUDGET_NV < value <= noise.BUDGET_NV
    assert gm_pair > 0


def test_sized_widths_are_whole_groups_of_fingers(sized):
    _, _, _, design, _ = sized
    assert design.pair_fingers > 0 and design.pair_fingers % noise.FINGER_GROUP == 0
    assert design.load_fingers > 0 and design.load_fingers % noise.FINGER_GROUP == 0
    assert design.pair_width_um == pytest.approx(design.pair_fingers * noise.PAIR_FINGER_UM)


@pytest.mark.parametrize("budget_nv, load_scale", [(0.0, noise.LOAD_SCALE), (noise.BUDGET_NV, -0.2)])
def test_size_refuses_a_budget_or_load_scale_that_is_not_positive(budget_nv, load_scale):
    with pytest.raises(ValueError, match="must be positive"):
        noise.size(budget_nv, SS_HOT, load_scale=load_scale)


def test_half_width_pair_is_noisier_at_every_corner(sized):
    corners, _, _, design, _ = sized
    half = design.half_width()
    assert half.pair_fingers == design.pair_fingers
    assert half.pair_finger_um == design.pair_finger_um / 2
    assert half.load_width_um == design.load_width_um and half.current == design.current
    for corner in corners.values():
        assert noise.stage_noise(half, corner).nv > noise.stage_noise(design, corner).nv, corner.name


# missing or garbled drain-noise files

def test_empty_noise_folder_fails(sized, tmp_path):
    _, _, sizing, design, _ = sized
    with pytest.raises(sweep.SweepError, match="pmos_ss_hot_l0.50_f10um.csv: the sweep file is missing"):
        noise.stage_noise(design, sizing, tmp_path)
    with pytest.raises(sweep.SweepError, match="pmos_ss_hot_l0.50_f10um.csv: the sweep file is missing"):
        noise.size(noise.BUDGET_NV, sizing, noise_folder=tmp_path)


def test_garbled_noise_file_fails(sized, tmp_path):
    _, _, sizing, design, _ = sized
    folder = garbled_noise_folder(tmp_path / "noise")
    with pytest.raises(sweep.SweepError, match="pmos_ss_hot_l0.50_f10um.csv:121: a field is not a number"):
        noise.stage_noise(design, sizing, folder)
    with pytest.raises(sweep.SweepError, match="pmos_ss_hot_l0.50_f10um.csv:121: a field is not a number"):
        noise.size(noise.BUDGET_NV, sizing, noise_folder=folder)


# ngspice bench

@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_formula_agrees_with_the_bench(sized, tmp_path, name):
    corners, _, _, design, _ = sized
    formula = noise.stage_noise(design, corners[name])
    simulated, share = noise.simulate(design, corners[name], tmp_path / name)
    assert formula.nv / simulated == pytest.approx(1.0, abs=0.03)
    assert share == pytest.approx(formula.load_share, abs=0.03)


def test_bench_without_figures_fails(sized, tmp_path, monkeypatch):
    corners, _, _, design, _ = sized
    monkeypatch.setattr(sweep, "run_ngspice", lambda *arguments, **options: "")
    with pytest.raises(sweep.SweepError, match="printed no readable noise figures"):
        noise.simulate(design, corners["tt"], tmp_path)


# command

def test_command_prints_the_verdicts():
    done = run_command()
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert any(line.startswith("half-width pair:") for line in lines)
    assert any(line.startswith("highest noise:") for line in lines)


def test_command_fails_on_missing_limits(tmp_path):
    done = run_command("--limits", str(tmp_path / "missing.toml"))
    assert done.returncode == 1
    assert "missing.toml: the OTA's limits are missing" in done.stderr
    assert done.stdout == ""


def test_model_knows_every_device_of_the_first_stage_and_the_half_width_pair(sized):
    _, _, _, design, _ = sized
    half = design.half_width()
    devices = [("pmos", design.pair_length_um, design.pair_finger_um), ("pmos", half.pair_length_um, half.pair_finger_um),
               ("nmos", design.load_length_um, design.load_finger_um)]
    assert [finger for _, _, finger in devices] == [2.0, 1.0, 1.0]
    assert all(ekv.covers(*device) for device in devices)
