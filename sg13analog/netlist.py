"""xschem netlists of the project's schematics and testbenches, with the sizes of the design point, held to the
rules that signoff does not make itself."""

import argparse
import fcntl
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

LOCK = Path("build/xschem.lock")
RCFILE = Path("ihp-sg13g2/libs.tech/xschem/xschemrc")

# text that only a netlist with a size missing from the Tcl array, or an unevaluated attribute, carries;
# xschem writes l=? for a missing entry and still exits 0
UNRESOLVED = ("=?", "tcleval", "$::")


class NetlistError(Exception):
    pass


def _statements(text):
    """The deck's lines with comments dropped and continuation lines joined, each with its line number."""
    result = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and result:
            result[-1] = (result[-1][0], result[-1][1] + " " + stripped[1:])
        else:
            result.append((number, stripped))
    return result


def check_unresolved(text):
    for number, line in enumerate(text.splitlines(), start=1):
        for mark in UNRESOLVED:
            if mark in line:
                raise NetlistError(f"line {number} holds {mark!r}, so a size was not read from the design point: "
                                   f"{line.strip()}")


def check_block(text, cell):
    check_unresolved(text)
    names = [line.split()[1].lower() for _, line in _statements(text)
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if cell.lower() not in names:
        raise NetlistError(f"the netlist defines no subcircuit {cell}")


def check_bench(text, cell):
    """A testbench deck must instantiate the cell at its top level and keep .control out of every .subckt."""
    check_unresolved(text)
    depth, instances = 0, 0
    for number, line in _statements(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"line {number}: .ends without .subckt")
        elif word == ".control" and depth:
            raise NetlistError(f"line {number}: the .control block lies inside a .subckt, so the deck measures "
                               f"nothing at its top level")
        elif word.startswith("x") and not depth:
            nodes = [token for token in line.split()[1:] if "=" not in token]
            if nodes and nodes[-1].lower() == cell.lower():
                instances += 1
    if depth:
        raise NetlistError("a .subckt is not closed")
    if not instances:
        raise NetlistError(f"the deck has no top-level instance of {cell}")


def xschem_command(schematic, sizes, out_folder, subckt):
    xschem = shutil.which("xschem")
    if not xschem:
        raise NetlistError("xschem is not on PATH; it netlists the schematics and testbenches")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set, so the kit's xschemrc cannot be found")
    rcfile = Path(pdk_root) / RCFILE
    if not rcfile.is_file():
        raise NetlistError(f"{rcfile} is missing")
    script = f"set undo_type memory; set top_is_subckt {1 if subckt else 0}; source {Path(sizes).resolve()}"
    return [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", script, "-o", str(out_folder),
            str(Path(schematic).resolve())]


def run_xschem(schematic, sizes, out_folder, subckt):
    """Netlists one schematic into out_folder and returns the netlist's text."""
    if not Path(sizes).is_file():
        raise NetlistError(f"{sizes} is missing; python -m sg13analog.sizing.xschem_sizes writes it")
    command = xschem_command(schematic, sizes, out_folder, subckt)
    # symbols of the project's own are named from the project's root, which is the current folder
    root = Path.cwd()
    environment = dict(os.environ, XSCHEM_USER_LIBRARY_PATH=str(root), PDK="ihp-sg13g2")

    # xschem runs started together can exit without a netlist, so they take turns
    LOCK.parent.mkdir(parents=True, exist_ok=True)
    with open(LOCK, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = subprocess.run(command, cwd=root, env=environment, capture_output=True, text=True)
    netlist = Path(out_folder) / (Path(schematic).stem + ".spice")
    if done.returncode != 0:
        raise NetlistError(f"xschem exited with {done.returncode} on {schematic}: {done.stderr.strip()[-500:]}")
    if not netlist.is_file():
        raise NetlistError(f"xschem wrote no netlist for {schematic}")
    return netlist.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="netlist of a schematic or testbench with the design's sizes")
    parser.add_argument("schematic", type=Path)
    parser.add_argument("--sizes", type=Path, required=True, help="Tcl file that sets the size array")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--bench", metavar="CELL", help="netlist a testbench that must instantiate CELL")
    arguments = parser.parse_args(argv)

    arguments.out.unlink(missing_ok=True)
    try:
        if not arguments.schematic.is_file():
            raise NetlistError(f"{arguments.schematic} is missing")
        LOCK.parent.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(prefix="netlist.", dir=LOCK.parent) as folder:
            text = run_xschem(arguments.schematic, arguments.sizes, folder, subckt=not arguments.bench)
        if arguments.bench:
            check_bench(text, arguments.bench)
        else:
            check_block(text, arguments.schematic.stem)
    except NetlistError as error:
        print(f"netlist: {arguments.schematic}: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    partial = arguments.out.with_name(arguments.out.name + ".partial")
    partial.write_text(text)
    os.replace(partial, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
