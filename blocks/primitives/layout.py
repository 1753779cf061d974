import sys
from pathlib import Path

import klayout.db as db

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from sg13analog.layout import diff_pair, label, new_layout, write_gds  # noqa: E402

GDS = root / "build" / "gds"
SCHEMATICS = root / "build" / "schematics"

# input pair of the OTA, and an NMOS pair of the same size
PAIRS = {
    "pair_pmos": dict(device="sg13_lv_pmos", w=2.5, l=0.5, fingers=8, dummies=1),
    "pair_nmos": dict(device="sg13_lv_nmos", w=2.5, l=0.5, fingers=8, dummies=1),
}


def gallery_cell(layout, name, primitive):
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(primitive.cell.cell_index(), db.Trans()))
    label(top, primitive.ports)
    return top


def main():
    GDS.mkdir(parents=True, exist_ok=True)
    SCHEMATICS.mkdir(parents=True, exist_ok=True)
    for name, params in PAIRS.items():
        layout = new_layout()
        primitive = diff_pair(layout, **params)
        top = gallery_cell(layout, name, primitive)
        write_gds(top, GDS / f"{name}.gds")
        (SCHEMATICS / f"{name}.spice").write_text(primitive.spice(name))
        print(f"{name}: {top.bbox().width() * layout.dbu:.2f} x {top.bbox().height() * layout.dbu:.2f} um")


if __name__ == "__main__":
    main()
