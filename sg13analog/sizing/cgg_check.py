"""Cgg and Cgd of the capacitance tables against the imaginary gate current of an ngspice AC run.

Each device is biased at tt with |VGS| = |VDS| = 0.6 V, a point of the committed sweeps: both types at
L = 0.3 um in one finger of 10 um and in four fingers of 1 um, and the nmos at L = 3 um in four fingers of
1 um. Each is run twice at 1 MHz: with the AC source on the gate, Cgg = -Im(I_G)/omega, and with it on the
drain, Cgd = Im(I_G)/omega. `python -m sg13analog.sizing.cgg_check` prints both beside the tables' values
and exits 1 when either differs by more than 5% or a run fails.
"""

import argparse
import sys
from pathlib import Path

from sg13analog.sizing import caps, sweep

LIMIT = 0.05
CORNER = "tt"
BIAS_VGS = 0.6
BIAS_VDS = 0.6
FREQUENCY = 1e6
FIGURES = {"cgg_ac", "cgd_ac"}
DEVICES = tuple(sweep.Device(kind, CORNER, length_um, finger_um) for kind, length_um, finger_um in (
    ("nmos", sweep.REF_LENGTH_UM, sweep.REF_FINGER_UM), ("nmos", sweep.REF_LENGTH_UM, 1.0),
    ("pmos", sweep.REF_LENGTH_UM, sweep.REF_FINGER_UM), ("pmos", sweep.REF_LENGTH_UM, 1.0), ("nmos", 3.0, 1.0)))
RUNS = sweep.ROOT / "build" / "cgg_check"


class CheckError(Exception):
    pass


def deck(device):
    model = device.model
    sign = -1 if device.kind == "pmos" else 1
    size = sweep.instance_size(device)
    return "\n".join([
        f"gate current of {model} {size} at {device.corner}",
        f".lib cornerMOSlv.lib mos_{device.process}",
        f".temp {device.temp:g}",
        f"vg g 0 dc {sign * BIAS_VGS:g} ac 1",
        f"vd d 0 dc {sign * BIAS_VDS:g} ac 0",
        f"xm d g 0 0 {model} {size}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let cgg_ac = -imag(i(vg))/(2*pi*real(frequency))",
        "print cgg_ac",
        "alter vg ac=0",
        "alter vd ac=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let cgd_ac = imag(i(vg))/(2*pi*real(frequency))",
        "print cgd_ac",
        ".endc",
        ".end",
        "",
    ])


def run_ac(device, runs=RUNS, pdk_root=None):
    """The AC figures of one device in farads: {'cgg_ac': ..., 'cgd_ac': ...}."""
    return sweep.run_figures(Path(runs) / device.name, "ac.sp", deck(device), FIGURES, CheckError, pdk_root)


def parse(text, where):
    return sweep.printed_figures(text, FIGURES, where, CheckError)


def compare(device, figures, folder=sweep.CASES):
    """Rows (name, table value, AC value, relative difference) for one device, in farads."""
    table = caps.capacitances(device.kind, device.corner, device.length_um, BIAS_VGS, BIAS_VDS,
                              finger_um=device.finger_um, folder=folder)
    width = device.width_um
    rows = []
    for name in ("cgg", "cgd"):
        ac = figures[f"{name}_ac"]
        value = float(table[name]) * width
        if not ac > 0:
            raise CheckError(f"{device.name}: the AC {name} is {ac:g} F, not positive")
        rows.append((name, value, ac, value / ac - 1.0))
    intrinsic = float(table["cgg_intrinsic"]) * width
    rows.append(("cgg_intrinsic", intrinsic, figures["cgg_ac"], intrinsic / figures["cgg_ac"] - 1.0))
    return rows


def failures(rows, limit=LIMIT):
    """Judged rows (cgg, cgd) whose difference is above the limit; the intrinsic row is information."""
    return [row for row in rows if row[0] != "cgg_intrinsic" and not abs(row[3]) <= limit]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cgg and Cgd of the tables against an AC run")
    parser.add_argument("--sweeps", type=Path, default=sweep.CASES)
    arguments = parser.parse_args(argv)
    failed = False
    for device in DEVICES:
        label = f"{device.kind} L = {device.length_um:g} um in {device.finger_um:g} um fingers"
        try:
            rows = compare(device, run_ac(device), arguments.sweeps)
        except (CheckError, sweep.SweepError) as error:
            print(f"{label}: FAILED: {error}")
            failed = True
            continue
        for name, value, ac, difference in rows:
            note = " (operating-point cgg alone, not judged)" if name == "cgg_intrinsic" else ""
            print(f"{label} {device.corner} |VGS| = {BIAS_VGS:g} V |VDS| = {BIAS_VDS:g} V: {name} table "
                  f"{value * 1e15:.3f} fF, AC {ac * 1e15:.3f} fF, difference {100 * difference:+.2f}%{note}")
        if failures(rows):
            failed = True
    print(f"cgg_check: {'FAIL' if failed else 'PASS'} (limit {100 * LIMIT:g}%)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
