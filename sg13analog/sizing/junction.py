"""Drain-to-bulk junction capacitance of the kit's low-voltage MOSFETs against reverse bias, which the OTA's
pole estimates read for the first-stage output and the output nodes.

The kit's PSP model (SWJUNEXP = 0) splits the drain junction into a bottom part over the drain area AD, a
part along the gate edge and a part along the rest of the perimeter PD, which faces the STI. It reports the
three as cjdbot, cjdgat and cjdsti. The gate edge is the effective finger width times the finger count,
ng (W/ng - 2 WOT), and the STI edge is PD less the gate edge. Gate voltage and channel length do not enter.

Each table holds the three parts per unit of their own geometry (F/um2, F/um along the STI and F/um along
the gate) against |VDB|, read from one device whose AD and PD are given on the instance. The capacitance of
a device is then the sum of the three parts, with AD and PD from the kit's own formulas, so any finger count
can be asked for. Every run also simulates devices of the kit's own geometry in the finger widths of the
DC sweeps, odd and even finger counts and another length, and fails unless the sum matches their cjd.
"""

import math
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from sg13analog.sizing import sweep

CASES = sweep.ROOT / "tests" / "cases" / "junction"
RUNS = sweep.ROOT / "build" / "junction"

# the kit's subcircuit defaults: drain length at the end (z1) and between two gates (z2), and the
# narrowest finger that the area formulas take
Z1_UM = 0.34
Z2_UM = 0.38
WMIN_UM = 0.15

# WOT of each model card; the gate edge of the junction is the effective finger width W/ng - 2 WOT
WOT_UM = {"nmos": -0.010, "pmos": 0.015}

VDB_MAX = 1.32
VDB_STEP = 0.06

# the reference device takes AD and PD as given; they are chosen so that the STI edge is about twice the
# gate edge and every part is well above the printed precision
REFERENCE_LENGTH_UM = sweep.REF_LENGTH_UM
REFERENCE_AD_UM2 = 5.0
REFERENCE_PD_UM = 30.0

# check devices in the kit's own geometry, at another length than the reference
CHECK_FINGERS_UM = sweep.FINGERS_UM
CHECK_COUNTS = (1, 2, 5, 8)
CHECK_LENGTH_UM = 1.0
CHECK_TOLERANCE = 1e-5

FIRST_LINE = "# written by make sweeps (python -m sg13analog.sizing.junction); do not edit"
COLUMNS = ("sweep", "vgs", "vdb", "c_area", "c_sti", "c_gate")
PARTS = ("cjdbot", "cjdsti", "cjdgat")
EXTRA_KEYS = ("ad_um2", "pd_um", "finger_min_um", "finger_max_um")


@dataclass(frozen=True)
class Reference(sweep.Device):
    """The device that a table is read from: one finger of 10 um with AD and PD given."""

    @property
    def name(self):
        return f"{self.kind}_{self.corner}"


def references():
    return [Reference(kind, corner, REFERENCE_LENGTH_UM, sweep.REF_FINGER_UM)
            for kind in sweep.TYPES for corner in sweep.CORNERS]


def csv_path(kind, corner, folder=CASES):
    return Path(folder) / f"{kind}_{corner}.csv"


def sweep_plan():
    # any swept name but "vgs" tells read_table that the second column is the swept one
    return [("vdb@vgs=0", "vdb", 0.0, sweep.steps(VDB_MAX, VDB_STEP))]


# geometry

def drain_geometry(finger_um, fingers):
    """AD in um2 and PD in um as the kit's subcircuit computes them when AS is not given."""
    finger = max(finger_um, WMIN_UM)
    if fingers % 2:
        area = finger * (Z1_UM + (fingers - 1) / 2 * Z2_UM)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1_UM + (fingers - 1) / 2 * Z2_UM)
    else:
        area = finger * Z2_UM / 2 * fingers
        perimeter = (finger + Z2_UM) * fingers
    return area, perimeter


def gate_edge(kind, finger_um, fingers):
    """The junction's edge under the gate in um."""
    return fingers * (finger_um - 2 * WOT_UM[kind])


def combine(kind, finger_um, fingers, area, perimeter, c_area, c_sti, c_gate):
    edge = gate_edge(kind, finger_um, fingers)
    return c_area * area + c_sti * (perimeter - edge) + c_gate * edge


# ngspice run

def check_devices():
    return [(finger, count) for finger in CHECK_FINGERS_UM for count in CHECK_COUNTS]


def vectors(device):
    names = [f"@n.xref.n{device.model}[{part}]" for part in PARTS]
    names += [f"@n.xcheck{index}.n{device.model}[cjd]" for index, _ in enumerate(check_devices())]
    return names


def deck(device):
    sign = -1 if device.kind == "pmos" else 1
    saved = " ".join(vectors(device))
    lines = [
        f"drain junction of {device.model} at {device.corner}",
        f".lib cornerMOSlv.lib mos_{device.process}",
        f".temp {device.temp:g}",
        "vd d 0 0",
        # the subcircuit takes the geometry as given only when AS is set, so AS and PS are given as well
        f"xref d 0 0 0 {device.model} w={device.width_um:g}u l={device.length_um:g}u ng={device.fingers} "
        f"as={REFERENCE_AD_UM2:g}p ad={REFERENCE_AD_UM2:g}p ps={REFERENCE_PD_UM:g}u pd={REFERENCE_PD_UM:g}u",
    ]
    for index, (finger, count) in enumerate(check_devices()):
        lines.append(f"xcheck{index} d 0 0 0 {device.model} w={finger * count:g}u l={CHECK_LENGTH_UM:g}u ng={count}")
    points = sweep_plan()[0][3]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=7",
        f"save {saved}",
        f"dc vd 0 {sign * points[-1]:g} {sign * (points[1] - points[0]):g}",
        f"wrdata junction.txt {saved}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_data(path, device):
    """The rows of the run's data file: |VDB|, the reference's three parts and the check devices' cjd."""
    points = sweep_plan()[0][3]
    width = 1 + len(vectors(device))
    if not path.is_file():
        raise sweep.SweepError(f"ngspice wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.split():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise sweep.SweepError(f"{path}:{number}: cannot read {line!r}") from None
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise sweep.SweepError(f"{path}:{number}: expected {width} finite numbers, got {line!r}")
        rows.append([abs(values[0])] + values[1:])
    if len(rows) != len(points):
        raise sweep.SweepError(f"{path}: {len(rows)} points, expected {len(points)}")
    return rows


def per_unit(device, row):
    """The three parts of one point per unit of their own geometry."""
    bottom, sti, gate = row[1:4]
    edge = gate_edge(device.kind, device.finger_um, device.fingers)
    return bottom / REFERENCE_AD_UM2, sti / (REFERENCE_PD_UM - edge), gate / edge


def run_device(device, runs=RUNS, pdk_root=None):
    """Runs one type and corner in its own folder; returns the table rows after the check devices agree."""
    folder = Path(runs) / device.name
    sweep.run_ngspice(folder, "junction.sp", deck(device), pdk_root)
    rows = []
    for row in read_data(folder / "junction.txt", device):
        vdb = row[0]
        parts = per_unit(device, row)
        if not all(part > 0 for part in parts):
            raise sweep.SweepError(f"{device.name}: a junction part at |VDB| = {vdb:g} V is not positive")
        for (finger, count), simulated in zip(check_devices(), row[4:]):
            area, perimeter = drain_geometry(finger, count)
            summed = combine(device.kind, finger, count, area, perimeter, *parts)
            if abs(summed / simulated - 1) > CHECK_TOLERANCE:
                raise sweep.SweepError(f"{device.name}: {count} fingers of {finger:g} um at |VDB| = {vdb:g} V "
                                       f"give cjd = {simulated:.6g} F, the parts sum to {summed:.6g} F")
        rows.append(["vdb@vgs=0", 0.0, vdb, *parts])
    return rows


def write_csv(device, rows, path):
    extra = (f" ad_um2={REFERENCE_AD_UM2:g} pd_um={REFERENCE_PD_UM:g} "
             f"finger_min_um={min(CHECK_FINGERS_UM):g} finger_max_um={max(CHECK_FINGERS_UM):g}")
    sweep.write_table(path, FIRST_LINE, COLUMNS, device, rows, extra)


def write_device(device, folder):
    rows = run_device(device)
    write_csv(device, rows, csv_path(device.kind, device.corner, folder))
    return len(rows)


# reading

@dataclass(frozen=True)
class Table:
    path: Path
    finger_min_um: float
    finger_max_um: float
    vdb: np.ndarray
    c_area: np.ndarray
    c_sti: np.ndarray
    c_gate: np.ndarray


def read_csv(path):
    meta, sweeps = sweep.read_table(path, FIRST_LINE, COLUMNS, sweep_plan(), sweep.META_KEYS + EXTRA_KEYS)
    try:
        limits = [float(meta[key]) for key in EXTRA_KEYS]
    except ValueError:
        raise sweep.SweepError(f"{path}: the device line holds a geometry that is not a number") from None
    rows = np.array(sweeps[sweep_plan()[0][0]])
    if np.any(rows[:, 2:] <= 0):
        raise sweep.SweepError(f"{path}: a capacitance is not positive")
    return meta, Table(Path(path), limits[2], limits[3], rows[:, 1], rows[:, 2], rows[:, 3], rows[:, 4])


@lru_cache(maxsize=None)
def load(kind, corner, folder=CASES):
    if kind not in sweep.TYPES:
        raise ValueError(f"unknown type {kind!r}; the tables hold {', '.join(sweep.TYPES)}")
    if corner not in sweep.CORNERS:
        raise ValueError(f"unknown corner {corner!r}; the tables hold {', '.join(sweep.CORNERS)}")
    path = csv_path(kind, corner, folder)
    meta, table = read_csv(path)
    if (meta["type"], meta["corner"]) != (kind, corner):
        raise sweep.SweepError(f"{path}: holds {meta['type']} {meta['corner']}, not {kind} {corner}")
    return table


def drain_junction(kind, corner, finger_um, fingers, vdb, folder=CASES):
    """Drain-to-bulk junction capacitance in F of a device of `fingers` fingers of finger_um at a reverse
    bias |VDB| of vdb, interpolated linearly in |VDB|."""
    table = load(kind, corner, folder)
    if not table.finger_min_um - 1e-9 <= finger_um <= table.finger_max_um + 1e-9:  # also refuses NaN
        raise ValueError(f"a finger width of {finger_um:g} um is outside the table's {table.finger_min_um:g} "
                         f"to {table.finger_max_um:g} um")
    if isinstance(fingers, bool) or not float(fingers).is_integer() or fingers < 1:
        raise ValueError(f"a finger count of {fingers} is not a whole number of at least 1")
    if not table.vdb[0] - 1e-9 <= vdb <= table.vdb[-1] + 1e-9:
        raise ValueError(f"|VDB| = {vdb:g} V is outside the table's {table.vdb[0]:g} to {table.vdb[-1]:g} V")
    parts = [float(np.interp(vdb, table.vdb, column)) for column in (table.c_area, table.c_sti, table.c_gate)]
    area, perimeter = drain_geometry(finger_um, int(fingers))
    return combine(kind, finger_um, int(fingers), area, perimeter, *parts)


def main(argv=None):
    return sweep.run_command(argv, __doc__.split("\n\n")[0], CASES, write_device, "junction tables", references())


if __name__ == "__main__":
    sys.exit(main())
