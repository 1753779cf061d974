import sys
from pathlib import Path

import klayout.db as db

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from sg13analog.layout import (  # noqa: E402
    cap_array, cascode_mirror, diff_pair, label, mirror, new_layout, resistor_ladder, write_gds,
)

GDS = root / "build" / "gds"
SCHEMATICS = root / "build" / "schematics"

# input pair of the OTA, and an NMOS pair of the same size
PAIRS = {
    "pair_pmos": dict(device="sg13_lv_pmos", w=2.5, l=0.5, fingers=8, dummies=1),
    "pair_nmos": dict(device="sg13_lv_nmos", w=2.5, l=0.5, fingers=8, dummies=1),
}

# bias mirrors of the OTA, fed with the 20 uA reference; the cascode mirror's long devices and wide
# cascodes hold its output within 1 % from 0.5 V to VDD
MIRRORS = {
    "mirror_nmos": (mirror, dict(device="sg13_lv_nmos", w=1.0, l=1.0, fingers=4, ratios=[1, 4])),
    "cascode_mirror_nmos": (cascode_mirror, dict(device="sg13_lv_nmos", w=2.0, l=3.0, fingers=2, ratios=[2],
                                                  lc=1.0, wc=4.0)),
}

# binary-weighted array of about 50 fF units; the OTA's two Miller capacitors of about 0.25 pF,
# interleaved with a bottom plate each and no ring; an eight-step divider of 15 kohm units that
# draws about 10 uA from 1.2 V; the OTA's common-mode sense network, two rhigh units of 250 kohm by
# the kit's formula at the least width, with the dummies on a port of their own
PASSIVES = {
    "caparray_124": (cap_array, dict(w=5.75, pattern=[1, 2, 4])),
    "miller_pair": (cap_array, dict(w=9.0, pattern=[2, 2], dummies=False, split=True)),
    "ladder_8": (resistor_ladder, dict(w=1.0, l=28.25, units=8, b=1)),
    "cm_sense": (resistor_ladder, dict(w=0.5, l=20.605, units=2, b=3, ps=0.18, device="rhigh", dummy_port=True)),
}


def gallery_cell(layout, name, primitive):
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(primitive.cell.cell_index(), db.Trans()))
    label(top, primitive.ports)
    return top


def main():
    GDS.mkdir(parents=True, exist_ok=True)
    SCHEMATICS.mkdir(parents=True, exist_ok=True)
    cells = {name: (diff_pair, params) for name, params in PAIRS.items()}
    cells.update(MIRRORS)
    cells.update(PASSIVES)
    for name, (primitive_function, params) in cells.items():
        layout = new_layout()
        primitive = primitive_function(layout, **params, name=f"{name}_core")
        top = gallery_cell(layout, name, primitive)
        write_gds(top, GDS / f"{name}.gds")
        (SCHEMATICS / f"{name}.spice").write_text(primitive.spice(name))
        print(f"{name}: {top.bbox().width() * layout.dbu:.2f} x {top.bbox().height() * layout.dbu:.2f} um")


if __name__ == "__main__":
    main()
