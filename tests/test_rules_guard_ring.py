import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rules.guard_ring import check
from rules.layout_input import VIOLATION
from sg13analog.layout import diff_pair, guard_ring, kit, label, new_layout, write_gds
from sg13analog.layout.draw import contact, rect

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 0.5


def gallery():
    spec = importlib.util.spec_from_file_location("gallery", ROOT / "blocks" / "primitives" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def cell():
    layout = new_layout()
    yield layout.create_cell("top")


def transistor(cell, device, x, y):
    """A one-finger kit transistor whose Activ spans (x, y) to (x + 0.81, y + 1.0)."""
    name = kit.DEVICE_TYPES[device]
    instance = kit.pcell(cell.layout(), name, model=device, w=1.0, l=0.13, ng=1)
    cell.insert(db.CellInstArray(instance.cell_index(), db.Trans(db.Point(round(x * 1000), round(y * 1000)))))


def hand_ring(cell, kind, inner, gap=None, bare=(), well="whole"):
    """A tap ring drawn side by side: `gap` leaves 0.5 um open in the middle of a side,
    `bare` sides get no contact, and an ntap ring's NWell is a whole box or follows the ring."""
    x1, y1, x2, y2 = inner
    outer = (x1 - WIDTH, y1 - WIDTH, x2 + WIDTH, y2 + WIDTH)
    sides = {
        "left": (outer[0], outer[1], x1, outer[3]),
        "right": (x2, outer[1], outer[2], outer[3]),
        "bottom": (x1, outer[1], x2, y1),
        "top": (x1, y2, x2, outer[3]),
    }
    for side, (a, b, c, d) in sides.items():
        pieces = [(a, b, c, d)]
        if side == gap:
            middle = (a + c) / 2
            pieces = [(a, b, middle - 0.25, d), (middle + 0.25, b, c, d)]
        for piece in pieces:
            rect(cell, "Activ", *piece)
            rect(cell, "Metal1", *piece)
            if side not in bare:
                contact(cell, round((piece[0] + piece[2]) / 2, 3), round((piece[1] + piece[3]) / 2, 3))
    grown = db.Region(db.Box(*(round(value * 1000) for value in outer)))
    hole = db.Region(db.Box(*(round(value * 1000) for value in inner)))
    if kind == "ptap":
        cell.shapes(kit.layer(cell.layout(), "pSD")).insert(grown.sized(100) - hole.sized(-100))
    elif well == "whole":
        cell.shapes(kit.layer(cell.layout(), "NWell")).insert(grown.sized(240))
    else:
        cell.shapes(kit.layer(cell.layout(), "NWell")).insert(grown.sized(240) - hole.sized(-240))


# an NMOS at (0, 0) and a ring 1 um clear of its Activ and poly
AROUND = (-1.0, -1.2, 1.81, 2.2)


def only_line(cell):
    lines, _, failed = check(cell)
    assert failed and len(lines) == 1, lines
    return lines[0]


def test_closed_contacted_ptap_ring_passes(cell):
    transistor(cell, "sg13_lv_nmos", 0, 0)
    hand_ring(cell, "ptap", AROUND)
    lines, summary, failed = check(cell)
    assert not failed and lines == []
    assert "1 closed tap ring" in summary and "1 NMOS" in summary


def test_library_rings_pass():
    layout = new_layout()
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        pair = diff_pair(layout, device=device, w=0.5, l=0.13, fingers=8, dummies=1)
        lines, _, failed = check(pair.cell)
        assert not failed, lines


def test_ring_with_a_gap_fails(cell):
    transistor(cell, "sg13_lv_nmos", 0, 0)
    hand_ring(cell, "ptap", AROUND, gap="top")
    line = only_line(cell)
    assert "NMOS at (0.405, 0.500) um" in line and "not closed" in line


def test_missing_ring_fails(cell):
    transistor(cell, "sg13_lv_nmos", 0, 0)
    assert "lies in no tap ring" in only_line(cell)


def test_nmos_in_an_ntap_ring_fails(cell):
    transistor(cell, "sg13_lv_nmos", 0, 0)
    hand_ring(cell, "ntap", AROUND, well="ring")
    assert "innermost ring is an ntap ring, and an NMOS needs a ptap ring" in only_line(cell)


def test_pmos_in_a_ptap_ring_fails(cell):
    transistor(cell, "sg13_lv_pmos", 0, 0)
    hand_ring(cell, "ptap", AROUND)
    assert "innermost ring is an ptap ring, and an PMOS needs a ntap ring" in only_line(cell)


def test_pmos_in_a_contacted_ntap_ring_passes(cell):
    transistor(cell, "sg13_lv_pmos", 0, 0)
    hand_ring(cell, "ntap", AROUND)
    assert check(cell)[2] is False


def test_pmos_in_another_nwell_than_its_ring_fails(cell):
    transistor(cell, "sg13_lv_pmos", 0, 0)
    hand_ring(cell, "ntap", (-2.0, -2.2, 2.81, 3.2), well="ring")
    assert "lies in another NWell" in only_line(cell)


@pytest.mark.parametrize("bare, words", [(("top",), "top side"), (("left", "top"), "left and top sides")])
def test_ring_without_contacts_on_a_side_fails(cell, bare, words):
    transistor(cell, "sg13_lv_nmos", 0, 0)
    hand_ring(cell, "ptap", AROUND, bare=bare)
    assert f"no contact on its {words}" in only_line(cell)


def test_transistor_partly_outside_its_ring_fails(cell):
    # the gate poly is drawn on up to the middle of the ring's top side, which it does not cut through
    transistor(cell, "sg13_lv_nmos", 0, 0)
    hand_ring(cell, "ptap", AROUND)
    rect(cell, "GatPoly", 0.34, 1.18, 0.47, 2.45)
    lines, _, failed = check(cell)
    assert failed
    assert any("NMOS at (0.405, 0.500) um: reaches past the inner edge of its ptap ring" in line for line in lines)


def test_transistor_in_a_shared_outer_ring_fails(cell):
    # the right transistor has its own ring, the left one only the ring around both
    transistor(cell, "sg13_lv_nmos", 0, 0)
    transistor(cell, "sg13_lv_nmos", 5, 0)
    hand_ring(cell, "ptap", (4.0, -1.2, 6.81, 2.2))
    hand_ring(cell, "ptap", (-2.0, -2.2, 8.0, 3.2))
    line = only_line(cell)
    assert "NMOS at (0.405, 0.500) um" in line and "also holds 1 other ring" in line


def test_nmos_in_nwell_is_reported(cell):
    transistor(cell, "sg13_lv_nmos", 0, 0)
    hand_ring(cell, "ntap", AROUND)
    assert "lies on tap diffusion" in only_line(cell)


@pytest.mark.parametrize("order", ["ringed first", "bare first"])
def test_report_does_not_follow_drawing_order(cell, order):
    steps = [lambda: (transistor(cell, "sg13_lv_nmos", 0, 0), hand_ring(cell, "ptap", AROUND)),
             lambda: transistor(cell, "sg13_lv_nmos", 10, 0)]
    if order == "bare first":
        steps.reverse()
    for step in steps:
        step()
    lines, summary, failed = check(cell)
    assert failed and lines == ["guard ring: NMOS at (10.405, 0.500) um: lies in no tap ring"]
    assert "2 MOS areas (2 NMOS, 0 PMOS)" in summary


def ringless_pair(path, flatten=False, rename=None):
    """The gallery's pair_nmos with its guard ring instance deleted, written to `path`."""
    module = gallery()
    layout = new_layout()
    primitive = diff_pair(layout, **module.PAIRS["pair_nmos"], name="pair_nmos_core")
    top = module.gallery_cell(layout, "pair_nmos", primitive)
    for instance in list(primitive.cell.each_inst()):
        if instance.cell.name.endswith("_ring"):
            instance.delete()
    if flatten:
        top.flatten(True)
    if rename:
        top.name = rename
    write_gds(top, path)
    return path


def test_gallery_cell_without_its_ring_fails(tmp_path):
    path = ringless_pair(tmp_path / "pair_nmos.gds")
    result = subprocess.run([sys.executable, str(ROOT / "rules" / "guard_ring.py"), str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == VIOLATION, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3 and all("lies in no tap ring" in line for line in lines[:2])


def test_flattened_and_renamed_cell_is_judged_the_same(tmp_path):
    results = []
    for flatten, rename in ((False, None), (True, "anything")):
        layout = db.Layout()
        layout.read(str(ringless_pair(tmp_path / f"pair_{flatten}.gds", flatten, rename)))
        results.append(check(layout.top_cell())[0])
    assert results[0] == results[1] and len(results[0]) == 2


def test_guard_ring_primitive_alone_passes():
    layout = new_layout()
    ring = guard_ring(layout, "ptap", (0.0, 0.0, 3.0, 2.0))
    label(ring.cell, ring.ports)
    lines, summary, failed = check(ring.cell)
    assert not failed and "1 closed tap ring" in summary
