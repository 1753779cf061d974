"""The device model against finger width: how far a device drawn in 1, 2 or 4 um fingers stands from the
same device in one finger of 10 um, in VGS and current per micron at equal gm/ID, in gate capacitance per
micron and in Early voltage, and how well each width's own fit holds. `python -m
sg13analog.sizing.finger_width` prints the tables in Markdown.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from sg13analog.sizing import caps, ekv, sweep

TABLE_CORNER = "tt"
GM_ID_POINTS = (8.0, 12.0, 16.0)
CAP_BIAS = 0.6
EARLY_GM_ID = 12.0
EARLY_VDS = (0.3, 0.6)


@dataclass(frozen=True)
class Shift:
    """A narrow-finger device against the 10 um finger at one gm/ID: VGS in V and the relative current per
    micron."""
    vgs: float
    current: float


def shift(kind, corner, length_um, finger_um, gm_id, folder=sweep.CASES):
    points = []
    for finger in (sweep.REF_FINGER_UM, finger_um):
        p = ekv.model(kind, corner, length_um, finger_um=finger, folder=folder)
        vgs = ekv.vgs_at_gm_id(p, gm_id)
        points.append((vgs, float(ekv.id_per_w(p, vgs))))
    (reference_vgs, reference_current), (vgs, current) = points
    return Shift(vgs - reference_vgs, current / reference_current - 1.0)


def largest(records, field):
    """The (label, Shift) record of the largest magnitude of one field; the first of equal ones."""
    records = list(records)
    if not records:
        raise ValueError("no shifts to compare")
    return max(records, key=lambda record: abs(getattr(record[1], field)))


def fit_errors(kind, finger_um, corners=sweep.CORNERS, lengths=None, folder=sweep.CASES):
    """Per quantity, the largest design-region error of the fits of one type and finger width over the
    corners and lengths (without lengths, every swept length of the type), as (label, Error)."""
    records = {quantity: [] for quantity in ekv.QUANTITIES}
    for corner in corners:
        for length in sweep.swept_lengths(kind, lengths):
            p = ekv.model(kind, corner, length, finger_um=finger_um, folder=folder)
            curve = ekv.curve_from_sweep(sweep.load(kind, corner, length, finger_um=finger_um, folder=folder))
            for quantity, error in ekv.region_errors(p, curve).items():
                records[quantity].append((f"{corner} L={length:g}", error))
    return {quantity: ekv.largest(found) for quantity, found in records.items()}


# tables

def shift_table(folder=sweep.CASES, corner=TABLE_CORNER):
    fingers = sweep.NARROW_FINGERS_UM
    header = ["type", "L (um)", "gm/ID (1/V)"]
    for finger in fingers:
        header += [f"dVGS {finger:g} um (mV)", f"dI/W {finger:g} um"]
    header += ["largest dVGS, all corners", "largest dI/W, all corners"]
    rows = []
    for kind in sweep.TYPES:
        for length in sweep.LENGTHS_UM[kind]:
            for gm_id in GM_ID_POINTS:
                row = [kind, f"{length:g}", f"{gm_id:g}"]
                for finger in fingers:
                    moved = shift(kind, corner, length, finger, gm_id, folder)
                    row += [f"{1e3 * moved.vgs:+.1f}", f"{100 * moved.current:+.1f}%"]
                everywhere = [(f"{other} in {finger:g} um", shift(kind, other, length, finger, gm_id, folder))
                              for other in sweep.CORNERS for finger in fingers]
                label, moved = largest(everywhere, "vgs")
                row.append(f"{1e3 * moved.vgs:+.1f} mV ({label})")
                label, moved = largest(everywhere, "current")
                row.append(f"{100 * moved.current:+.1f}% ({label})")
                rows.append(row)
    return header, rows


def capacitance_table(folder=sweep.CASES, corner=TABLE_CORNER):
    header = ["type", "L (um)"]
    for finger in sweep.FINGERS_UM:
        header += [f"Cgg/W {finger:g} um", f"Cgd/W {finger:g} um"]
    rows = []
    for kind in sweep.TYPES:
        for length in sweep.LENGTHS_UM[kind]:
            row = [kind, f"{length:g}"]
            for finger in sweep.FINGERS_UM:
                values = caps.capacitances(kind, corner, length, CAP_BIAS, CAP_BIAS, finger_um=finger, folder=folder)
                row += [f"{1e15 * float(values['cgg']):.3f}", f"{1e15 * float(values['cgd']):.3f}"]
            rows.append(row)
    return header, rows


def early_table(folder=sweep.CASES, corner=TABLE_CORNER):
    header = ["type", "L (um)"] + [f"V_A {finger:g} um at {vds:g} V" for finger in sweep.FINGERS_UM
                                   for vds in EARLY_VDS]
    rows = []
    for kind in sweep.TYPES:
        for length in sweep.LENGTHS_UM[kind]:
            rows.append([kind, f"{length:g}"] + [
                f"{ekv.early_voltage(kind, corner, length, EARLY_GM_ID, vds, finger_um=finger, folder=folder):.2f}"
                for finger in sweep.FINGERS_UM for vds in EARLY_VDS])
    return header, rows


def error_table(folder=sweep.CASES):
    header = ["type", "finger (um)"] + [f"{ekv.LABELS[quantity]}" for quantity in ekv.QUANTITIES]
    rows = []
    for kind in sweep.TYPES:
        for finger in sweep.FINGERS_UM:
            worst = fit_errors(kind, finger, folder=folder)
            rows.append([kind, f"{finger:g}"] + [f"{100 * worst[quantity][1].value:.2f}% ({worst[quantity][0]})"
                                                 for quantity in ekv.QUANTITIES])
    return header, rows


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="the device model against finger width")
    parser.add_argument("--sweeps", type=Path, default=sweep.CASES, help="folder of the sweep CSV files")
    arguments = parser.parse_args(argv)
    tables = (
        (f"VGS and current per micron at equal gm/ID against the 10 um finger, {TABLE_CORNER}, |VDS| = "
         f"{sweep.FIT_VDS:g} V", shift_table),
        (f"Cgg/W and Cgd/W in fF/um at |VGS| = |VDS| = {CAP_BIAS:g} V, {TABLE_CORNER}", capacitance_table),
        (f"Early voltage in V at gm/ID = {EARLY_GM_ID:g} 1/V, {TABLE_CORNER}", early_table),
        ("largest design-region error of the fits over the corners and lengths", error_table),
    )
    lines = []
    try:
        for title, table in tables:
            lines += [title, ""] + markdown(*table(arguments.sweeps)) + [""]
    except (sweep.SweepError, ValueError) as error:
        print(f"finger_width: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines).rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
