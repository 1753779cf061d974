import os
import sys
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"
DBU = 0.001
GRID = 0.005

# (layer, datatype) of the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSDBlock": (7, 21),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Metal2": (10, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWellBlock": (46, 21),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

DEVICE_TYPES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

_loaded = None


def kit_root(kit=KIT, pdk_root=None):
    if kit != KIT:
        raise ValueError(f"unknown kit {kit!r}: only {KIT} is supported")
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the ihp-sg13g2 kit cannot be found")
    path = Path(root) / kit
    klayout_dir = path / "libs.tech" / "klayout" / "python"
    if not (klayout_dir / "sg13g2_pycell_lib").is_dir():
        raise ValueError(f"no {kit} kit with KLayout PCells under PDK_ROOT={root}")
    return path


def load_pcells(kit=KIT, pdk_root=None):
    """Registers the kit's SG13_dev PCell library in this process."""
    global _loaded
    root = kit_root(kit, pdk_root)
    if _loaded is not None:
        return _loaded
    python_dir = root / "libs.tech" / "klayout" / "python"
    for entry in (python_dir / "pycell4klayout-api" / "source" / "python", python_dir):
        if str(entry) not in sys.path:
            sys.path.insert(0, str(entry))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise ValueError(f"the kit's {LIBRARY} PCell library did not register")
    _loaded = library
    return library


def new_layout(kit=KIT, pdk_root=None):
    load_pcells(kit, pdk_root)
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


def layer(layout, name, datatype=None):
    number, default_datatype = LAYERS[name]
    return layout.layer(number, default_datatype if datatype is None else datatype)


def pcell(layout, name, **params):
    """One variant of a kit PCell; sizes in um are passed as the kit's strings."""
    values = {}
    for key, value in params.items():
        if isinstance(value, float) and key in ("w", "l", "ws"):
            values[key] = f"{value:.3f}u"
        else:
            values[key] = str(value)
    cell = layout.create_cell(name, LIBRARY, values)
    if cell is None:
        raise ValueError(f"the kit has no PCell {name!r}")
    return cell
