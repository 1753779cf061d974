import klayout.db as db

from . import kit
from .draw import (BAR, MIN_FINGER_WIDTH, MIN_LENGTH, STUB, TRACK, TRACK_PITCH, VIA_REACH, Port, Primitive, box,
                   centred, contact, merged_boxes, nm, on_grid, rect, snap, via)
from .guard_ring import check_width, join_wells, ring_around

FINGER_STEP = 8


def check(device, w, l, fingers, dummies):
    if device not in kit.DEVICE_TYPES:
        raise ValueError(f"unknown device type {device!r}: use one of {', '.join(kit.DEVICE_TYPES)}")
    if w <= 0 or l <= 0:
        raise ValueError("finger width and length must be positive")
    if w < MIN_FINGER_WIDTH - 1e-9:
        raise ValueError(f"finger width {w} um is below {MIN_FINGER_WIDTH} um, where the PCell drops its contacts")
    if not on_grid(w, 0.01):
        raise ValueError(f"finger width {w} um is off the 10 nm grid, where the PCell drops its contacts")
    if l < MIN_LENGTH - 1e-9 or not on_grid(l, 0.01):
        raise ValueError(f"length {l} um must be at least {MIN_LENGTH} um and on the 10 nm grid")
    if not isinstance(fingers, int) or fingers <= 0:
        raise ValueError("fingers per device must be a positive whole number")
    if fingers % FINGER_STEP:
        raise ValueError(
            f"{fingers} fingers per device do not fit ABBA over BAAB with shared drains: "
            f"use a multiple of {FINGER_STEP}"
        )
    if not isinstance(dummies, int) or dummies < 1:
        raise ValueError("dummies per row end must be a whole number of at least 1")


def _half(layout, device_cell, w, l, fingers, dummies):
    """Upper row, its tracks and its half of the joins, drawn about the pair's centre.

    The lower row is this cell turned by 180 degrees, which puts B where A was, so the
    two halves of the pair see the same wiring.
    """
    half = layout.create_cell("diff_pair_half")
    gates = fingers + 2 * dummies
    quarter = fingers // 4

    activ = merged_boxes(device_cell, "Activ")[0]
    width_activ = activ.width() * kit.DBU
    y_first, y_second = 2 * TRACK_PITCH, TRACK_PITCH
    y_bottom = y_first + 0.35
    y_top = y_bottom + w
    y_gate_first, y_gate_second = y_top + 0.60, y_top + 0.60 + TRACK_PITCH
    offset = db.Trans(nm(-width_activ / 2) - activ.left, nm(y_bottom) - activ.bottom)
    half.insert(db.CellInstArray(device_cell.cell_index(), offset))

    gate_boxes = [item.transformed(offset) for item in merged_boxes(device_cell, "GatPoly")]
    strip_boxes = [item.transformed(offset) for item in merged_boxes(device_cell, "Metal1")]
    if len(gate_boxes) != gates or len(strip_boxes) != gates + 1:
        raise ValueError("the transistor PCell did not draw the expected gates and contacts")
    gate_x = [item.center().x * kit.DBU for item in gate_boxes]
    strip_x = [item.center().x * kit.DBU for item in strip_boxes]

    x_drain = snap(width_activ / 2 + 0.40)
    x_gate = x_drain + 0.50
    x_source = x_gate + 0.40

    def group(finger):
        return "first" if finger < quarter or finger >= 3 * quarter else "second"

    # source and drain stubs down to the channel tracks
    track_y = {"first": y_first, "second": y_second, "source": 0.0}
    for index, x in enumerate(strip_x):
        offset_index = index - dummies
        if offset_index <= 0 or offset_index >= fingers or offset_index % 2 == 0:
            net = "source"
        else:
            net = group(offset_index - 1)
        y = track_y[net]
        rect(half, "Metal1", x - STUB / 2, y - VIA_REACH, x + STUB / 2, y_bottom + 0.05)
        via(half, 1, x, y)

    # gate contacts and stubs up to the gate tracks
    pad = max(l, 0.30)
    for index, x in enumerate(gate_x):
        rect(half, "GatPoly", x - l / 2, y_top, x + l / 2, y_top + 0.16)
        centred(half, "GatPoly", x, y_top + 0.31, pad, 0.30)
        contact(half, x, y_top + 0.31)
        finger = index - dummies
        if 0 <= finger < fingers:
            y = y_gate_first if group(finger) == "first" else y_gate_second
            rect(half, "Metal1", x - STUB / 2, y_top + 0.18, x + STUB / 2, y + VIA_REACH)
            via(half, 1, x, y)

    # dummy gates tied to the outer source strips
    for outer, inner in ((0, dummies - 1), (gates, gates - dummies)):
        strip = strip_boxes[outer]
        left, right = strip.left * kit.DBU, strip.right * kit.DBU
        rect(half, "Metal1", left, y_top - 0.05, right, y_top + 0.44)
        x_inner = gate_x[inner] + (STUB / 2 if outer == 0 else -STUB / 2)
        rect(half, "Metal1", min(left, x_inner), y_top + 0.18, max(right, x_inner), y_top + 0.44)

    # horizontal tracks
    for y in (y_first, y_second):
        centred(half, "Metal2", 0, y, 2 * (x_drain + VIA_REACH), TRACK)
    centred(half, "Metal2", 0, 0, 2 * x_source, TRACK)
    for y in (y_gate_first, y_gate_second):
        centred(half, "Metal2", 0, y, 2 * (x_gate + VIA_REACH), TRACK)

    # vertical joins to the other half, which is this one turned
    rect(half, "Metal3", -x_drain - BAR / 2, -y_second - VIA_REACH, -x_drain + BAR / 2, y_first + VIA_REACH)
    via(half, 2, -x_drain, y_first)
    via(half, 2, -x_drain, -y_second)
    rect(half, "Metal3", -x_gate - BAR / 2, -y_gate_second - VIA_REACH, -x_gate + BAR / 2, y_gate_first + VIA_REACH)
    via(half, 2, -x_gate, y_gate_first)
    via(half, 2, -x_gate, -y_gate_second)

    ports = {
        "GA": Port("Metal3", box(-x_gate - BAR / 2, -y_gate_second - VIA_REACH, -x_gate + BAR / 2, y_gate_first + VIA_REACH)),
        "DA": Port("Metal3", box(-x_drain - BAR / 2, -y_second - VIA_REACH, -x_drain + BAR / 2, y_first + VIA_REACH)),
        "S": Port("Metal2", box(-x_source, -TRACK / 2, x_source, TRACK / 2)),
    }
    return half, ports


def diff_pair(layout, device, w, l, fingers, dummies=1, ring=True, ring_width=0.5, name=None):
    """Common-centroid pair, ABBA over BAAB, `fingers` of width `w` um per device."""
    check(device, w, l, fingers, dummies)
    if ring:
        check_width(ring_width)
    kit.kit_root()
    gates = fingers + 2 * dummies
    device_cell = kit.pcell(layout, kit.DEVICE_TYPES[device], model=device, w=round(gates * w, 3), l=l, ng=gates)

    cell = layout.create_cell(name or f"diff_pair_{kit.DEVICE_TYPES[device]}")
    half, half_ports = _half(layout, device_cell, w, l, fingers, dummies)
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.R180, 0, 0)))

    turn = db.Trans(db.Trans.R180, 0, 0)
    ports = {
        "GA": half_ports["GA"],
        "GB": half_ports["GA"].transformed(turn),
        "DA": half_ports["DA"],
        "DB": half_ports["DA"].transformed(turn),
        "S": half_ports["S"],
    }

    join_wells(cell, device)
    if ring:
        ring_around(cell, device, ring_width, ports)

    total = round(fingers * w, 3)
    devices = [
        f"XMA DA GA S B {device} w={total}u l={l}u ng={fingers} m=1",
        f"XMB DB GB S B {device} w={total}u l={l}u ng={fingers} m=1",
    ]
    return Primitive(cell, ports, ["GA", "GB", "DA", "DB", "S", "B"], devices)
