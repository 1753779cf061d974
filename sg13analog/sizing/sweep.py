"""Device sweeps of the kit's low-voltage MOSFETs, which the EKV fit and the capacitance tables read.

Voltages are magnitudes: a pmos is driven with its gate and drain below its source and bulk, which sit at
0 V, and its columns hold |VGS|, |VDS| and the magnitude of its drain current.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "sweeps"
RUNS = ROOT / "build" / "sweeps"

TYPES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# name: (the kit's process corner, temperature in C)
CORNERS = {
    "tt": ("tt", 27.0),
    "ss_hot": ("ss", 125.0),
    "ff_cold": ("ff", -40.0),
    "ss_cold": ("ss", -40.0),
    "sf": ("sf", 27.0),
    "fs": ("fs", 27.0),
}

# the reference device is one finger of 10 um; the narrower fingers that the layout draws are swept as
# four fingers each, because the kit's DC current per micron depends on the finger width alone
REF_FINGER_UM = 10.0
NARROW_FINGERS_UM = (1.0, 2.0, 4.0)
NARROW_FINGER_COUNT = 4
FINGERS_UM = NARROW_FINGERS_UM + (REF_FINGER_UM,)
REF_LENGTH_UM = 0.3
# the nmos is also swept at the long lengths that the first-stage loads may take for the DC gain
LENGTHS_UM = {"nmos": (0.13, 0.3, 0.5, 1.0, 2.0, 3.0, 4.0), "pmos": (0.13, 0.3, 0.5, 1.0)}

VGS_MAX = 1.32
VGS_STEP = 0.01
VDS_STEP = 0.02
# VDS of the three VGS sweeps and VGS of the three VDS sweeps; the fit reads the sweep at FIT_VDS
VDS_OF_VGS_SWEEPS = (0.3, 0.6, 1.2)
VGS_OF_VDS_SWEEPS = (0.4, 0.6, 0.8)
FIT_VDS = 0.6

FIRST_LINE = "# written by make sweeps (python -m sg13analog.sizing.sweep); do not edit"
# the operating-point variables that are kept; cgg and cgd are intrinsic, cgsol and cgdol the overlap
# and fringe parts, which the kit's PSP model reports apart
OPVARS = ("ids", "gm", "gds", "cgg", "cgd", "cgsol", "cgdol", "cdg")
COLUMNS = ("sweep", "vgs", "vds", "id", "gm", "gds", "cgg", "cgd", "cgsol", "cgdol", "cdg")


class SweepError(Exception):
    """A sweep file that cannot be used: missing, truncated or garbled."""


@dataclass(frozen=True)
class Device:
    kind: str
    corner: str
    length_um: float
    finger_um: float

    @property
    def name(self):
        return f"{self.kind}_{self.corner}_l{self.length_um:.2f}_f{self.finger_um:g}um"

    @property
    def fingers(self):
        return 1 if abs(self.finger_um - REF_FINGER_UM) < 1e-9 else NARROW_FINGER_COUNT

    @property
    def width_um(self):
        return self.finger_um * self.fingers

    @property
    def model(self):
        return TYPES[self.kind]

    @property
    def process(self):
        return CORNERS[self.corner][0]

    @property
    def temp(self):
        return CORNERS[self.corner][1]


def swept_lengths(kind, lengths=None):
    """The lengths asked for, or without them every swept length of the type."""
    return LENGTHS_UM[kind] if lengths is None else lengths


def devices(kinds=TYPES, corners=CORNERS, lengths=None, fingers=FINGERS_UM):
    """Every swept device; without lengths each type at its own swept lengths."""
    return [Device(kind, corner, length, finger)
            for kind in kinds for corner in corners for length in swept_lengths(kind, lengths) for finger in fingers]


def csv_path(device, folder=CASES):
    return Path(folder) / f"{device.name}.csv"


def steps(stop, step):
    count = int(round(stop / step))
    return [round(index * step, 6) for index in range(count + 1)]


def sweep_plan():
    """The sweeps of one device in order: (name, swept quantity, fixed value, points)."""
    plan = []
    for vds in VDS_OF_VGS_SWEEPS:
        plan.append((f"vgs@vds={vds:g}", "vgs", vds, steps(VGS_MAX, VGS_STEP)))
    for vgs in VGS_OF_VDS_SWEEPS:
        plan.append((f"vds@vgs={vgs:g}", "vds", vgs, steps(VGS_MAX, VDS_STEP)))
    return plan


def instance_size(device):
    return f"w={device.width_um:g}u l={device.length_um:g}u ng={device.fingers}"


def deck(device):
    """The ngspice deck of one device: every sweep of sweep_plan, each written to its own data file."""
    sign = -1 if device.kind == "pmos" else 1
    vector = f"@n.xm.n{device.model}"
    saved = " ".join(f"{vector}[{name}]" for name in OPVARS)
    lines = [
        f"sweeps of {device.model} {instance_size(device)} at {device.corner}",
        f".lib cornerMOSlv.lib mos_{device.process}",
        f".temp {device.temp:g}",
        "vg g 0 0",
        "vd d 0 0",
        f"xm d g 0 0 {device.model} {instance_size(device)}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=7",
        f"save {saved}",
    ]
    for index, (_, swept, fixed, points) in enumerate(sweep_plan()):
        stop = sign * points[-1]
        step = sign * (points[1] - points[0])
        if swept == "vgs":
            lines += [f"alter vd dc={sign * fixed:g}", f"dc vg 0 {stop:g} {step:g}"]
        else:
            lines += [f"alter vg dc={sign * fixed:g}", f"dc vd 0 {stop:g} {step:g}"]
        lines.append(f"wrdata sweep{index}.txt {saved}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _spiceinit(pdk_root):
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise SweepError(f"the kit's ngspice start file {kit} is missing")
    return kit.read_text() + "\nset num_threads=1\n"


def _read_data(path, points):
    """Rows of one wrdata file: the swept value, then one column per saved variable."""
    if not path.is_file():
        raise SweepError(f"ngspice wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}:{number}: cannot read {line!r}") from None
        if len(values) != 1 + len(OPVARS) or not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: expected {1 + len(OPVARS)} finite numbers, got {line!r}")
        rows.append(values)
    if len(rows) != len(points):
        raise SweepError(f"{path}: {len(rows)} points, expected {len(points)}")
    return rows


def run_ngspice(folder, name, text, pdk_root=None):
    """Runs one deck in batch mode in a fresh folder of its own, with the kit's start file and one
    thread; returns ngspice's output, or raises SweepError when it cannot run or fails."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set, so the kit's models cannot be found")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SweepError("ngspice is not on PATH")
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(_spiceinit(pdk_root))
    (folder / name).write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1",
                       SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([ngspice, "-b", name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "ngspice.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SweepError(f"ngspice failed on {folder / name} (exit {done.returncode}); see {folder}/ngspice.out")
    return done.stdout


def printed_figures(text, names, where, error=SweepError):
    """The figures that a run prints as `name = value`, by name; every name must be printed as a number."""
    pattern = re.compile(rf"(?m)^\s*({'|'.join(map(re.escape, sorted(names)))})\s*=\s*(\S+)")
    figures = {}
    for name, value in pattern.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise error(f"{where}: {name} = {value!r} is not a number") from None
    missing = set(names) - set(figures)
    if missing:
        raise error(f"{where}: ngspice printed no {', '.join(sorted(missing))}")
    return figures


def run_figures(folder, name, text, names, error, pdk_root=None):
    """Runs one deck with `run_ngspice` and returns the figures it printed by `printed_figures`; a run that
    cannot start or fails raises `error` with the same message."""
    try:
        output = run_ngspice(folder, name, text, pdk_root)
    except SweepError as failure:
        raise error(str(failure)) from None
    return printed_figures(output, names, f"{folder}/ngspice.out", error)


def run_device(device, runs=RUNS, pdk_root=None):
    """Runs the sweeps of one device in its own folder; returns the CSV rows."""
    folder = Path(runs) / device.name
    run_ngspice(folder, "sweep.sp", deck(device), pdk_root)
    rows = []
    for index, (name, swept, fixed, points) in enumerate(sweep_plan()):
        for values in _read_data(folder / f"sweep{index}.txt", points):
            swept_value = abs(values[0])
            vgs, vds = (swept_value, fixed) if swept == "vgs" else (fixed, swept_value)
            rows.append([name, vgs, vds] + values[1:])
    return rows


def write_table(path, first_line, columns, device, rows, extra=""):
    """One device's file: the first line, the device line (with extra fields), the columns, the rows and
    the end line that read_table checks."""
    lines = [
        first_line,
        f"# device={device.model} type={device.kind} corner={device.corner} process={device.process} "
        f"temp={device.temp:g} w_um={device.width_um:g} l_um={device.length_um:g} ng={device.fingers} "
        f"finger_um={device.finger_um:g}{extra}",
        ",".join(columns),
    ]
    for row in rows:
        lines.append(",".join([row[0]] + [f"{row[1]:.4g}", f"{row[2]:.4g}"] + [f"{value:.6g}" for value in row[3:]]))
    lines.append(f"# end rows={len(rows)}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_csv(device, rows, path):
    write_table(path, FIRST_LINE, COLUMNS, device, rows)


def bracket(points, value):
    """The two swept values around value and the weight of the upper one; a value on a swept point
    gives that point twice. The caller refuses a value outside the points."""
    upper = next(index for index, point in enumerate(points) if point >= value - 1e-9)
    high = points[upper]
    if abs(high - value) < 1e-9 or upper == 0:
        return high, high, 0.0
    low = points[upper - 1]
    return low, high, (value - low) / (high - low)


# reading the committed sweeps

@dataclass
class SweepData:
    """One device's sweeps as read from its CSV file: metadata and one row list per sweep name."""
    path: Path
    meta: dict
    sweeps: dict

    @property
    def kind(self):
        return self.meta["type"]

    @property
    def corner(self):
        return self.meta["corner"]

    @property
    def temp(self):
        return float(self.meta["temp"])

    @property
    def width_um(self):
        return float(self.meta["w_um"])

    @property
    def length_um(self):
        return float(self.meta["l_um"])

    @property
    def finger_um(self):
        return float(self.meta["finger_um"])

    def vgs_sweep(self, vds=FIT_VDS):
        """The VGS sweep at one of the recorded VDS values, as a dict of column lists."""
        return self._columns(f"vgs@vds={vds:g}")

    def vds_sweep(self, vgs):
        return self._columns(f"vds@vgs={vgs:g}")

    def _columns(self, name):
        if name not in self.sweeps:
            raise SweepError(f"{self.path}: no sweep {name}; it holds {', '.join(self.sweeps)}")
        rows = self.sweeps[name]
        return {column: [row[index] for row in rows] for index, column in enumerate(COLUMNS[1:])}


META_KEYS = ("device", "type", "corner", "process", "temp", "w_um", "l_um", "ng", "finger_um")


def read_table(path, first_line, columns, plan, meta_keys=META_KEYS):
    """Reads one file of per-device sweeps and refuses a missing, truncated or garbled one with a message
    naming it; plan holds (name, swept quantity, fixed value, points) of every sweep in the file. Returns the
    device line as a dict and the rows of each sweep by name."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: the sweep file is missing; make sweeps writes it")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != first_line:
        raise SweepError(f"{path}: the first line is not the one make sweeps writes")
    if len(lines) < 4 or not lines[1].startswith("# "):
        raise SweepError(f"{path}: truncated before its device line")
    meta = dict(field.split("=", 1) for field in lines[1][2:].split() if "=" in field)
    missing = [key for key in meta_keys if key not in meta]
    if missing:
        raise SweepError(f"{path}: the device line lacks {', '.join(missing)}")
    if meta["type"] not in TYPES or TYPES[meta["type"]] != meta["device"]:
        raise SweepError(f"{path}: unknown device {meta['device']} of type {meta['type']}")
    try:
        for key in ("temp", "w_um", "l_um", "ng", "finger_um"):
            float(meta[key])
    except ValueError:
        raise SweepError(f"{path}: the device line holds a value that is not a number") from None
    if abs(float(meta["w_um"]) - float(meta["ng"]) * float(meta["finger_um"])) > 1e-6:
        raise SweepError(f"{path}: w_um={meta['w_um']} is not ng={meta['ng']} fingers of {meta['finger_um']} um")
    if lines[2] != ",".join(columns):
        raise SweepError(f"{path}: the column line is not {','.join(columns)}")
    end = lines[-1]
    if not end.startswith("# end rows="):
        raise SweepError(f"{path}: truncated, the end line is missing")
    body = lines[3:-1]
    try:
        count = int(end.split("=", 1)[1])
    except ValueError:
        raise SweepError(f"{path}: the end line {end!r} is garbled") from None
    if count != len(body):
        raise SweepError(f"{path}: truncated, {len(body)} rows where the end line says {count}")
    plan = {name: (swept, fixed, points) for name, swept, fixed, points in plan}
    sweeps = {}
    for number, line in enumerate(body, 4):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise SweepError(f"{path}:{number}: {len(fields)} fields where {len(columns)} are expected")
        if fields[0] not in plan:
            raise SweepError(f"{path}:{number}: unknown sweep {fields[0]!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise SweepError(f"{path}:{number}: a field is not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: a field is not finite: {line!r}")

        # each row must stand at its own point of the plan, so a repeated, lost or moved row is refused
        swept, fixed, points = plan[fields[0]]
        rows = sweeps.setdefault(fields[0], [])
        vgs, vds = values[0], values[1]
        wanted = points[len(rows)] if len(rows) < len(points) else None
        at = (vgs, vds) if swept == "vgs" else (vds, vgs)
        if wanted is None or abs(at[0] - wanted) > 1e-6 or abs(at[1] - fixed) > 1e-6:
            raise SweepError(f"{path}:{number}: the row is not at point {len(rows) + 1} of sweep {fields[0]}")
        rows.append(values)
    for name, (_, _, points) in plan.items():
        if len(sweeps.get(name, ())) != len(points):
            raise SweepError(f"{path}: sweep {name} has {len(sweeps.get(name, ()))} points, expected {len(points)}")
    return meta, sweeps


def read_csv(path):
    """Reads one sweep file of the plan of sweep_plan."""
    meta, sweeps = read_table(path, FIRST_LINE, COLUMNS, sweep_plan())
    return SweepData(Path(path), meta, sweeps)


def check_device(path, meta, device):
    held = (meta["type"], meta["corner"], float(meta["l_um"]), float(meta["finger_um"]))
    if held[:2] != (device.kind, device.corner) or abs(held[2] - device.length_um) > 1e-9 \
            or abs(held[3] - device.finger_um) > 1e-9:
        raise SweepError(f"{path}: holds {held[0]} {held[1]} L={held[2]:g} um in {held[3]:g} um fingers, not "
                         f"{device.kind} {device.corner} L={device.length_um:g} um in {device.finger_um:g} um fingers")


def is_swept(value, values):
    return any(abs(value - swept) < 1e-9 for swept in values)


def check_length(kind, length_um):
    if kind not in TYPES:
        raise ValueError(f"unknown type {kind!r}; the sweeps hold {', '.join(TYPES)}")
    if not is_swept(length_um, LENGTHS_UM[kind]):
        raise ValueError(f"L = {length_um:g} um is not swept for the {kind}; its sweeps cover "
                         f"{', '.join(f'{length:g}' for length in LENGTHS_UM[kind])} um")


def check_finger(finger_um):
    if not is_swept(finger_um, FINGERS_UM):
        raise ValueError(f"a finger width of {finger_um:g} um is not swept; the sweeps cover "
                         f"{', '.join(f'{finger:g}' for finger in FINGERS_UM)} um")


def check_vds(vds, points=VDS_OF_VGS_SWEEPS):
    """Refuses a drain voltage outside the VGS sweeps, and NaN."""
    if not points[0] - 1e-9 <= vds <= points[-1] + 1e-9:
        raise ValueError(f"VDS = {vds:g} V is outside the swept {points[0]:g} to {points[-1]:g} V")


def load(kind, corner, length_um, *, finger_um, folder=CASES):
    """The committed sweep of one device, checked against the name it was asked by."""
    check_length(kind, length_um)
    check_finger(finger_um)
    device = Device(kind, corner, length_um, finger_um)
    data = read_csv(csv_path(device, folder))
    check_device(data.path, data.meta, device)
    return data


def run_command(argv, description, default_out, write_device, what, swept=None):
    """The command line of a set of device runs: write_device(device, folder) runs one device, writes its
    file and returns its row count. Every device is tried, and the exit status is 1 when one failed."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs side by side, one thread each")
    parser.add_argument("--out", type=Path, default=default_out, help="folder of the CSV files")
    parser.add_argument("--only", nargs="*", default=None, help="device names such as nmos_tt_l0.30")
    arguments = parser.parse_args(argv)
    chosen = devices() if swept is None else list(swept)
    if arguments.only is not None:
        chosen = [device for device in chosen if device.name in arguments.only]
        if not chosen:
            parser.error("no device matches --only")
    arguments.out.mkdir(parents=True, exist_ok=True)

    failed = 0
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = [pool.submit(write_device, device, arguments.out) for device in chosen]
        for device, future in zip(chosen, futures):
            try:
                print(f"{device.name}: {future.result()} points")
            except SweepError as error:
                failed += 1
                print(f"{device.name}: FAILED: {error}", file=sys.stderr)
    print(f"{len(chosen) - failed} of {len(chosen)} {what} written to {arguments.out}")
    return 1 if failed else 0


def write_device(device, folder):
    rows = run_device(device)
    write_csv(device, rows, csv_path(device, folder))
    return len(rows)


def main(argv=None):
    return run_command(argv, __doc__.split("\n\n")[0], CASES, write_device, "sweeps")


if __name__ == "__main__":
    sys.exit(main())
