"""The model's current in 1 um fingers against an ngspice run of the extracted mirror_nmos.

The cell is extracted with wire resistance by `signoff extract`, its input is fed 20 uA and both outputs are
held at 0.6 V (tt, 27 C). The current of OUT2 (16 fingers of 1 um, L = 1 um) is compared with 16 um times
the model's I_D/W at the simulated V(IN), for the fit in 1 um fingers and, not judged, for the reference fit
in one finger of 10 um. `python -m sg13analog.sizing.mirror_check` prints both and exits 1 when the fit in
1 um fingers differs by more than 3% or the run fails.
"""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from sg13analog.sizing import ekv, sweep

LIMIT = 0.03
CELL = "mirror_nmos"
CONFIG = "signoff/primitives.toml"
KIND = "nmos"
CORNER = "tt"
LENGTH_UM = 1.0
FINGER_UM = 1.0
OUT2_WIDTH_UM = 16.0
INPUT_CURRENT = 20e-6
SUPPLY = 1.2
HOLD = 0.6
LAYOUT = Path("build") / "gds" / f"{CELL}.gds"
EXTRACTED = Path("build") / "extracted" / f"{CELL}.spice"
NETLIST = sweep.ROOT / EXTRACTED
RUNS = sweep.ROOT / "build" / "mirror_check"
FIGURES = ("v_in", "i_out2")
REFERENCE = "reference"


class CheckError(Exception):
    pass


def extract(root=sweep.ROOT):
    """Runs signoff's extraction of the cell with wire resistance; returns the netlist it wrote."""
    root = Path(root)
    if not (root / LAYOUT).is_file():
        raise CheckError(f"{root / LAYOUT} is missing; make gallery builds it")
    signoff = shutil.which("signoff")
    if not signoff:
        raise CheckError("signoff is not on PATH, so the cell cannot be extracted")
    done = subprocess.run([signoff, "extract", CONFIG, CELL], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise CheckError(f"signoff extract {CONFIG} {CELL} failed (exit {done.returncode}):\n"
                         f"{(done.stdout + done.stderr).strip()}")
    netlist = root / EXTRACTED
    if not netlist.is_file():
        raise CheckError(f"signoff extract wrote no {netlist}")
    return netlist


def deck(netlist=NETLIST):
    process, temp = sweep.CORNERS[CORNER]
    return "\n".join([
        f"extracted {CELL} at {CORNER}, {INPUT_CURRENT * 1e6:g} uA in, outputs at {HOLD:g} V",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp:g}",
        f'.include "{Path(netlist).resolve()}"',
        f"vsupply vdd 0 {SUPPLY:g}",
        f"iin vdd in {INPUT_CURRENT:g}",
        f"xmirror in out1 out2 0 0 {CELL}",
        f"vout1 out1 0 {HOLD:g}",
        f"vout2 out2 0 {HOLD:g}",
        ".control",
        "set num_threads=1",
        "op",
        "let v_in = v(in)",
        # the sunk current leaves the source's positive node, so its sign is turned and a reversed current
        # stays negative
        "let i_out2 = -i(vout2)",
        "print v_in",
        "print i_out2",
        ".endc",
        ".end",
        "",
    ])


def run_op(netlist=NETLIST, runs=RUNS, pdk_root=None):
    """The operating-point figures of the cell: {'v_in': volts, 'i_out2': amperes}."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"no extracted netlist at {netlist}")
    return sweep.run_figures(Path(runs), "op.sp", deck(netlist), set(FIGURES), CheckError, pdk_root)


def parse(text, where):
    return sweep.printed_figures(text, set(FIGURES), where, CheckError)


def compare(figures):
    """Rows (fit, predicted current, simulated current, relative difference), in amperes; the fit in 1 um
    fingers comes first and the reference fit second."""
    v_in, i_out2 = figures["v_in"], figures["i_out2"]
    if not i_out2 > 0:
        raise CheckError(f"i_out2 is {i_out2:g} A, not a positive current into OUT2")
    if not 0 < v_in < SUPPLY:
        raise CheckError(f"v_in is {v_in:g} V, outside 0 to {SUPPLY:g} V")
    rows = []
    for name, finger_um in ((f"{FINGER_UM:g} um fingers", FINGER_UM), (REFERENCE, sweep.REF_FINGER_UM)):
        p = ekv.model(KIND, CORNER, LENGTH_UM, finger_um=finger_um)
        predicted = OUT2_WIDTH_UM * float(ekv.id_per_w(p, v_in))
        rows.append((name, predicted, i_out2, i_out2 / predicted - 1.0))
    return rows


def failures(rows, limit=LIMIT):
    """Judged rows whose difference is above the limit; the reference row is information."""
    return [row for row in rows if row[0] != REFERENCE and not abs(row[3]) <= limit]


def report(figures, rows):
    lines = [f"{CELL} {CORNER}: v_in = {figures['v_in']:.4f} V, i_out2 = {figures['i_out2'] * 1e6:.3f} uA"]
    for name, predicted, simulated, difference in rows:
        label = "reference fit (one finger of 10 um, not judged)" if name == REFERENCE else f"fit in {name}"
        lines.append(f"{label}: {OUT2_WIDTH_UM:g} um x I_D/W = {predicted * 1e6:.3f} uA, "
                     f"difference {100 * difference:+.2f}%")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model in 1 um fingers against the extracted mirror_nmos")
    parser.add_argument("--runs", type=Path, default=RUNS)
    arguments = parser.parse_args(argv)
    try:
        figures = run_op(extract(), arguments.runs)
        rows = compare(figures)
    except (CheckError, sweep.SweepError) as error:
        print(f"{CELL}: FAILED: {error}")
        failed = True
    else:
        print("\n".join(report(figures, rows)))
        failed = bool(failures(rows))
    print(f"mirror_check: {'FAIL' if failed else 'PASS'} (limit {100 * LIMIT:g}%)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
