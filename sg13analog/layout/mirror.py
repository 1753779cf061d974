from dataclasses import dataclass

import klayout.db as db

from . import kit
from .draw import (BAR, MIN_FINGER_WIDTH, MIN_LENGTH, STUB, TRACK, TRACK_PITCH, VIA_REACH, Port, Primitive, box,
                   centred, contact, merged_boxes, nm, on_grid, rect, snap, via)
from .guard_ring import check_width, join_wells, ring_around

# the kit's nmos_maxW, nmos_maxL and nmos_maxNG, taken per finger and per row
MAX_FINGER_WIDTH = 10.0
MAX_LENGTH = 10.0
MAX_GATES = 100

# a unit is two fingers on one drain strip
UNIT = 2
UNIT_GAP = 0.50
SIDE = 0.40
JUMPER_PITCH = 0.60


def _check_size(what, value, low, high, why=""):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{what} must be a number of um")
    if value <= 0:
        raise ValueError(f"{what} must be positive")
    if value < low - 1e-9:
        raise ValueError(f"{what} {value} um is below {low} um{why}")
    if value > high + 1e-9:
        raise ValueError(f"{what} {value} um is above the PCell's {high} um")
    if not on_grid(value, 0.01):
        raise ValueError(f"{what} {value} um is off the 10 nm grid")


def _units(device, w, lengths, fingers, ratios, dummies):
    """Finger pairs per device, input first, after every limit has been checked."""
    if device not in kit.DEVICE_TYPES:
        raise ValueError(f"unknown device type {device!r}: use one of {', '.join(kit.DEVICE_TYPES)}")
    _check_size("finger width", w, MIN_FINGER_WIDTH, MAX_FINGER_WIDTH, ", where the PCell drops its contacts")
    for what, value in lengths.items():
        _check_size(what, value, MIN_LENGTH, MAX_LENGTH)

    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers <= 0:
        raise ValueError("input fingers must be a positive whole number")
    if fingers % UNIT:
        raise ValueError(f"{fingers} input fingers cannot share drains in pairs: use an even number")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise ValueError("dummies per row end must be a whole number of at least 1")

    if isinstance(ratios, (int, float)) or not ratios:
        raise ValueError("ratios must be a list of one or more output ratios")
    whole = []
    for ratio in ratios:
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or ratio != int(ratio):
            raise ValueError(f"ratio {ratio!r} is not a whole number")
        if ratio < 1:
            raise ValueError(f"ratio {ratio!r} is below 1")
        whole.append(int(ratio))

    units = [fingers // UNIT] + [ratio * fingers // UNIT for ratio in whole]
    odd = [index for index, count in enumerate(units) if count % 2]
    if len(odd) > 1:
        names = ", ".join("IN" if index == 0 else f"OUT{index}" for index in odd)
        raise ValueError(
            f"ratios 1:{':'.join(map(str, whole))} with {fingers} input fingers give an odd number of "
            f"finger pairs to {names}, and a row symmetric about its centre holds at most one: "
            f"use {2 * fingers} input fingers"
        )
    gates = UNIT * sum(units) + 2 * dummies
    if gates > MAX_GATES:
        raise ValueError(f"the row needs {gates} gates, above the PCell's {MAX_GATES}")
    return units


def arrangement(units):
    """Device index of every unit along the row, symmetric about the centre.

    Each half is filled by spreading every device evenly over it, so a device's
    units are interleaved with the others rather than grouped.
    """
    half = [count // 2 for count in units]
    total = sum(half)
    placed = [0] * len(units)
    left = []
    for position in range(total):
        deficit = [half[index] * (position + 1) / total - placed[index] for index in range(len(units))]
        choice = max(range(len(units)), key=lambda index: (round(deficit[index], 9), -index))
        placed[choice] += 1
        left.append(choice)
    centre = [index for index, count in enumerate(units) if count % 2]
    return left + centre + left[::-1]


@dataclass
class _Piece:
    """One PCell instance of a row with the net of every strip and gate (None for a dummy gate)."""
    cell: db.Cell
    strips: list
    gates: list


def _row(layout, name, pieces, w, l, tracks, gate_net, gap):
    """Pieces side by side, strips down to Metal2 tracks and gates up to one gate track.

    Tracks are listed from the bottom, the one farthest from the devices first.
    """
    row = layout.create_cell(name)
    y_bottom = (len(tracks) - 1) * TRACK_PITCH + 0.35
    y_top = y_bottom + w
    y_gate = y_top + 0.60
    track_y = {net: index * TRACK_PITCH for index, net in enumerate(tracks)}

    widths = [merged_boxes(piece.cell, "Activ")[0].width() * kit.DBU for piece in pieces]
    x = -(sum(widths) + gap * (len(pieces) - 1)) / 2
    left_edge = x
    for piece, width in zip(pieces, widths):
        activ = merged_boxes(piece.cell, "Activ")[0]
        offset = db.Trans(nm(snap(x)) - activ.left, nm(y_bottom) - activ.bottom)
        row.insert(db.CellInstArray(piece.cell.cell_index(), offset))
        strips = [item.transformed(offset) for item in merged_boxes(piece.cell, "Metal1")]
        gates = [item.transformed(offset) for item in merged_boxes(piece.cell, "GatPoly")]
        if len(strips) != len(piece.strips) or len(gates) != len(piece.gates):
            raise ValueError("the transistor PCell did not draw the expected gates and contacts")
        strip_x = [item.center().x * kit.DBU for item in strips]
        gate_x = [item.center().x * kit.DBU for item in gates]

        # strips down to their tracks
        for net, position in zip(piece.strips, strip_x):
            y = track_y[net]
            rect(row, "Metal1", position - STUB / 2, y - VIA_REACH, position + STUB / 2, y_bottom + 0.05)
            via(row, 1, position, y)

        # gate contacts, active gates up to the gate track
        pad = max(l, 0.30)
        for net, position in zip(piece.gates, gate_x):
            rect(row, "GatPoly", position - l / 2, y_top, position + l / 2, y_top + 0.16)
            centred(row, "GatPoly", position, y_top + 0.31, pad, 0.30)
            contact(row, position, y_top + 0.31)
            if net is not None:
                rect(row, "Metal1", position - STUB / 2, y_top + 0.18, position + STUB / 2, y_gate + VIA_REACH)
                via(row, 1, position, y_gate)

        # dummy gates tied to the outer strips of the piece
        dummy = [net is None for net in piece.gates]
        if all(dummy):
            for strip in strips:
                rect(row, "Metal1", strip.left * kit.DBU, y_top - 0.05, strip.right * kit.DBU, y_top + 0.44)
            rect(row, "Metal1", strips[0].left * kit.DBU, y_top + 0.18, strips[-1].right * kit.DBU, y_top + 0.44)
        else:
            count = dummy.index(False)
            if count:
                outer = strips[0]
                inner_x = gate_x[count - 1] + STUB / 2
                rect(row, "Metal1", outer.left * kit.DBU, y_top - 0.05, outer.right * kit.DBU, y_top + 0.44)
                rect(row, "Metal1", outer.left * kit.DBU, y_top + 0.18, inner_x, y_top + 0.44)
            count = dummy[::-1].index(False)
            if count:
                outer = strips[-1]
                inner_x = gate_x[-count] - STUB / 2
                rect(row, "Metal1", outer.left * kit.DBU, y_top - 0.05, outer.right * kit.DBU, y_top + 0.44)
                rect(row, "Metal1", inner_x, y_top + 0.18, outer.right * kit.DBU, y_top + 0.44)
        x += width + gap

    # implant and well as one box, so that the gaps between pieces hold no notch
    for layer_name in ("pSD", "NWell"):
        shapes = db.Region(row.begin_shapes_rec(kit.layer(layout, layer_name)))
        if not shapes.is_empty():
            row.shapes(kit.layer(layout, layer_name)).insert(shapes.bbox())

    right_edge = x - gap
    x_low = snap(left_edge - SIDE) - VIA_REACH
    x_high = snap(right_edge + SIDE) + VIA_REACH
    for y in track_y.values():
        centred(row, "Metal2", (x_low + x_high) / 2, y, x_high - x_low, TRACK)
    centred(row, "Metal2", (x_low + x_high) / 2, y_gate, x_high - x_low, TRACK)
    return row, track_y, y_gate, (left_edge, right_edge)


def _continuous(layout, device, w, l, order, nets, dummies, gate_net):
    """One PCell for the whole row: dummies, then two fingers per unit on a shared drain."""
    gates = UNIT * len(order) + 2 * dummies
    cell = kit.pcell(layout, kit.DEVICE_TYPES[device], model=device, w=round(gates * w, 3), l=l, ng=gates)
    strips = ["S"] * (dummies + 1)
    for unit in order:
        strips += [nets[unit], "S"]
    strips += ["S"] * dummies
    gate_nets = [None] * dummies + [gate_net] * (UNIT * len(order)) + [None] * dummies
    return _Piece(cell, strips, gate_nets)


def _separate(layout, device, w, l, order, sources, drains, dummies, gate_net):
    """One two-finger PCell per unit, so that the units' sources need not be one net."""
    kind = kit.DEVICE_TYPES[device]
    unit = kit.pcell(layout, kind, model=device, w=round(UNIT * w, 3), l=l, ng=UNIT)
    end = kit.pcell(layout, kind, model=device, w=round(dummies * w, 3), l=l, ng=dummies)
    ends = _Piece(end, ["S"] * (dummies + 1), [None] * dummies)
    pieces = [ends]
    for index in order:
        pieces.append(_Piece(unit, [sources[index], drains[index], sources[index]], [gate_net] * UNIT))
    pieces.append(ends)
    return pieces


def _bar(cell, x, y_low, y_high):
    """Metal3 bar with a Via2 at each end, onto the Metal2 tracks at y_low and y_high."""
    shape = rect(cell, "Metal3", x - BAR / 2, y_low - VIA_REACH, x + BAR / 2, y_high + VIA_REACH)
    via(cell, 2, x, y_low)
    via(cell, 2, x, y_high)
    return shape


def _reach(cell, y, x_from, x_to):
    """Metal2 from a track's end at x_from out to a via at x_to."""
    rect(cell, "Metal2", min(x_from, x_to - VIA_REACH), y - TRACK / 2, max(x_from, x_to + VIA_REACH), y + TRACK / 2)


def _track_port(track_y, net, span):
    left, right = span
    return Port("Metal2", box(snap(left - SIDE) - VIA_REACH, track_y[net] - TRACK / 2,
                              snap(right + SIDE) + VIA_REACH, track_y[net] + TRACK / 2))


def _schematic_line(name, drain, gate, source, device, w, l, fingers):
    return f"{name} {drain} {gate} {source} B {device} w={round(fingers * w, 3)}u l={l}u ng={fingers} m=1"


def mirror(layout, device, w, l, fingers, ratios, dummies=1, ring=True, ring_width=0.5, name=None):
    """Simple mirror 1:ratios in one interdigitated row, `fingers` of width `w` um at the input."""
    units = _units(device, w, {"length": l}, fingers, ratios, dummies)
    if ring:
        check_width(ring_width)
    kit.kit_root()
    outputs = len(units) - 1
    nets = ["IN"] + [f"OUT{index}" for index in range(1, outputs + 1)]
    order = arrangement(units)

    cell = layout.create_cell(name or f"mirror_{kit.DEVICE_TYPES[device]}")
    piece = _continuous(layout, device, w, l, order, nets, dummies, "IN")
    row, track_y, y_gate, span = _row(layout, f"{cell.name}_row", [piece], w, l, ["S"] + nets, "IN", 0)
    cell.insert(db.CellInstArray(row.cell_index(), db.Trans()))

    # input drain to the gates
    x_bar = snap(span[0] - SIDE)
    ports = {"IN": Port("Metal3", _bar(cell, x_bar, track_y["IN"], y_gate))}
    for net in nets[1:] + ["S"]:
        ports[net] = _track_port(track_y, net, span)
    join_wells(cell, device)
    if ring:
        ring_around(cell, device, ring_width, ports)

    devices = [_schematic_line("XMIN", "IN", "IN", "S", device, w, l, fingers)]
    for index in range(1, outputs + 1):
        devices.append(_schematic_line(f"XM{index}", f"OUT{index}", "IN", "S", device, w, l, units[index] * UNIT))
    port_order = ["IN"] + nets[1:] + ["S", "B"]
    return Primitive(cell, ports, port_order, devices)


def cascode_mirror(layout, device, w, l, fingers, ratios, lc, wc=None, dummies=1, ring=True, ring_width=0.5, name=None):
    """Wide-swing cascode mirror: the mirror row, and above it a row of cascodes gated by BC.

    The cascodes have the mirror's finger count, with their own length `lc` and finger width `wc`
    (by default the mirror's `w`).
    """
    wc = w if wc is None else wc
    units = _units(device, w, {"length": l, "cascode length": lc}, fingers, ratios, dummies)
    _check_size("cascode finger width", wc, MIN_FINGER_WIDTH, MAX_FINGER_WIDTH, ", where the PCell drops its contacts")
    if ring:
        check_width(ring_width)
    kit.kit_root()
    outputs = len(units) - 1
    drains = ["IN"] + [f"OUT{index}" for index in range(1, outputs + 1)]
    middles = [f"X{index}" for index in range(outputs + 1)]
    order = arrangement(units)

    cell = layout.create_cell(name or f"cascode_mirror_{kit.DEVICE_TYPES[device]}")

    # mirror row, turned over so that its tracks lie above it
    piece = _continuous(layout, device, w, l, order, middles, dummies, "IN")
    low_tracks = middles + ["S"]
    low, low_y, low_gate, low_span = _row(layout, f"{cell.name}_mirror", [piece], w, l, low_tracks, "IN", 0)
    cell.insert(db.CellInstArray(low.cell_index(), db.Trans(db.Trans.M0, 0, 0)))
    low_y = {net: -y for net, y in low_y.items()}
    low_gate = -low_gate

    # cascode row above, its tracks on the other side of the channel
    pieces = _separate(layout, device, wc, lc, order, middles, drains, dummies, "BC")
    high_tracks = middles + ["S"] + drains
    high, high_y, high_gate, high_span = _row(layout, f"{cell.name}_cascode", pieces, wc, lc, high_tracks, "BC", UNIT_GAP)
    shift = TRACK_PITCH
    cell.insert(db.CellInstArray(high.cell_index(), db.Trans(0, nm(shift))))
    high_y = {net: y + shift for net, y in high_y.items()}
    high_gate += shift

    # Metal3 jumpers between the two sets of tracks
    joined = middles + ["S"]
    first = max(low_span[0], high_span[0]) + 1.0
    last = min(low_span[1], high_span[1]) - 0.5
    if last - first < JUMPER_PITCH * (len(joined) - 1):
        raise ValueError("the rows are too short for the jumpers between them: use more input fingers")
    step = (last - first) / max(len(joined) - 1, 1)
    for index, net in enumerate(joined):
        _bar(cell, snap(first + index * step), low_y[net], high_y[net])

    # input drain down to the mirror gates, past the wider row
    x_bar = snap(min(low_span[0], high_span[0]) - SIDE)
    _reach(cell, high_y["IN"], snap(high_span[0] - SIDE), x_bar)
    _reach(cell, low_gate, snap(low_span[0] - SIDE), x_bar)
    ports = {"IN": Port("Metal3", _bar(cell, x_bar, low_gate, high_y["IN"]))}
    for net in drains[1:]:
        ports[net] = _track_port(high_y, net, high_span)
    ports["BC"] = Port("Metal2", box(snap(high_span[0] - SIDE) - VIA_REACH, high_gate - TRACK / 2,
                                     snap(high_span[1] + SIDE) + VIA_REACH, high_gate + TRACK / 2))
    ports["S"] = _track_port(low_y, "S", low_span)
    join_wells(cell, device)
    if ring:
        ring_around(cell, device, ring_width, ports)

    devices = []
    for index in range(outputs + 1):
        count = units[index] * UNIT
        suffix = "IN" if index == 0 else str(index)
        devices.append(_schematic_line(f"XM{suffix}", middles[index], "IN", "S", device, w, l, count))
        devices.append(_schematic_line(f"XC{suffix}", drains[index], "BC", middles[index], device, wc, lc, count))
    port_order = ["IN"] + drains[1:] + ["BC", "S", "B"]
    return Primitive(cell, ports, port_order, devices)
