import re
import shutil

import numpy as np
import pytest

from sg13analog.sizing import drain_noise, sweep

REFERENCE = sweep.Device("pmos", "ss_hot", 0.5, sweep.REF_FINGER_UM)
FOUR_KT_HOT = 4 * 1.380649e-23 * (125 + 273.15)


def copy_reference(folder, source=REFERENCE):
    target = drain_noise.csv_path(REFERENCE, folder)
    shutil.copy(drain_noise.csv_path(source), target)
    return target


def load_reference(folder):
    return drain_noise.load(REFERENCE.kind, REFERENCE.corner, REFERENCE.length_um, folder)


def alter_values(text, source):
    return [float(value) for value in re.findall(rf"^alter {source} dc=(\S+)$", text, re.MULTILINE)]


HEADER = ["Circuit: drain noise", "Doing analysis at TEMP = 27.000000"]


def printed(index, number):
    scale = 100 * index + number
    return -1e-7 * scale, 2e-6 * scale, 3e-13 * scale, 2e-13 * scale, 4e-14 * scale


def synthetic_output(plan):
    lines = list(HEADER)
    for index, (_, _, _, points) in enumerate(plan):
        for number, _ in enumerate(points, 1):
            current, gm, total, thermal, gate = printed(index, number)
            lines += [f"op {current:g} {gm:g}", "No. of Data Rows : 1", f"noise {total:g} {thermal:g} {gate:g}"]
    return lines


def line_of(point, tag):
    return len(HEADER) + 3 * (point - 1) + (0 if tag == "op" else 2)


def reference_row(kind, length_um, vds, vgs=0.6):
    rows = drain_noise.load(kind, "ss_hot", length_um).sweeps[f"vgs@vds={vds:g}"]
    gm_id = [row[3] / row[2] for row in rows]
    index = [row[0] for row in rows].index(vgs)
    assert index > int(np.argmax(gm_id))
    return rows[index]


# committed files

def test_every_device_has_its_committed_noise_file():
    assert {device.finger_um for device in drain_noise.devices()} == {sweep.REF_FINGER_UM}
    for device in drain_noise.devices():
        data = drain_noise.load(device.kind, device.corner, device.length_um)
        assert data.path == drain_noise.csv_path(device)
        assert data.path.read_text().splitlines()[0] == drain_noise.FIRST_LINE
        assert float(data.meta["freq_hz"]) == 10e6
        assert data.meta["device"] == device.model
        assert data.temp == device.temp and data.width_um == device.width_um == sweep.REF_FINGER_UM
        assert set(data.sweeps) == {f"vgs@vds={vds:g}" for vds in drain_noise.VDS_OF_SWEEPS}


# deck

def test_pmos_deck_drives_gate_and_drain_below_the_source():
    text = drain_noise.deck(REFERENCE)
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".temp 125" in text
    for source in ("vd", "vg"):
        values = alter_values(text, source)
        assert values and all(value <= 0 for value in values) and min(values) < 0
    assert "alter vd dc=-0.2" in text and "alter vg dc=-1.32" in text


def test_nmos_deck_drives_gate_and_drain_upwards():
    text = drain_noise.deck(sweep.Device("nmos", "tt", 0.5, sweep.REF_FINGER_UM))
    for source in ("vd", "vg"):
        values = alter_values(text, source)
        assert values and all(value >= 0 for value in values) and max(values) > 0
    assert "alter vd dc=0.6" in text and "alter vg dc=1.32" in text


def test_deck_holds_one_noise_analysis_per_point():
    points = sum(len(points) for _, _, _, points in drain_noise.sweep_plan())
    for device in (REFERENCE, sweep.Device("nmos", "tt", 0.5, sweep.REF_FINGER_UM)):
        lines = drain_noise.deck(device).splitlines()
        assert sum(line.startswith("noise v(out) vg lin 1 1e+07 1e+07") for line in lines) == points
        assert lines.count("op") == points
    assert points == 3 * 67


# parsing ngspice's output

def test_synthetic_output_parses_to_the_rows_of_the_plan():
    plan = drain_noise.sweep_plan()
    rows = iter(drain_noise.parse("\n".join(synthetic_output(plan)), plan))
    for index, (name, _, vds, points) in enumerate(plan):
        for number, vgs in enumerate(points, 1):
            row = next(rows)
            current, gm, total, thermal, gate = printed(index, number)
            assert row[:3] == [name, vgs, vds]
            assert row[3:] == pytest.approx([-current, gm, total ** 2, thermal ** 2, gate ** 2], rel=1e-5)
    assert next(rows, None) is None


def test_missing_tagged_line_is_refused():
    lines = synthetic_output(drain_noise.sweep_plan())
    with pytest.raises(sweep.SweepError, match="printed 401 tagged lines, expected 402"):
        drain_noise.parse("\n".join(lines[:-1]))


@pytest.mark.parametrize("field, message", [("3.1e-1x3", "not a number"), ("nan", "not finite")])
def test_garbled_number_is_refused(field, message):
    lines = synthetic_output(drain_noise.sweep_plan())
    lines[line_of(7, "noise")] = f"noise {field} 2e-13 4e-14"
    with pytest.raises(sweep.SweepError, match=f"point 7: a printed value is {message}"):
        drain_noise.parse("\n".join(lines))


def test_wrong_tag_order_is_refused():
    lines = synthetic_output(drain_noise.sweep_plan())
    op, noise = line_of(11, "op"), line_of(11, "noise")
    lines[op], lines[noise] = lines[noise], lines[op]
    with pytest.raises(sweep.SweepError, match="point 11: cannot read 'noise "):
        drain_noise.parse("\n".join(lines))


# reading the committed files

def test_missing_file_is_named(tmp_path):
    with pytest.raises(sweep.SweepError, match="pmos_ss_hot_l0.50_f10um.csv: the sweep file is missing"):
        load_reference(tmp_path)


def test_file_cut_before_its_end_line_is_named(tmp_path):
    path = copy_reference(tmp_path)
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:150]))
    with pytest.raises(sweep.SweepError, match="pmos_ss_hot_l0.50_f10um.csv: truncated, the end line is missing"):
        load_reference(tmp_path)


def test_garbled_number_is_named_with_its_line(tmp_path):
    path = copy_reference(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[40].split(",")
    fields[5] = "2.1e-2y6"
    lines[40] = ",".join(fields)
    path.write_text("".join(lines))
    with pytest.raises(sweep.SweepError, match="pmos_ss_hot_l0.50_f10um.csv:41: a field is not a number"):
        load_reference(tmp_path)


def test_file_at_another_frequency_is_refused(tmp_path):
    path = copy_reference(tmp_path)
    path.write_text(path.read_text().replace("freq_hz=1e+07", "freq_hz=1e+06"))
    with pytest.raises(sweep.SweepError, match=r"pmos_ss_hot_l0.50_f10um.csv: noise at 1e\+06 Hz, not at 1e\+07 Hz"):
        load_reference(tmp_path)


def test_file_of_another_device_is_refused(tmp_path):
    copy_reference(tmp_path, sweep.Device("nmos", "ss_hot", 0.5, sweep.REF_FINGER_UM))
    with pytest.raises(sweep.SweepError, match="pmos_ss_hot_l0.50_f10um.csv: holds nmos ss_hot L=0.5 um"):
        load_reference(tmp_path)


# excess-noise factor

@pytest.mark.parametrize("kind, length_um, current_per_um, vds", [
    ("pmos", 0.5, 1e-7, 0.2), ("pmos", 0.5, 8e-7, 0.33), ("pmos", 0.5, 1e-5, 0.6),
    ("nmos", 1.0, 1e-7, 0.25), ("nmos", 1.0, 2.5e-6, 0.4), ("nmos", 1.0, 3e-6, 0.6),
])
def test_total_factor_holds_thermal_and_gate_parts(kind, length_um, current_per_um, vds):
    factor = drain_noise.excess_noise(kind, "ss_hot", length_um, current_per_um, vds)
    assert factor["thermal"] > 0 and factor["gate"] > 0
    assert factor["total"] >= factor["thermal"] + factor["gate"]


@pytest.mark.parametrize("vds", drain_noise.VDS_OF_SWEEPS)
@pytest.mark.parametrize("kind, length_um", [("pmos", 0.5), ("nmos", 1.0)])
def test_factor_at_a_swept_vds_is_that_sweeps_own(kind, length_um, vds):
    _, _, current, gm, sid, thermal, gate = reference_row(kind, length_um, vds)
    factor = drain_noise.excess_noise(kind, "ss_hot", length_um, current / sweep.REF_FINGER_UM, vds)
    assert factor["total"] == pytest.approx(sid / (FOUR_KT_HOT * gm), rel=1e-9)
    assert factor["thermal"] == pytest.approx(thermal / (FOUR_KT_HOT * gm), rel=1e-9)
    assert factor["gate"] == pytest.approx(gate / (FOUR_KT_HOT * gm), rel=1e-9)


def test_factor_half_way_between_two_sweeps_is_their_mean():
    at = {vds: drain_noise.excess_noise("pmos", "ss_hot", 0.5, 8e-7, vds) for vds in (0.3, 0.45, 0.6)}
    for name in ("total", "thermal", "gate"):
        assert at[0.45][name] == pytest.approx((at[0.3][name] + at[0.6][name]) / 2, rel=1e-12)


@pytest.mark.parametrize("current_per_um, vds, message", [
    (8e-7, 0.19, r"\|VDS\| = 0.19 V is outside the noise sweeps' 0.2 to 0.6 V"),
    (8e-7, 0.61, r"\|VDS\| = 0.61 V is outside"),
    (1e-9, 0.3, "I_D/W = 1e-09 A/um is outside the noise sweep of pmos ss_hot L=0.5 um"),
    (1e-4, 0.3, "I_D/W = 0.0001 A/um is outside the noise sweep"),
    (0.0, 0.3, "a current of 0 A/um has no noise factor"),
])
def test_factor_outside_the_sweeps_is_refused(current_per_um, vds, message):
    with pytest.raises(ValueError, match=message):
        drain_noise.excess_noise("pmos", "ss_hot", 0.5, current_per_um, vds)


def test_factor_at_the_top_vds_needs_only_the_top_sweep():
    top = reference_row("pmos", 0.5, 0.6, vgs=1.2)
    lowest_reach = drain_noise.load("pmos", "ss_hot", 0.5).sweeps["vgs@vds=0.2"][-1][2]
    _, _, current, gm, sid, _, _ = top
    assert current > lowest_reach
    factor = drain_noise.excess_noise("pmos", "ss_hot", 0.5, current / sweep.REF_FINGER_UM, 0.6)
    assert factor["total"] == pytest.approx(sid / (FOUR_KT_HOT * gm), rel=1e-9)


# live run

def test_live_run_reproduces_the_committed_file(tmp_path):
    device = sweep.Device("nmos", "tt", 0.5, sweep.REF_FINGER_UM)
    rows = drain_noise.run_device(device, runs=tmp_path)
    written = tmp_path / "written.csv"
    drain_noise.write_csv(device, rows, written)
    assert written.read_text() == drain_noise.csv_path(device).read_text()
