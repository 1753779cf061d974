import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rules import guard_ring, latchup
from rules.layout_input import CLEAN, UNREADABLE, VIOLATION, InputError, load, run
from sg13analog.layout.draw import rect

ROOT = Path(__file__).resolve().parents[1]
CHECKS = {"latchup": latchup.check, "guard_ring": guard_ring.check}


def write(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, box in shapes:
            rect(cell, layer, *box)
    layout.write(str(path))
    return path


@pytest.fixture
def clean_gds(tmp_path):
    return write(tmp_path / "one.gds", {"one": [("Metal1", (0, 0, 1, 1))]})


def command(name, *arguments):
    environment = {**os.environ, "PYTHONPATH": ""}
    return subprocess.run([sys.executable, str(ROOT / "rules" / f"{name}.py"), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


@pytest.mark.parametrize("name", CHECKS)
def test_missing_file_fails_and_names_it(name):
    result = command(name, "nothing.gds")
    assert result.returncode == UNREADABLE
    assert "nothing.gds: no such file" in result.stderr


@pytest.mark.parametrize("name", CHECKS)
def test_garbled_file_fails(name, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a layout\n")
    result = command(name, garbled)
    assert result.returncode == UNREADABLE
    assert "garbled.gds: cannot be read" in result.stderr


@pytest.mark.parametrize("name", CHECKS)
def test_truncated_file_fails(name, tmp_path, clean_gds):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(clean_gds.read_bytes()[:60])
    result = command(name, truncated)
    assert result.returncode == UNREADABLE
    assert "truncated.gds" in result.stderr


@pytest.mark.parametrize("name", CHECKS)
def test_missing_cell_fails(name, clean_gds):
    result = command(name, clean_gds, "other")
    assert result.returncode == UNREADABLE
    assert "no cell 'other'" in result.stderr


@pytest.mark.parametrize("name", CHECKS)
def test_empty_layout_fails(name, tmp_path):
    empty = write(tmp_path / "empty.gds", {"empty": []})
    result = command(name, empty)
    assert result.returncode == UNREADABLE
    assert "holds no shapes" in result.stderr


def test_cell_with_only_a_label_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("label")
    cell.shapes(layout.layer(8, 25)).insert(db.Text("B", db.Trans(0, 0)))
    layout.write(str(tmp_path / "label.gds"))
    with pytest.raises(InputError, match="holds no shapes"):
        load(tmp_path / "label.gds")


@pytest.mark.parametrize("name", CHECKS)
def test_clean_cell_passes_with_a_summary(name, clean_gds):
    result = command(name, clean_gds)
    assert result.returncode == CLEAN, result.stderr
    assert result.stdout.splitlines()[-1].startswith(f"{name}: {clean_gds} cell one: ")


@pytest.mark.parametrize("name", CHECKS)
def test_usage_without_a_file_fails(name):
    assert command(name).returncode == UNREADABLE


def test_several_top_cells_need_a_name(tmp_path):
    path = write(tmp_path / "two.gds", {"a": [("Metal1", (0, 0, 1, 1))], "b": [("Metal1", (0, 0, 1, 1))]})
    with pytest.raises(InputError, match="several top cells"):
        load(path)
    layout, cell = load(path, "b")
    assert cell.name == "b"


def test_violation_sets_the_exit_code(tmp_path, capsys):
    path = write(tmp_path / "lone.gds", {"lone": [("Activ", (0, 0, 1, 1))]})
    assert run(latchup.check, "latchup", [str(path)]) == VIOLATION
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("LU.b ") and "1 violation" in lines[-1]
