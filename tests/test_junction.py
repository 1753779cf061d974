import shutil

import pytest

from sg13analog.sizing import junction, sweep

RUNS = sweep.ROOT / "build" / "junction_check"


def copy_table(folder, kind="nmos", corner="tt"):
    target = junction.csv_path(kind, corner, folder)
    shutil.copy(junction.csv_path(kind, corner), target)
    return target


def op_cjd(name, kind, corner, finger_um, fingers, length_um, vdb):
    """cjd of a fresh op run of a diode-connected device in the kit's own geometry, drain at |VDB| = vdb."""
    model = sweep.TYPES[kind]
    process, temp = sweep.CORNERS[corner]
    sign = -1 if kind == "pmos" else 1
    text = "\n".join([
        f"drain junction of {model} at {corner}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp:g}",
        f"vd d 0 {sign * vdb:g}",
        f"xm d d 0 0 {model} w={finger_um * fingers:g}u l={length_um:g}u ng={fingers}",
        ".control",
        "set num_threads=1",
        "op",
        f"let cjd = @n.xm.n{model}[cjd]",
        "print cjd",
        ".endc",
        ".end",
        "",
    ])
    output = sweep.run_ngspice(RUNS / name, "op.sp", text)
    return sweep.printed_figures(output, ["cjd"], name)["cjd"]


# committed tables

def test_every_type_and_corner_has_its_table():
    points = junction.sweep_plan()[0][3]
    for kind in sweep.TYPES:
        for corner in sweep.CORNERS:
            table = junction.load(kind, corner)
            assert table.path.read_text().splitlines()[0] == junction.FIRST_LINE
            assert list(table.vdb) == pytest.approx(points)
            assert points[0] == 0 and points[-1] == pytest.approx(1.32)
            assert (table.finger_min_um, table.finger_max_um) == (1.0, 10.0)


def test_missing_table_is_refused_by_name(tmp_path):
    with pytest.raises(sweep.SweepError, match="nmos_tt.csv: the sweep file is missing"):
        junction.load("nmos", "tt", tmp_path)


def test_garbled_table_is_refused(tmp_path):
    path = copy_table(tmp_path)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-16", "e-1x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sweep.SweepError, match="nmos_tt.csv:6: a field is not a number"):
        junction.load("nmos", "tt", tmp_path)


def test_truncated_table_is_refused(tmp_path):
    path = copy_table(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(sweep.SweepError, match="nmos_tt.csv: truncated"):
        junction.load("nmos", "tt", tmp_path)


def test_table_of_another_corner_is_refused(tmp_path):
    shutil.copy(junction.csv_path("nmos", "ss_hot"), junction.csv_path("nmos", "tt", tmp_path))
    with pytest.raises(sweep.SweepError, match="holds nmos ss_hot, not nmos tt"):
        junction.load("nmos", "tt", tmp_path)


# refusals

@pytest.mark.parametrize("arguments, limit", [
    (("nmos", "tt", 1.0, 0, 0.4), "finger count of 0"),
    (("nmos", "tt", 1.0, 2.5, 0.4), "finger count of 2.5"),
    (("nmos", "tt", 1.0, 16, 1.4), "outside the table's 0 to 1.32 V"),
    (("pmos", "tt", 1.0, 16, -0.1), "outside the table's 0 to 1.32 V"),
    (("nmos", "tt", 1.0, 16, float("nan")), "outside the table's 0 to 1.32 V"),
    (("nmos", "tt", 0.5, 16, 0.4), "outside the table's 1 to 10 um"),
    (("pmos", "ss_hot", 20.0, 4, 0.4), "outside the table's 1 to 10 um"),
    (("nmos", "ff_hot", 1.0, 16, 0.4), "tables hold tt, ss_hot, ff_cold, ss_cold, sf, fs"),
    (("pfet", "tt", 1.0, 16, 0.4), "tables hold nmos, pmos"),
])
def test_refusals(arguments, limit):
    with pytest.raises(ValueError, match=limit):
        junction.drain_junction(*arguments)


# geometry and trends

def test_kit_geometry_of_odd_and_even_finger_counts():
    # as printed by ngspice for 16 fingers of 1 um
    assert junction.drain_geometry(1.0, 16) == pytest.approx((3.04, 22.08))
    assert junction.drain_geometry(2.0, 1) == pytest.approx((2.0 * 0.34, 2 * (2.0 + 0.34)))
    assert junction.drain_geometry(2.0, 3) == pytest.approx((2.0 * 0.72, 2 * (4.0 + 0.72)))


@pytest.mark.parametrize("kind", sweep.TYPES)
def test_capacitance_grows_with_width_and_falls_with_reverse_bias(kind):
    for corner in sweep.CORNERS:
        by_finger = [junction.drain_junction(kind, corner, finger, 8, 0.6) for finger in (1, 2, 4, 10)]
        assert by_finger == sorted(by_finger) and len(set(by_finger)) == 4
        by_count = [junction.drain_junction(kind, corner, 2.0, count, 0.6) for count in (1, 2, 3, 8, 24)]
        assert by_count == sorted(by_count) and len(set(by_count)) == 5
        by_bias = [junction.drain_junction(kind, corner, 2.0, 8, vdb) for vdb in (0, 0.2, 0.35, 0.6, 0.9, 1.32)]
        assert by_bias == sorted(by_bias, reverse=True) and len(set(by_bias)) == 6


# against ngspice

@pytest.mark.parametrize("kind, corner, finger_um, fingers, length_um, vdb", [
    ("nmos", "tt", 1.0, 16, 1.0, 0.4),
    ("pmos", "ss_hot", 2.0, 24, 0.5, 0.35),
])
def test_table_agrees_with_a_fresh_op_run(kind, corner, finger_um, fingers, length_um, vdb):
    name = f"{kind}_{corner}_{fingers}x{finger_um:g}um"
    simulated = op_cjd(name, kind, corner, finger_um, fingers, length_um, vdb)
    assert junction.drain_junction(kind, corner, finger_um, fingers, vdb) == pytest.approx(simulated, rel=0.02)
