import math
from numbers import Integral, Real

import klayout.db as db

from . import kit
from .draw import PAD, Port, Primitive, box, merged_boxes, nm, on_grid, snap, via_stack

# the kit's minW and minL of each resistor, which share maxL, maxW, maxB, minPS and maxPS
MIN_SIZES = {"rppd": (0.5, 0.5), "rhigh": (0.5, 0.96)}
MAX_SIZE = 1000.0
MAX_BENDS = 100
MIN_SPACE = 0.18
MAX_SPACE = 9.99
# Sal_c + Sal_d: below this stripe space the PCell moves the contacts out of the body
PUSH_SPACE = 0.40
SALBLOCK_OVER = 0.20
# Strictly between these two stripe spaces the pSD around neighbouring contact heads leaves a notch
# under pSD.b. The rppd PCell fills it, but with two or more bends the fill stops on a Python error
# and leaves the device unfinished. The rhigh PCell leaves the notch wherever its contacts stay in
# the body.
NOTCH_SPACES = (0.36, 0.67)
PSD_SPACE = 0.31

EXTBLOCK = (111, 0)
EXTBLOCK_SPACE = 0.31

# body to body, for SalBlock space (Sal.b, 0.42 um) and pSD space (0.31 um)
GAP = 0.90
# Metal1 that ties a dummy's far contact round its outer side
TIE_OFFSET = 0.20
TIE_WIDTH = 0.30
# Metal2 line of the dummy port, above the cell's top edge
LINE_SPACE = 0.50
LINE_WIDTH = 0.30


def _number(what, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{what} must be a number, not {value!r}")
    return float(value)


def _whole(what, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{what} must be a whole number, not {value!r}")
    if isinstance(value, Integral):
        return int(value)
    if not math.isfinite(value) or value != int(value):
        raise ValueError(f"{what} {value!r} is not a whole number")
    return int(value)


def _check_device(device, dummy_port):
    if not isinstance(device, str) or device not in MIN_SIZES:
        raise ValueError(f"device {device!r} is neither rppd nor rhigh")
    if not isinstance(dummy_port, bool):
        raise ValueError(f"dummy_port must be True or False, not {dummy_port!r}")
    return MIN_SIZES[device]


def _check_size(what, value, low, high=MAX_SIZE):
    value = _number(what, value)
    if value < low - 1e-9:
        raise ValueError(f"{what} {value} um is below the PCell's {low} um")
    if value > high + 1e-9:
        raise ValueError(f"{what} {value} um is above the PCell's {high:g} um")
    if not on_grid(value, kit.GRID):
        raise ValueError(f"{what} {value} um is off the PCell's 5 nm grid")
    return round(value, 3)


def _grid_fix(value):
    """The PCell's GridFix: down to the 5 nm grid."""
    return math.trunc(value / kit.GRID + 0.001) * kit.GRID


def stripe_cut(w, b, ps):
    """Length the PCell takes off the inner stripes when it moves the contacts out of the body, else 0."""
    if b < 2 or _grid_fix(ps) >= PUSH_SPACE:
        return 0.0
    return round(_grid_fix(2 * (w + SALBLOCK_OVER) / (b + 1)) + kit.GRID, 3)


def _check_bends(device, w, l, b, ps):
    b = _whole("bends", b)
    if not 0 <= b <= MAX_BENDS:
        raise ValueError(f"{b} bends is outside the PCell's 0 to {MAX_BENDS}")
    ps = _check_size("stripe space", ps, MIN_SPACE, MAX_SPACE)

    # the PCell draws these broken and goes on
    if b >= 2 and b % 2 == 0 and ps >= PUSH_SPACE - 1e-9:
        raise ValueError(f"{b} bends with a stripe space of {ps} um: the {device} PCell draws an even b broken "
                         f"from {PUSH_SPACE} um, so use an odd b")

    low, high = NOTCH_SPACES
    cut = stripe_cut(w, b, ps)
    inside = low + 1e-9 < ps < high - 1e-9
    if device == "rppd" and b >= 2 and inside:
        raise ValueError(f"{b} bends with a stripe space of {ps} um: the PCell leaves the device unfinished "
                         f"above {low} um and below {high} um")
    if device == "rhigh" and b >= 1 and inside and not cut:
        raise ValueError(f"{b} bends with a stripe space of {ps} um: the rhigh PCell leaves pSD notches under "
                         f"{PSD_SPACE} um between its contact heads above {low} um and below {high} um")
    min_length = MIN_SIZES[device][1]
    if cut and l - cut < min_length - 1e-9:
        raise ValueError(f"length {l} um with {b} bends at {ps} um: the PCell draws the inner stripes "
                         f"{cut} um shorter, and they must keep the {device} PCell's {min_length} um, "
                         f"so l must be at least {round(cut + min_length, 3)} um")
    return b, ps


def _check_taps(units, taps):
    units = _whole("units", units)
    if units < 2:
        raise ValueError(f"{units} units is below the 2 that a ladder needs")
    if taps is None:
        return units, list(range(1, units))
    if isinstance(taps, (str, bytes, Real)):
        raise ValueError(f"taps must be a list of whole numbers, not {taps!r}")
    chosen = []
    for tap in taps:
        tap = _whole("tap", tap)
        if not 1 <= tap <= units - 1:
            raise ValueError(f"tap {tap} is outside the ladder's inner taps 1 to {units - 1}")
        if tap in chosen:
            raise ValueError(f"tap {tap} is given twice")
        chosen.append(tap)
    return units, sorted(chosen)


def _span(*boxes):
    total = db.Box()
    for item in boxes:
        total += item
    return total


def _strip(cell, boxes, outer_x, bottom, top):
    """A Metal1 strip at outer_x from bottom to top (in dbu), with each box joined to it sideways."""
    metal = kit.layer(cell.layout(), "Metal1")
    strip = db.Box(nm(outer_x - TIE_WIDTH / 2), bottom, nm(outer_x + TIE_WIDTH / 2), top)
    cell.shapes(metal).insert(strip)
    for item in boxes:
        cell.shapes(metal).insert(_span(item, db.Box(strip.left, item.bottom, strip.right, item.top)))


def _tie_dummy(cell, contacts, end, outer_x):
    """Dummy contacts onto the ladder's end contact, a far one round the dummy's outer side at outer_x."""
    near = [item for item in contacts if item.top >= end.bottom and item.bottom <= end.top]
    far = [item for item in contacts if item not in near]
    row = _span(end, *near)
    if not far:
        cell.shapes(kit.layer(cell.layout(), "Metal1")).insert(row)
        return
    _strip(cell, [row] + far, outer_x, min(item.bottom for item in contacts + [end]),
           max(item.top for item in contacts + [end]))


def _short_dummy(cell, contacts, outer_x, top):
    """Dummy contacts onto a strip round the dummy's outer side at outer_x, up to top in um."""
    _strip(cell, contacts, outer_x, min(item.bottom for item in contacts), nm(top))


def _fill_extblock(cell):
    """EXTBlock over the notches that the PCell leaves between its contact heads and bends (EXTB.b)."""
    layer = cell.layout().layer(*EXTBLOCK)
    drawn = db.Region(cell.begin_shapes_rec(layer))
    gaps = drawn.space_check(nm(EXTBLOCK_SPACE), False, db.Region.Projection).polygons()
    cell.shapes(layer).insert(gaps)


def _value(number):
    return f"{round(number, 3)}u"


def resistor_ladder(layout, w, l, units, taps=None, b=0, ps=0.18, device="rppd", dummy_port=False, name=None):
    """Resistor units of width w and stripe length l um in series, with a shorted dummy at each end."""
    min_width, min_length = _check_device(device, dummy_port)
    w = _check_size("width", w, min_width)
    l = _check_size("length", l, min_length)
    b, ps = _check_bends(device, w, l, b, ps)
    units, taps = _check_taps(units, taps)
    kit.kit_root()

    cell = layout.create_cell(name or "resistor_ladder")
    unit = kit.pcell(layout, device, w=_value(w), l=_value(l), b=str(b), ps=_value(ps))
    contacts = merged_boxes(unit, "Metal1")
    if len(contacts) != 2:
        raise ValueError(f"the {device} PCell did not draw two contacts")

    # the PCell's first contact is at the lower left, its second at the far end of the last stripe
    if b % 2:
        first, second = sorted(contacts, key=lambda item: item.left)
    else:
        first, second = sorted(contacts, key=lambda item: item.bottom)
    body_width = (b + 1) * w + b * ps
    pitch = body_width + GAP

    # an even b gets unbent dummies, because Magic gives a shorted dummy with an even b above 0 a
    # width it never sets, and signoff's LVS and extraction then fail at random
    if b >= 2 and b % 2 == 0:
        dummy, dummy_width = kit.pcell(layout, device, w=_value(w), l=_value(l), b="0", ps=_value(ps)), w
    else:
        dummy, dummy_width = unit, body_width
    dummy_contacts = merged_boxes(dummy, "Metal1")

    def place(pcell, boxes, x):
        shift = db.Trans(nm(x), 0)
        cell.insert(db.CellInstArray(pcell.cell_index(), shift))
        return tuple(item.transformed(shift) for item in boxes)

    # units 1 .. N, with the dummies at 0 and N + 1
    offset = dummy_width + GAP
    right = offset + units * pitch
    placed = [place(dummy, dummy_contacts, 0.0)]
    placed += [place(unit, (first, second), offset + index * pitch) for index in range(units)]
    placed.append(place(dummy, dummy_contacts, right))

    # with the contacts at opposite ends every other unit runs backwards
    def start(index):
        return placed[index][1 if b % 2 == 0 and index % 2 == 0 else 0]

    def end(index):
        return placed[index][0 if b % 2 == 0 and index % 2 == 0 else 1]

    # series joints
    metal = kit.layer(layout, "Metal1")
    nets = ["T0"]
    ports = {"T0": Port("Metal1", start(1))}
    for index in range(1, units):
        jumper = _span(end(index), start(index + 1))
        cell.shapes(metal).insert(jumper)
        net = f"T{index}" if index in taps else f"J{index}"
        if index in taps:
            ports[net] = Port("Metal1", jumper)
        nets.append(net)
    last = f"T{units}"
    nets.append(last)
    ports[last] = Port("Metal1", end(units))

    left_x = -TIE_OFFSET - TIE_WIDTH / 2
    right_x = right + dummy_width + TIE_OFFSET + TIE_WIDTH / 2
    port_order = ["T0"] + [f"T{tap}" for tap in taps] + [last]

    # dummies shorted onto the ends, or each on itself and both onto D
    if dummy_port:
        line_y = snap(cell.bbox().top * kit.DBU + LINE_SPACE + PAD / 2)
        _short_dummy(cell, list(placed[0]), left_x, line_y)
        _short_dummy(cell, list(placed[-1]), right_x, line_y)
        for x in (left_x, right_x):
            via_stack(cell, x, line_y, 1, 2)
        line = box(left_x, line_y - LINE_WIDTH / 2, right_x, line_y + LINE_WIDTH / 2)
        cell.shapes(kit.layer(layout, "Metal2")).insert(line)
        ports["D"] = Port("Metal2", line)
        port_order.append("D")
    else:
        _tie_dummy(cell, list(placed[0]), start(1), left_x)
        _tie_dummy(cell, list(placed[-1]), end(units), right_x)
    _fill_extblock(cell)

    size = f"w={_value(w)} l={_value(l)} b={b}" + (f" ps={_value(ps)}" if b else "")
    devices = [f"XR{index} {nets[index - 1]} {nets[index]} sub! {device} {size} m=1" for index in range(1, units + 1)]
    return Primitive(cell, ports, port_order, devices)
