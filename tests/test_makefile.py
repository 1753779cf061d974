import os
import shutil
import subprocess
from pathlib import Path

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
    env = {"PATH": str(bin_dir), "HOME": str(tmp_path)}
    result = subprocess.run([str(bin_dir / "make"), "-n", "test", "PYTHON=/some/python"], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["/some/python -m pytest -q tests"]
