import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import bench_run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pair_offset.spice"
CASES = ROOT / "tests" / "cases" / "pair_offset"
PELGROM = ROOT / "scripts" / "pelgrom.py"


def run_bench(folder, cells):
    return bench_run.run_bench(BENCH, folder, cells)


def offset_of(tmp_path, case):
    return bench_run.figures_once(BENCH, tmp_path, CASES / case, ["vos_mv"])["vos_mv"]


def test_equal_halves_read_zero(tmp_path):
    assert offset_of(tmp_path, "equal.spice") == pytest.approx(0, abs=1e-9)


# the row holds the sigma of 40 samples to 1.5 mV, which signoff computes and the bench does not,
# so these are single samples of known offset on either side of 1.5 mV
@pytest.mark.parametrize("case, expected", [
    ("ga_higher.spice", 1.49),
    ("gb_higher.spice", -1.51),
])
def test_offset_reads_with_its_sign(tmp_path, case, expected):
    assert offset_of(tmp_path, case) == pytest.approx(expected, rel=1e-6)


def test_hand_calculated_value(tmp_path):
    # 20 uA sets VSG to 0.4 V + 20/100 V on A and 0.4 V + 20/80 V on B, so GA is 50 mV above GB
    assert offset_of(tmp_path, "hand_value.spice") == pytest.approx(50, rel=1e-6)


@pytest.mark.parametrize("case", ["missing_cell.spice", "wrong_ports.spice", "floating_da.spice"])
def test_bad_cells_give_no_figure(tmp_path, case):
    assert (CASES / case).exists()

    done, figures = run_bench(tmp_path, CASES / case)

    bench_run.assert_no_figures(done, figures, ["vos_mv"])


@pytest.mark.parametrize("case, message", [
    ("open_da.spice", "pair_pmos DA carries no current"),
    ("open_db.spice", "pair_pmos DB carries no current"),
    ("shorted_da.spice", "pair_pmos GA sits at the supply"),
    ("shorted_db.spice", "pair_pmos GB sits at the supply"),
])
def test_broken_half_stops_the_run(tmp_path, case, message):
    done, figures = run_bench(tmp_path, CASES / case)

    bench_run.assert_stopped(done, figures, message)


def test_missing_cells_file_gives_no_figure(tmp_path):
    done, figures = run_bench(tmp_path, tmp_path / "absent.spice")

    bench_run.assert_no_figures(done, figures, ["vos_mv"])
    assert done.returncode != 0


def pelgrom(*arguments):
    return subprocess.run([sys.executable, PELGROM, "--parameters", CASES / "kit_parameters.lib",
                           "--models", CASES / "kit_models.lib", "--schematic", CASES / "equal_schematic.spice",
                           *map(str, arguments)], capture_output=True, text=True)


def printed(done, name):
    return float(re.search(rf"(?m)^{name} = (\S+)$", done.stdout)[1])


def test_pelgrom_hand_value():
    done = pelgrom()

    # 3 mV um over two halves of 4 um2 each
    assert done.returncode == 0, done.stderr
    assert printed(done, "sigma_dvth_mv") == pytest.approx(3 * math.sqrt(2 / 4), rel=1e-3)
    assert printed(done, "sigma_dbeta_pct") == pytest.approx(0.4 * math.sqrt(2 / 4), rel=1e-3)


@pytest.mark.parametrize("case", ["ga_larger_schematic.spice", "gb_larger_schematic.spice"])
def test_pelgrom_unequal_halves_in_both_orders(case):
    done = pelgrom("--schematic", CASES / case)

    # 4 um2 against 2 um2, the second drawn as m=2
    assert done.returncode == 0, done.stderr
    assert printed(done, "sigma_dvth_mv") == pytest.approx(3 * math.sqrt(1 / 4 + 1 / 2), rel=1e-3)


@pytest.mark.parametrize("factor, code", [(1.49, 0), (1.51, 1), (1 / 1.49, 0), (1 / 1.51, 1)])
def test_pelgrom_ratio_edges(factor, code):
    measured = 3 * math.sqrt(2 / 4) / factor

    done = pelgrom("--measured", measured)

    assert done.returncode == code, done.stdout + done.stderr
    assert ("within" if code == 0 else "outside") in done.stdout


@pytest.mark.parametrize("option, case", [
    ("--parameters", "garbled_parameters.lib"),
    ("--parameters", "twice_parameters.lib"),
    ("--parameters", "absent.lib"),
    ("--models", "other_form_models.lib"),
    ("--schematic", "one_half_schematic.spice"),
    ("--schematic", "missing_cell.spice"),
])
def test_pelgrom_refuses_bad_input(option, case):
    done = pelgrom(option, CASES / case)

    assert done.returncode == 2, done.stdout
    assert "sigma_dvth_mv" not in done.stdout
    assert done.stderr.startswith("pelgrom.py: ")


@pytest.mark.parametrize("measured", ["0", "-1"])
def test_pelgrom_refuses_measured_without_spread(measured):
    done = pelgrom("--measured", measured)

    assert done.returncode == 2, done.stdout


def test_pelgrom_needs_the_kit():
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}

    done = subprocess.run([sys.executable, PELGROM, "--schematic", CASES / "equal_schematic.spice"],
                          capture_output=True, text=True, env=environment)

    assert done.returncode == 2, done.stdout
    assert "PDK_ROOT" in done.stderr
