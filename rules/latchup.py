import heapq
import math
import sys
from pathlib import Path

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import klayout.db as db  # noqa: E402

from rules.layout_input import count, place, region, run  # noqa: E402

LIMIT = 20.0
# the farthest distance is found to within this many um
TOLERANCE = 1e-5


def _trapezoids(polygons):
    return [piece for polygon in polygons for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple)]


def _points(piece, dbu):
    return [(point.x * dbu, point.y * dbu) for point in piece.each_point()]


def _bounds(points):
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return min(xs), min(ys), max(xs), max(ys)


def _segment_distance(px, py, ax, ay, bx, by):
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


class _Tie:
    """One convex piece of a substrate tie; the distance to it is a convex function of the point."""

    def __init__(self, piece, dbu):
        self.points = _points(piece, dbu)
        self.bounds = _bounds(self.points)
        self.is_box = piece.is_box()

    def distance(self, x, y):
        if self.is_box:
            x1, y1, x2, y2 = self.bounds
            return math.hypot(max(x1 - x, 0.0, x - x2), max(y1 - y, 0.0, y - y2))
        edges = list(zip(self.points, self.points[1:] + self.points[:1]))
        crosses = [(bx - ax) * (y - ay) - (by - ay) * (x - ax) for (ax, ay), (bx, by) in edges]
        if all(cross >= 0 for cross in crosses) or all(cross <= 0 for cross in crosses):
            return 0.0
        return min(_segment_distance(x, y, ax, ay, bx, by) for (ax, ay), (bx, by) in edges)

    def box_distance(self, bounds):
        """Least distance from a box to this piece's bounding box, a lower bound of the distance to it."""
        x1, y1, x2, y2 = bounds
        tx1, ty1, tx2, ty2 = self.bounds
        return math.hypot(max(tx1 - x2, 0.0, x1 - tx2), max(ty1 - y2, 0.0, y1 - ty2))


def _clip(points, bounds):
    """The convex polygon cut to a box (Sutherland and Hodgman)."""
    x1, y1, x2, y2 = bounds
    planes = [(lambda p: p[0] >= x1, 0, x1), (lambda p: p[0] <= x2, 0, x2),
              (lambda p: p[1] >= y1, 1, y1), (lambda p: p[1] <= y2, 1, y2)]
    for inside, axis, value in planes:
        if not points:
            return []
        kept = []
        for current, following in zip(points, points[1:] + points[:1]):
            if inside(current):
                kept.append(current)
            if inside(current) != inside(following):
                t = (value - current[axis]) / (following[axis] - current[axis])
                crossing = [current[0] + t * (following[0] - current[0]), current[1] + t * (following[1] - current[1])]
                crossing[axis] = value
                kept.append(tuple(crossing))
        points = kept
    return points


def farthest_point(piece, ties, tolerance=TOLERANCE):
    """Largest distance from any point of a convex piece to the nearest tie, and where it is.

    Branch and bound over boxes: the distance to one tie is convex, so over a box cut to the
    piece it is largest at a corner of the cut, and the least of those maxima over the ties
    bounds the distance to the nearest tie from above.
    """
    bounds = _bounds(piece)
    upper_all = min(max(tie.distance(x, y) for x, y in piece) for tie in ties)
    near = [tie for tie in ties if tie.box_distance(bounds) <= upper_all + tolerance]

    def nearest(x, y):
        return min(tie.distance(x, y) for tie in near)

    best, where = max((nearest(x, y), (x, y)) for x, y in piece)
    queue = [(-upper_all, bounds)]
    while queue:
        negative_upper, (x1, y1, x2, y2) = heapq.heappop(queue)
        if -negative_upper <= best + tolerance:
            break
        xm, ym = (x1 + x2) / 2, (y1 + y2) / 2
        for child in ((x1, y1, xm, ym), (xm, y1, x2, ym), (x1, ym, xm, y2), (xm, ym, x2, y2)):
            corners = _clip(piece, child)
            if not corners:
                continue
            for x, y in corners:
                distance = nearest(x, y)
                if distance > best:
                    best, where = distance, (x, y)
            upper = min(max(tie.distance(x, y) for x, y in corners) for tie in near)
            if upper > best + tolerance and max(child[2] - child[0], child[3] - child[1]) > tolerance:
                heapq.heappush(queue, (-upper, child))
    return best, where


def areas_and_ties(cell):
    """N+ Activ outside NWell, and contacted pSD ties outside NWell, as merged regions."""
    activ = region(cell, "Activ")
    psd = region(cell, "pSD")
    outside_pwell = region(cell, "NWell") + region(cell, "PWellBlock")
    nplus = (activ - psd - region(cell, "nSDBlock") - outside_pwell).merged()
    ties = ((activ & psd) - outside_pwell).merged().interacting(region(cell, "Cont"))
    return nplus, ties


def check(cell, limit=LIMIT):
    dbu = cell.layout().dbu
    nplus, ties = areas_and_ties(cell)
    tie_pieces = [_Tie(piece, dbu) for piece in _trapezoids(ties.each())]

    results = []
    for area in nplus.each():
        if not tie_pieces:
            results.append((math.inf, None, area))
            continue
        distance, where = max(farthest_point(_points(piece, dbu), tie_pieces) for piece in _trapezoids([area]))
        results.append((distance, where, area))

    lines = []
    for distance, where, area in sorted(results, key=lambda item: (-item[0], item[2].bbox().left, item[2].bbox().bottom)):
        if distance <= limit:
            continue
        box = area.bbox().to_dtype(dbu)
        span = f"N+ Activ area {place(box.p1)} to {place(box.p2)} um"
        if where is None:
            lines.append(f"LU.b {span}: no contacted pSD tie outside NWell in the cell")
        else:
            lines.append(f"LU.b {span}: its point {place(db.DPoint(*where))} um lies {distance:.2f} um "
                         f"from the nearest pSD tie, above {limit:.2f} um")

    found = f"{count(len(results), 'N+ Activ area')} outside NWell, {count(ties.count(), 'contacted pSD tie')}"
    if not results:
        return lines, f"{found}, nothing to judge", False
    worst, where, _ = max(results, key=lambda item: item[0])
    if where is None:
        farthest = "no tie"
    else:
        farthest = f"{worst:.2f} um at {place(db.DPoint(*where))} um"
    summary = f"{found}, {count(len(lines), 'violation')} of LU.b ({limit:.2f} um), farthest {farthest}"
    return lines, summary, bool(lines)


if __name__ == "__main__":
    sys.exit(run(check, "latchup"))
