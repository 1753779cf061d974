import sys
from dataclasses import dataclass
from pathlib import Path

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import klayout.db as db  # noqa: E402

from rules.layout_input import count, place, region, run  # noqa: E402

RING_FOR = {"NMOS": "ptap", "PMOS": "ntap"}
SIDES = ("left", "bottom", "right", "top")


@dataclass
class Ring:
    kind: str
    polygon: db.Polygon
    hole: db.Region
    hole_area: int


LAYERS = ("Activ", "GatPoly", "pSD", "NWell", "nSDBlock", "PWellBlock", "Cont")


def materials(layers):
    """Diffusion outside the gates, sorted by implant and well."""
    diffusion = layers["Activ"] - layers["GatPoly"]
    psd = layers["pSD"]
    nwell = layers["NWell"]
    nplus = diffusion - psd - layers["nSDBlock"]
    pplus = diffusion & psd
    return {
        "ptap": (pplus - nwell - layers["PWellBlock"]).merged(),
        "ntap": (nplus & nwell).merged(),
        "NMOS": (nplus - nwell).merged(),
        "PMOS": (pplus & nwell).merged(),
    }


def closed_rings(taps):
    rings = []
    for kind in ("ptap", "ntap"):
        for polygon in taps[kind].each():
            for index in range(polygon.holes()):
                hole = db.Polygon(list(polygon.each_point_hole(index)))
                rings.append(Ring(kind, polygon, db.Region(hole), hole.area()))
    return rings


def uncontacted_sides(ring, contacts):
    """Sides of the ring, beside its hole's bounding box, that hold no contact on the ring's diffusion."""
    outer = ring.polygon.bbox()
    inner = ring.hole.bbox()
    strips = {
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
    }
    on_ring = contacts & db.Region(ring.polygon)
    return [side for side in SIDES if on_ring.interacting(db.Region(strips[side])).is_empty()]


def judge(device, island, extent, rings, taps, contacts, nwell, activ):
    """What is wrong with one transistor's ring, or None."""
    wanted = RING_FOR[device]
    around = [ring for ring in rings if (island - ring.hole).is_empty()]
    if not around:
        if any(island.bbox().inside(tap.bbox()) for kind in ("ptap", "ntap") for tap in taps[kind].each()):
            return "its tap ring is not closed around it"
        return "lies in no tap ring"

    ring = min(around, key=lambda item: item.hole_area)
    if ring.kind != wanted:
        return f"its innermost ring is an {ring.kind} ring, and an {device} needs a {wanted} ring"
    # a gate drawn onto the ring notches the ring's diffusion, and the notch opens into the hole
    if not (extent - ring.hole).is_empty() or not (extent & activ.interacting(db.Region(ring.polygon))).is_empty():
        return f"reaches past the inner edge of its {ring.kind} ring"
    others = [other for other in rings if other is not ring and (db.Region(other.polygon) - ring.hole).is_empty()]
    if others:
        return (f"its {ring.kind} ring also holds {count(len(others), 'other ring')}, "
                "so the transistor has no ring of its own")
    if device == "PMOS" and (nwell.interacting(island) & db.Region(ring.polygon)).is_empty():
        return "its ntap ring lies in another NWell"
    missing = uncontacted_sides(ring, contacts)
    if missing:
        return f"its {ring.kind} ring has no contact on its {' and '.join(missing)} side{'s' if len(missing) > 1 else ''}"
    return None


def check(cell):
    dbu = cell.layout().dbu
    layers = {name: region(cell, name) for name in LAYERS}
    activ, gatpoly, contacts, nwell = (layers[name] for name in ("Activ", "GatPoly", "Cont", "NWell"))
    channels = activ & gatpoly
    diffusion = materials(layers)
    taps = {kind: diffusion[kind] for kind in ("ptap", "ntap")}
    rings = closed_rings(taps)

    found = []
    devices = {"NMOS": 0, "PMOS": 0}
    for polygon in activ.interacting(channels).each():
        island = db.Region(polygon)
        kinds = [kind for kind in ("NMOS", "PMOS") if not (diffusion[kind] & island).is_empty()]
        where = place(polygon.bbox().center().to_dtype(dbu))
        if len(kinds) == 2:
            found.append((polygon.bbox().center(), f"transistor at {where} um has source and drain diffusion of both types"))
            continue
        if not kinds:
            gate = (channels & island).bbox().center()
            found.append((gate, f"gate at {place(gate.to_dtype(dbu))} um lies on tap diffusion (N+ in NWell or P+ "
                                                   "outside NWell), a transistor in the wrong well or GatPoly across a tap"))
            continue
        device = kinds[0]
        devices[device] += 1
        extent = island + gatpoly.interacting(channels & island)
        problem = judge(device, island, extent, rings, taps, contacts, nwell, activ)
        if problem:
            found.append((polygon.bbox().center(), f"{device} at {where} um: {problem}"))

    lines = [f"guard ring: {text}" for _, text in sorted(found, key=lambda item: (item[0].x, item[0].y))]
    total = devices["NMOS"] + devices["PMOS"]
    summary = (f"{count(total, 'MOS area')} ({devices['NMOS']} NMOS, {devices['PMOS']} PMOS), "
               f"{count(len(rings), 'closed tap ring')}, {count(len(lines), 'violation')}")
    return lines, summary, bool(lines)


if __name__ == "__main__":
    sys.exit(run(check, "guard_ring"))
