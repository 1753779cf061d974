import math
import random

import klayout.db as db
import pytest

from rules.latchup import LIMIT, _points, _Tie, _trapezoids, areas_and_ties, check, farthest_point
from sg13analog.layout.draw import contact, rect


@pytest.fixture
def cell():
    layout = db.Layout()
    layout.dbu = 0.001
    yield layout.create_cell("lu")


def nplus(cell, x1, y1, x2, y2):
    rect(cell, "Activ", x1, y1, x2, y2)


def tie(cell, x1, y1, x2, y2, contacted=True):
    rect(cell, "Activ", x1, y1, x2, y2)
    rect(cell, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    if contacted:
        contact(cell, (x1 + x2) / 2, (y1 + y2) / 2)


def farthest(summary):
    return float(summary.split("farthest ")[1].split(" um")[0])


# a strip of N+ whose far end lies `reach` um from a tie at its left
def strip(reach):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lu")
    tie(cell, -3.0, 0.0, -1.0, 1.0)
    nplus(cell, 0.0, 0.0, reach - 1.0, 1.0)
    return check(cell)


def test_just_inside_the_limit_passes():
    lines, summary, failed = strip(19.99)
    assert not failed and lines == []
    assert farthest(summary) == pytest.approx(19.99, abs=0.005)


def test_just_past_the_limit_fails():
    lines, summary, failed = strip(20.01)
    assert failed and len(lines) == 1
    assert "20.01 um" in lines[0] and "LU.b" in lines[0]


def test_limit_is_the_rule():
    assert LIMIT == 20.0


def test_farthest_point_between_two_ties_matches_hand_value(cell):
    # ties at x 0..2 and 30..32 (y 0..2), N+ from (10, 10) to (22, 26). Along the area's top edge the
    # nearer tie changes at x = 16, half way between x = 2 and x = 30, so the farthest point is
    # (16, 26): 14 um across and 24 um up, sqrt(14^2 + 24^2) = sqrt(772) = 27.785 um.
    # Its corners are nearer: (22, 26) is 25.30 um from the right tie.
    tie(cell, 0.0, 0.0, 2.0, 2.0)
    tie(cell, 30.0, 0.0, 32.0, 2.0)
    nplus(cell, 10.0, 10.0, 22.0, 26.0)
    lines, summary, failed = check(cell)
    assert failed
    assert farthest(summary) == pytest.approx(math.sqrt(772), abs=0.005)
    assert "(16.000, 26.000)" in lines[0]


def test_slanted_area_is_measured_at_its_far_vertex(cell):
    # a right triangle with legs of 25 um and its right angle at (0, 0), a tie at x -3..-1, y 0..1:
    # (25, 0) is 26 um away, (0, 25) is sqrt(1 + 24^2) = 24.02 um away, and the hypotenuse lies between
    tie(cell, -3.0, 0.0, -1.0, 1.0)
    triangle = db.Polygon([db.Point(0, 0), db.Point(25000, 0), db.Point(0, 25000)])
    cell.shapes(cell.layout().layer(1, 0)).insert(triangle)
    lines, summary, failed = check(cell)
    assert failed and farthest(summary) == pytest.approx(26.0, abs=0.005)
    assert "(25.000, 0.000)" in lines[0]


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_larger_violation_is_the_worst_in_either_order(cell, order):
    # two strips tied at their left ends, reaching 25 um and 30 um
    strips = [(0.0, 25.0), (5.0, 30.0)]
    if order == "far first":
        strips.reverse()
    for y, reach in strips:
        tie(cell, -3.0, y, -1.0, y + 1.0)
        nplus(cell, 0.0, y, reach - 1.0, y + 1.0)
    lines, summary, failed = check(cell)
    assert failed and len(lines) == 2
    assert farthest(summary) == pytest.approx(30.0, abs=0.005)
    assert "30.00 um" in lines[0] and "25.00 um" in lines[1]


def test_area_without_any_tie_fails(cell):
    nplus(cell, 0.0, 0.0, 1.0, 1.0)
    lines, summary, failed = check(cell)
    assert failed and "no contacted pSD tie" in lines[0]
    assert "farthest no tie" in summary


def test_tie_without_contact_does_not_count(cell):
    tie(cell, -3.0, 0.0, -1.0, 1.0, contacted=False)
    nplus(cell, 0.0, 0.0, 1.0, 1.0)
    lines, _, failed = check(cell)
    assert failed and "no contacted pSD tie" in lines[0]


def test_tie_inside_nwell_does_not_count(cell):
    tie(cell, -3.0, 0.0, -1.0, 1.0)
    rect(cell, "NWell", -4.0, -1.0, -0.5, 2.0)
    nplus(cell, 0.0, 0.0, 1.0, 1.0)
    assert check(cell)[2]


def test_nplus_inside_nwell_is_not_judged(cell):
    nplus(cell, 0.0, 0.0, 40.0, 1.0)
    rect(cell, "NWell", -1.0, -1.0, 41.0, 2.0)
    lines, summary, failed = check(cell)
    assert not failed and "nothing to judge" in summary


def test_nearest_of_several_ties_is_used(cell):
    # the strip is 40 um long with a tie at each end, so its middle is 20 um from both
    tie(cell, -3.0, 0.0, -1.0, 1.0)
    tie(cell, 39.0, 0.0, 41.0, 1.0)
    nplus(cell, 0.0, 0.0, 38.0, 1.0)
    lines, summary, failed = check(cell)
    assert not failed and farthest(summary) == pytest.approx(20.0, abs=0.005)


def test_farthest_point_agrees_with_a_dense_grid(cell):
    # twelve areas and five ties at fixed random places; every area's farthest distance is compared
    # with the largest over a 0.05 um grid of its points (edges included), which can only fall short, by at most the
    # grid's half diagonal
    generator = random.Random(7)
    for _ in range(5):
        x, y = round(generator.uniform(0, 60), 2), round(generator.uniform(0, 60), 2)
        tie(cell, x, y, x + 2.0, y + 0.5)
    areas = []
    for _ in range(12):
        x, y = round(generator.uniform(0, 60), 2), round(generator.uniform(0, 60), 2)
        areas.append((x, y, x + round(generator.uniform(1, 12), 2), y + round(generator.uniform(0.5, 4), 2)))
        nplus(cell, *areas[-1])
    nplus_region, ties = areas_and_ties(cell)
    pieces = [_Tie(piece, 0.001) for piece in _trapezoids(ties.each())]
    step = 0.05
    for area in nplus_region.each():
        box = area.bbox()
        measured = max(farthest_point(_points(piece, 0.001), pieces)[0] for piece in _trapezoids([area]))
        sampled = 0.0
        columns, rows = math.ceil(box.width() / 1000 / step), math.ceil(box.height() / 1000 / step)
        for i in range(columns + 1):
            for j in range(rows + 1):
                x = (box.left + i * box.width() / columns) / 1000
                y = (box.bottom + j * box.height() / rows) / 1000
                if area.inside(db.Point(round(x * 1000), round(y * 1000))):
                    sampled = max(sampled, min(piece.distance(x, y) for piece in pieces))
        assert sampled <= measured + 1e-6
        assert measured - sampled <= step * math.sqrt(2) / 2 + 1e-6
