import math

import klayout.db as db

from . import kit
from .draw import VIA, Port, Primitive, centred, merged_boxes, nm, on_grid, rect, snap, via

# the cmim PCell's range, and the least unit whose top plate holds two rows of Vmim, so
# that the plate meets TopMetal1's 1.64 um minimum width
PCELL_MIN = 1.14
MIN_UNIT = 2.40
MAX_AREA = 5625.0

# Metal5 of the PCell beyond the MIM
MARGIN = 0.60
TRACK = 2.00
TRACK_SPACE = 2.00
CLEAR = 1.10
STUB = 2.00
TOPVIA2 = 0.90
TOPVIA1 = 0.42
BUS = 2.00
BUS_SPACE = 2.00
BOTTOM_BUS = 2.00

# a dummy's top plate goes down to its own Metal5 through a TopVia1 just below the MIM; the
# TopMetal1 around that via reaches TIE_REACH below the MIM and must clear the plate beneath
TIE_VIA_Y = -0.29
TIE_REACH = 0.92
TIE_WIDTH = 1.70
ROW_GAP = 2.65

# Magic counts fringe coupling up to 8 um to the side, so the buses keep that far from the
# dummies' plates and the Metal5 strips, where a group's wiring would not scale with its units
BUS_CLEAR = 8.00

# split bottoms: one Metal4 bus per group below the array, reached from every Metal5 strip by Via4
# on a narrow tail, which keeps the crossings of the other groups' buses small
SPLIT_GAP = 1.00
TAIL = 2.00
VIA4_SPACE = 0.29
VIA4_ENCLOSURE = 0.10


def _whole(value):
    return not isinstance(value, bool) and isinstance(value, int)


def _check_unit(what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"unit {what} must be a number of um")
    if value <= 0:
        raise ValueError(f"unit {what} must be positive")
    if value < PCELL_MIN - 1e-9:
        raise ValueError(f"unit {what} {value} um is below the cmim PCell's {PCELL_MIN} um")
    if value < MIN_UNIT - 1e-9:
        raise ValueError(f"unit {what} {value} um is below {MIN_UNIT} um, the least whose top plate "
                         "meets TopMetal1's 1.64 um width")
    if not on_grid(value, 0.01):
        raise ValueError(f"unit {what} {value} um is off the 10 nm grid")


def _check_switch(what, value):
    if not isinstance(value, bool):
        raise ValueError(f"{what} must be True or False, not {value!r}")


def check(w, l, pattern, rows, dummies=True, split=False):
    _check_unit("width", w)
    _check_unit("length", l)
    if w * l > MAX_AREA + 1e-9:
        raise ValueError(f"unit area {w * l:.2f} um2 is above the {MAX_AREA:.0f} um2 of one MIM (MIM.g)")
    if isinstance(pattern, (str, bytes)) or not hasattr(pattern, "__iter__"):
        raise ValueError("the pattern must be a list of unit counts, one per group")
    pattern = list(pattern)
    if not pattern:
        raise ValueError("the pattern must name at least one group")
    for count in pattern:
        if not _whole(count) or count < 1:
            raise ValueError(f"unit count {count!r} is not a whole number of at least 1")
    if not _whole(rows) or rows < 1:
        raise ValueError("rows must be a whole number of at least 1")
    _check_switch("dummies", dummies)
    _check_switch("split", split)
    if split and dummies:
        raise ValueError("split bottoms are drawn without the dummy ring (dummies=False), because the "
                         "ring's side columns would belong to no group's bottom plate")
    return pattern


def column_groups(grid):
    """Group of every column of the inner array for split bottoms; a fill dummy may share a group's column."""
    groups = []
    for column in range(len(grid[0])):
        found = {row[column] for row in grid} - {0}
        if len(found) > 1:
            first, second = sorted(found)[:2]
            raise ValueError(f"groups {first} and {second} share column {column + 1}, but split bottoms give "
                             "each column's Metal5 strip to one group: use one row or another pattern")
        if not found:
            raise ValueError(f"column {column + 1} holds fill dummies only, which split bottoms cannot tie to "
                             "a group: use one row or another pattern")
        groups.append(found.pop())
    return groups


def _columns(pattern, rows):
    """Columns of the inner array, so that every group and the fill can be placed point-symmetrically."""
    odd = [group for group, count in enumerate(pattern, 1) if count % 2]
    if len(odd) > 1:
        raise ValueError(f"groups {odd[0]} and {odd[1]} both have an odd unit count, but a common centroid "
                         "holds only one odd group, at the array's centre: double the pattern")
    if odd and rows % 2 == 0:
        raise ValueError(f"group {odd[0]} has an odd unit count, which needs the centre of an odd number of rows")
    total = sum(pattern)
    columns = math.ceil(total / rows)
    while True:
        fill = rows * columns - total
        if rows % 2 and columns % 2:
            if len(odd) + fill % 2 == 1:
                return columns
        elif not odd and fill % 2 == 0:
            return columns
        columns += 1


def placement(pattern, rows=1, pitch=(1.0, 1.0)):
    """Group number (1 up) of every inner position, bottom row first; 0 is a fill dummy.

    Positions pair up under a half turn about the centre, and each group takes whole pairs,
    spread from the centre outwards, so every group's centroid is the array's centre.
    """
    columns = _columns(pattern, rows)
    x_pitch, y_pitch = pitch
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    pairs = []
    for row in range(rows):
        for column in range(columns):
            partner = (rows - 1 - row, columns - 1 - column)
            if (row, column) < partner:
                distance = math.hypot((row - middle[0]) * y_pitch, (column - middle[1]) * x_pitch)
                pairs.append((round(distance, 9), (row, column), partner))
    pairs.sort()

    # each group's pairs spread evenly over the list from the centre out, the fill last
    demands = []
    for group, count in enumerate(pattern, 1):
        share = count // 2
        demands += [((index + 0.5) / share, group) for index in range(share)]
    demands.sort()
    groups = [group for _, group in demands]
    groups += [0] * (len(pairs) - len(groups))

    grid = [[0] * columns for _ in range(rows)]
    for (_, first, second), group in zip(pairs, groups):
        grid[first[0]][first[1]] = group
        grid[second[0]][second[1]] = group
    if rows % 2 and columns % 2:
        odd = [group for group, count in enumerate(pattern, 1) if count % 2]
        grid[rows // 2][columns // 2] = odd[0] if odd else 0
    return grid


def cap_array(layout, w, pattern, l=None, rows=1, dummies=True, split=False, name=None):
    """Common-centroid cmim array of `pattern` units per group, w x l um each, in a ring of dummy units.

    Every unit has its own TopMetal1 stub and TopMetal2 track of the same length, so the wiring
    of a group grows with its unit count. The bottom plates are one net, BOT, or with `split`
    one net per group, BOT1 .. BOTN, each column's strip belonging to one group.
    """
    l = w if l is None else l
    pattern = check(w, l, pattern, rows, dummies, split)
    kit.kit_root()

    tracks = rows
    span = 2 * CLEAR + tracks * TRACK + (tracks - 1) * TRACK_SPACE
    gap = 2 * MARGIN + span
    x_pitch = w + gap
    y_pitch = l + ROW_GAP
    inner = placement(pattern, rows, (x_pitch, y_pitch))
    owners = column_groups(inner) if split else None
    columns = len(inner[0])

    cell = layout.create_cell(name or "cap_array")
    unit = kit.pcell(layout, "cmim", w=float(w), l=float(l))
    plates = merged_boxes(unit, "TopMetal1")
    if len(plates) != 1 or len(merged_boxes(unit, "MIM")) != 1:
        raise ValueError("the cmim PCell did not draw one MIM and one top plate")
    plate = plates[0]

    # the inner array, inside one ring of dummies when asked
    ring = 1 if dummies else 0
    grid = [[0] * ring + row + [0] * ring for row in inner]
    if dummies:
        grid = [[0] * (columns + 2)] + grid + [[0] * (columns + 2)]
    all_rows, all_columns = len(grid), columns + 2 * ring
    width = (all_columns - 1) * x_pitch + w
    height = (all_rows - 1) * y_pitch + l
    # without the ring the last column's tracks lie right of the array
    right = width + MARGIN if dummies else width + MARGIN + span - CLEAR
    ports = {}

    # Metal5 strip per column, and the bottom buses below
    groups = len(pattern)
    if split:
        tops = [-MARGIN - SPLIT_GAP - index * (BUS + BUS_SPACE) for index in range(groups)]
        low = tops[-1] - BUS
    else:
        low = -MARGIN - BOTTOM_BUS
    for column in range(all_columns):
        x = column * x_pitch
        rect(cell, "Metal5", x - MARGIN, -MARGIN if split else low, x + w + MARGIN, height + MARGIN)
        if split:
            rect(cell, "Metal5", x + w / 2 - TAIL / 2, low, x + w / 2 + TAIL / 2, -MARGIN)
    if split:
        for group, top in enumerate(tops, 1):
            bus = rect(cell, "Metal4", -MARGIN, top - BUS, width + MARGIN, top)
            ports[f"BOT{group}"] = Port("Metal4", bus)
            for column, owner in enumerate(owners):
                if owner == group:
                    middle = column * x_pitch + w / 2
                    _via4_array(cell, middle - TAIL / 2, top - BUS, middle + TAIL / 2, top)
    else:
        ports["BOT"] = Port("Metal5", rect(cell, "Metal5", -MARGIN, low, width + MARGIN, -MARGIN))

    # buses above the array, group 1 lowest
    bus_y = {}
    for group in range(1, groups + 1):
        bottom = height + MARGIN + BUS_CLEAR + (group - 1) * (BUS + BUS_SPACE)
        bus_y[group] = bottom + BUS / 2
        ports[f"TOP{group}"] = Port("TopMetal1", rect(cell, "TopMetal1", -MARGIN, bottom, right, bottom + BUS))

    # units, dummies tied top to bottom, the others out to their tracks
    low_stub = ring * y_pitch + l / 2 - STUB / 2
    devices = {group: [] for group in range(1, groups + 1)}
    for row, row_groups in enumerate(grid):
        for column, group in enumerate(row_groups):
            x, y = column * x_pitch, row * y_pitch
            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(nm(x), nm(y))))
            if not group:
                centred(cell, "TopVia1", x + w / 2, y + TIE_VIA_Y, TOPVIA1, TOPVIA1)
                rect(cell, "TopMetal1", x + w / 2 - TIE_WIDTH / 2, y - TIE_REACH,
                     x + w / 2 + TIE_WIDTH / 2, y + plate.bottom * kit.DBU + STUB / 2)
                continue

            # the stub crosses every track of the channel, so that all stubs have one length
            track = row - ring
            channel = x + w + MARGIN + CLEAR
            track_x = channel + track * (TRACK + TRACK_SPACE) + TRACK / 2
            stub_y = y + l / 2
            rect(cell, "TopMetal1", x + plate.right * kit.DBU - STUB / 2, stub_y - STUB / 2,
                 channel + span - 2 * CLEAR, stub_y + STUB / 2)
            centred(cell, "TopVia2", track_x, stub_y, TOPVIA2, TOPVIA2)
            rect(cell, "TopMetal2", track_x - TRACK / 2, low_stub, track_x + TRACK / 2, bus_y[group] + BUS / 2)
            centred(cell, "TopVia2", track_x, bus_y[group], TOPVIA2, TOPVIA2)
            devices[group].append(f"TOP{group} BOT{owners[column]}" if split else f"TOP{group} BOT")

    lines = []
    for nets in devices.values():
        for net in nets:
            lines.append(f"XC{len(lines) + 1} {net} cap_cmim w={w}u l={l}u m=1")
    port_order = [f"TOP{group}" for group in range(1, groups + 1)]
    port_order += [f"BOT{group}" for group in range(1, groups + 1)] if split else ["BOT"]
    return Primitive(cell, ports, port_order, lines)


def _via4_array(cell, x1, y1, x2, y2):
    """Via4 cuts filling a Metal4 to Metal5 crossing, VIA4_ENCLOSURE inside its edges."""
    pitch = VIA + VIA4_SPACE
    spans = []
    for low, high in ((x1, x2), (y1, y2)):
        count = int((high - low - 2 * VIA4_ENCLOSURE + VIA4_SPACE) / pitch + 1e-9)
        start = low + (high - low - (count * pitch - VIA4_SPACE)) / 2 + VIA / 2
        spans.append([snap(start + index * pitch, 0.005) for index in range(count)])
    for x in spans[0]:
        for y in spans[1]:
            via(cell, 4, x, y)
