import math

import klayout.db as db

from . import kit
from .draw import Port, Primitive, box, contact, nm, on_grid, snap

KINDS = ("ptap", "ntap")
MIN_WIDTH = 0.30
CONT_PITCH = 0.36
PSD_ENCLOSURE = 0.10
NWELL_ENCLOSURE = 0.24
# space between a primitive's shapes and the inner edge of its ring
RING_MARGIN = 0.50


def _row(start, stop, pitch):
    """Contact centres from start to stop, centred in the span, on the 5 nm grid."""
    if stop < start:
        return []
    count = int(math.floor((stop - start) / pitch + 1e-9)) + 1
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [round(round((first + index * pitch) / kit.GRID) * kit.GRID, 3) for index in range(count)]


def check_width(width):
    if width <= 0:
        raise ValueError("the ring width must be positive")
    if width < MIN_WIDTH - 1e-9:
        raise ValueError(f"ring width {width} um is below {MIN_WIDTH} um, the least that holds a contact")
    if not on_grid(width, 0.01):
        raise ValueError(f"ring width {width} um is off the 10 nm grid")


def check(kind, inner, width):
    if kind not in KINDS:
        raise ValueError(f"unknown guard ring kind {kind!r}: use ptap or ntap")
    x1, y1, x2, y2 = inner
    if x2 <= x1 or y2 <= y1:
        raise ValueError("the ring's inner box must have a positive width and height")
    check_width(width)
    if not all(on_grid(value, kit.GRID) for value in inner):
        raise ValueError("the ring's inner box must be on the 5 nm grid")


def guard_ring(layout, kind, inner, width=0.5, net="B", name=None):
    """Closed tap ring around `inner` (x1, y1, x2, y2 in um) with contacts and Metal1 all round."""
    check(kind, inner, width)
    kit.kit_root()
    x1, y1, x2, y2 = inner
    cell = layout.create_cell(name or f"{kind}_ring")
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)

    ring = db.Region(box(*outer)) - db.Region(box(*inner))
    cell.shapes(kit.layer(layout, "Activ")).insert(ring)
    cell.shapes(kit.layer(layout, "Metal1")).insert(ring)

    # implant or well
    if kind == "ptap":
        grown = db.Region(box(*outer)).sized(nm(PSD_ENCLOSURE)) - db.Region(box(*inner)).sized(-nm(PSD_ENCLOSURE))
        cell.shapes(kit.layer(layout, "pSD")).insert(grown)
    else:
        cell.shapes(kit.layer(layout, "NWell")).insert(db.Region(box(*outer)).sized(nm(NWELL_ENCLOSURE)))

    # contacts, top and bottom rows run into the corners
    half = width / 2
    xs = _row(outer[0] + half, outer[2] - half, CONT_PITCH)
    for y in (outer[1] + half, outer[3] - half):
        for x in xs:
            contact(cell, x, y)
    ys = _row(outer[1] + half + CONT_PITCH, outer[3] - half - CONT_PITCH, CONT_PITCH)
    for x in (outer[0] + half, outer[2] - half):
        for y in ys:
            contact(cell, x, y)

    ports = {net: Port("Metal1", box(outer[0], outer[1], outer[2], outer[1] + width))}
    return Primitive(cell, ports, [net])


def join_wells(cell, device):
    """One NWell box over every PMOS device of the cell, so that no gap is left between rows or units."""
    if device != "sg13_lv_pmos":
        return
    layout = cell.layout()
    wells = db.Region(cell.begin_shapes_rec(kit.layer(layout, "NWell")))
    cell.shapes(kit.layer(layout, "NWell")).insert(wells.bbox())


def ring_around(cell, device, width, ports):
    """Tap ring of the device's substrate type around everything drawn in the cell, as port B."""
    layout = cell.layout()
    extent = db.Region()
    for name in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3"):
        extent += db.Region(cell.begin_shapes_rec(kit.layer(layout, name)))
    inner = extent.bbox()
    x1, y1, x2, y2 = (snap(value * kit.DBU) for value in (inner.left, inner.bottom, inner.right, inner.top))
    inner_um = (x1 - RING_MARGIN, y1 - RING_MARGIN, x2 + RING_MARGIN, y2 + RING_MARGIN)
    kind = "ntap" if device == "sg13_lv_pmos" else "ptap"
    ring = guard_ring(layout, kind, inner_um, width, net="B", name=f"{cell.name}_ring")
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    ports["B"] = ring.ports["B"]
