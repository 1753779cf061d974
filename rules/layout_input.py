import sys
from pathlib import Path

import klayout.db as db

from sg13analog.layout.kit import LAYERS

# exit codes of every own check
CLEAN, VIOLATION, UNREADABLE = 0, 1, 2


class InputError(Exception):
    pass


def load(path, cell_name=None):
    """The layout in a GDS file and the cell to judge: the named one, or the only top cell."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: cannot be read as a layout ({str(error).splitlines()[0]})") from None
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path}: no cell {cell_name!r}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise InputError(f"{path}: holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise InputError(f"{path}: several top cells ({names}); name the one to check")
        cell = tops[0]
    if not has_geometry(cell):
        raise InputError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def has_geometry(cell):
    """True when a polygon, box or path lies anywhere under the cell; texts alone do not count."""
    for index in cell.layout().layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
        if not shapes.at_end():
            return True
    return False


def region(cell, name):
    """Merged shapes of one drawing layer under the cell, through every level of the hierarchy."""
    layout = cell.layout()
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def count(number, word, plural=None):
    return f"{number} {word if number == 1 else plural or word + 's'}"


def place(point):
    """A point in um (klayout.db.DPoint), to 1 nm."""
    return f"({point.x:.3f}, {point.y:.3f})"


def run(check, description, argv=None):
    """Command line of a check: FILE.gds [CELL]; the check returns its violation lines and summary."""
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2:
        print(f"usage: python {description}.py FILE.gds [CELL]", file=sys.stderr)
        return UNREADABLE
    try:
        layout, cell = load(*argv)
        lines, summary, failed = check(cell)
    except InputError as error:
        print(f"{description}: {error}", file=sys.stderr)
        return UNREADABLE
    for line in lines:
        print(line)
    print(f"{description}: {argv[0]} cell {cell.name}: {summary}")
    return VIOLATION if failed else CLEAN
