from dataclasses import dataclass, field

import klayout.db as db

from .kit import DBU, GRID, LAYERS, PIN_DATATYPE, TEXT_DATATYPE, layer

VIA = 0.19
CONT = 0.16
# landing pad that meets the Metal2 to Metal5 minimum area
PAD = 0.38
# via layer between metal n and n+1
VIA_LAYERS = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}
METALS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}

# smallest finger of the kit's MOS PCells that keeps its contacts
MIN_FINGER_WIDTH = 0.30
MIN_LENGTH = 0.13

# MOS row routing
TRACK = 0.24
TRACK_PITCH = 0.50
BAR = 0.24
STUB = 0.21
VIA_REACH = 0.145


def nm(value):
    return int(round(value / DBU))


def on_grid(value, step):
    return abs(round(value / step) * step - value) < 1e-9


def snap(value, step=GRID):
    return round(value / step) * step


def merged_boxes(cell, name):
    """Merged shapes of one layer under the cell, as boxes from left to right."""
    region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()
    return sorted((shape.bbox() for shape in region.each()), key=lambda item: item.left)


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


def rect(cell, name, x1, y1, x2, y2):
    shape_box = box(x1, y1, x2, y2)
    cell.shapes(layer(cell.layout(), name)).insert(shape_box)
    return shape_box


def centred(cell, name, x, y, width, height):
    return rect(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def contact(cell, x, y):
    return centred(cell, "Cont", x, y, CONT, CONT)


def via(cell, level, x, y):
    """A single via between metal `level` and the one above, without its landing metal."""
    return centred(cell, VIA_LAYERS[level], x, y, VIA, VIA)


def via_stack(cell, x, y, bottom, top):
    """Vias from metal `bottom` up to metal `top`, with a landing pad on every metal between."""
    if not 1 <= bottom < top <= len(METALS):
        raise ValueError(f"no via stack from Metal{bottom} to Metal{top}")
    for level in range(bottom, top + 1):
        centred(cell, METALS[level], x, y, PAD, PAD)
    for level in range(bottom, top):
        via(cell, level, x, y)


def strap(cell, level, x1, y1, x2, y2):
    return rect(cell, METALS[level], x1, y1, x2, y2)


@dataclass
class Port:
    layer: str
    box: db.Box

    def transformed(self, trans):
        return Port(self.layer, self.box.transformed(trans))


@dataclass
class Primitive:
    cell: db.Cell
    ports: dict
    port_order: list
    devices: list = field(default_factory=list)

    def spice(self, name=None):
        name = name or self.cell.name
        lines = [f".subckt {name} {' '.join(self.port_order)}"]
        lines += self.devices
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"


def label(cell, ports):
    """Pin shape and text for every port, in the given (top) cell."""
    layout = cell.layout()
    for name, port in ports.items():
        number, _ = LAYERS[port.layer]
        cell.shapes(layout.layer(number, PIN_DATATYPE)).insert(port.box)
        text = db.Text(name, db.Trans(port.box.center()))
        cell.shapes(layout.layer(number, TEXT_DATATYPE)).insert(text)


def write_gds(cell, path):
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    options.write_context_info = False
    cell.layout().write(str(path), options)
