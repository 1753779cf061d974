import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
from stand_ins import touch_ota_sources

ROOT = Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")

# a python3 that runs but has no venv module, as on Debian without python3-venv
NO_VENV = """#!/bin/sh
if [ "$1" = "-m" ] && [ "$2" = "venv" ]; then
    echo "The virtual environment was not created successfully because ensurepip is not available." >&2
    exit 1
fi
exit 0
"""


def copy(tmp_path):
    # no make means the Makefile cannot be tried, which fails the test
    assert MAKE is not None, "make is not installed"
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    os.symlink(MAKE, bin_dir / "make")
    for tool in ("sh", "rm", "mkdir", "cat", "touch"):
        os.symlink(shutil.which(tool), bin_dir / tool)
    return bin_dir


def make_venv(tmp_path, bin_dir):
    env = {"PATH": str(bin_dir), "HOME": str(tmp_path)}
    return subprocess.run([str(bin_dir / "make"), "venv"], cwd=tmp_path, env=env, capture_output=True, text=True)


def test_no_venv_module_names_python3_venv(tmp_path):
    bin_dir = copy(tmp_path)
    (bin_dir / "python3").write_text(NO_VENV)
    (bin_dir / "python3").chmod(0o755)
    result = make_venv(tmp_path, bin_dir)
    assert result.returncode != 0
    assert "install the Debian package python3-venv" in result.stderr
    assert "ensurepip is not available" in result.stderr
    assert not (tmp_path / "build" / "venv").exists()


def test_no_python3_names_python3(tmp_path):
    bin_dir = copy(tmp_path)
    result = make_venv(tmp_path, bin_dir)
    assert result.returncode != 0
    assert "install the Debian package python3 " in result.stderr
    assert "python3-venv" not in result.stderr


def test_another_python_leaves_the_venv_alone(tmp_path):
    bin_dir = copy(tmp_path)
    touch_ota_sources(tmp_path)
    env = {"PATH": str(bin_dir), "HOME": str(tmp_path)}
    result = subprocess.run([str(bin_dir / "make"), "-n", "test", "PYTHON=/some/python"], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0
    commands = [line for line in result.stdout.splitlines() if not line.startswith(" ")]
    assert all(line.startswith("/some/python ") for line in commands)
    assert commands[0] == "/some/python blocks/primitives/layout.py"
    assert commands[-1] == "/some/python -m pytest -q tests"
    assert sum("-m sg13analog.netlist " in line for line in commands) == 7


def rules_run(tmp_path, cells):
    """`make rules` on the GDS files given as {name: shapes}, with the gallery taken as built."""
    assert MAKE is not None, "make is not installed"
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    os.symlink(ROOT / "rules", tmp_path / "rules")
    folder = tmp_path / "build" / "gds"
    folder.mkdir(parents=True)
    for name, boxes in cells.items():
        layout = db.Layout()
        cell = layout.create_cell(name)
        for layer, box in boxes:
            cell.shapes(layout.layer(layer, 0)).insert(db.Box(*box))
        layout.write(str(folder / f"{name}.gds"))
    env = {**os.environ, "HOME": str(tmp_path)}
    return subprocess.run([MAKE, "-s", "-o", "gallery", "rules", f"PYTHON={sys.executable}"], cwd=tmp_path, env=env,
                          capture_output=True, text=True)


def test_rules_without_any_gds_fail(tmp_path):
    result = rules_run(tmp_path, {})
    assert result.returncode != 0
    assert "no GDS under build/gds" in result.stderr


def test_rules_check_every_file_after_a_violation(tmp_path):
    # a lone N+ Activ area breaks LU.b; the metal square is clean
    result = rules_run(tmp_path, {"a_lone": [(1, (0, 0, 1000, 1000))], "b_metal": [(8, (0, 0, 1000, 1000))]})
    assert result.returncode != 0
    summaries = [line for line in result.stdout.splitlines() if ".gds cell " in line]
    assert len(summaries) == 4
    assert any(line.startswith("latchup: build/gds/a_lone.gds") and "1 violation" in line for line in summaries)
    assert any(line.startswith("guard_ring: build/gds/b_metal.gds") for line in summaries)


def test_rules_pass_on_clean_files(tmp_path):
    result = rules_run(tmp_path, {"metal": [(8, (0, 0, 1000, 1000))]})
    assert result.returncode == 0, result.stdout + result.stderr
