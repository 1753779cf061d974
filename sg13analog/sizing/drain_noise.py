"""Drain-current noise of the kit's low-voltage MOSFETs at the noise row's 10 MHz against VGS, which noise
sizing reads as each device's excess-noise factor.

The devices are those of the DC sweeps (one finger of W = 10 um, source and bulk at 0 V, magnitudes for a
pmos). The drain is held by a voltage source whose current a unit transresistance turns into the noise
analysis' output, so onoise is the drain's noise current in A/rtHz with the gate held by an ideal source.
The whole density is kept, and apart from it the channel's thermal part (idid) and the induced gate noise
(igig) of the kit's PSP model. Flicker noise and the small rest are what remains.
"""

import math
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np

from sg13analog.sizing import ekv, sweep

CASES = sweep.ROOT / "tests" / "cases" / "noise"
RUNS = sweep.ROOT / "build" / "noise_sweeps"

FREQUENCY_HZ = 10e6
VGS_STEP = 0.02
VDS_OF_SWEEPS = (0.2, 0.3, 0.6)

FIRST_LINE = "# written by make sweeps (python -m sg13analog.sizing.drain_noise); do not edit"
COLUMNS = ("sweep", "vgs", "vds", "id", "gm", "sid", "sid_thermal", "sid_gate")


def sweep_plan():
    return [(f"vgs@vds={vds:g}", "vgs", vds, sweep.steps(sweep.VGS_MAX, VGS_STEP)) for vds in VDS_OF_SWEEPS]


def csv_path(device, folder=CASES):
    return Path(folder) / f"{device.name}.csv"


def deck(device):
    """One op and one single-frequency noise analysis per point; each prints a tagged line."""
    sign = -1 if device.kind == "pmos" else 1
    vector = f"@n.xm.n{device.model}"
    source = f"onoise_n.xm.n{device.model}"
    lines = [
        f"drain noise of {device.model} {sweep.instance_size(device)} at {device.corner}",
        f".lib cornerMOSlv.lib mos_{device.process}",
        f".temp {device.temp:g}",
        "vg g 0 dc 0 ac 1",
        "vd d 0 dc 0",
        f"xm d g 0 0 {device.model} {sweep.instance_size(device)}",
        "hsense out 0 vd 1",
        ".control",
        "set num_threads=1",
    ]
    for _, _, vds, points in sweep_plan():
        lines.append(f"alter vd dc={sign * vds:g}")
        for vgs in points:
            lines += [
                f"alter vg dc={sign * vgs:g}",
                "op",
                f"let current = {vector}[ids]",
                f"let transconductance = {vector}[gm]",
                'echo "op $&current $&transconductance"',
                f"noise v(out) vg lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g} 1",
                "let total = onoise_spectrum",
                f"let thermal = {source}_idid",
                f"let gate = {source}_igig",
                'echo "noise $&total $&thermal $&gate"',
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(output, plan=None):
    """The rows of one run's output in the order of the plan: vgs, vds, id, gm and the three densities."""
    plan = plan or sweep_plan()
    tagged = [line.split() for line in output.splitlines() if line.startswith(("op ", "noise "))]
    points = [(name, vds, vgs) for name, _, vds, vgs_points in plan for vgs in vgs_points]
    if len(tagged) != 2 * len(points):
        raise sweep.SweepError(f"ngspice printed {len(tagged)} tagged lines, expected {2 * len(points)}")
    rows = []
    for index, (name, vds, vgs) in enumerate(points):
        op, noise = tagged[2 * index], tagged[2 * index + 1]
        if op[0] != "op" or len(op) != 3 or noise[0] != "noise" or len(noise) != 4:
            raise sweep.SweepError(f"point {index + 1}: cannot read {' '.join(op)!r} and {' '.join(noise)!r}")
        try:
            values = [abs(float(field)) for field in op[1:] + noise[1:]]
        except ValueError:
            raise sweep.SweepError(f"point {index + 1}: a printed value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise sweep.SweepError(f"point {index + 1}: a printed value is not finite")
        current, gm, total, thermal, gate = values
        rows.append([name, vgs, vds, current, gm, total ** 2, thermal ** 2, gate ** 2])
    return rows


def run_device(device, runs=RUNS, pdk_root=None):
    output = sweep.run_ngspice(Path(runs) / device.name, "noise.sp", deck(device), pdk_root)
    return parse(output)


def write_csv(device, rows, path):
    sweep.write_table(path, FIRST_LINE, COLUMNS, device, rows, f" freq_hz={FREQUENCY_HZ:g}")


# reading

def read_csv(path):
    meta, sweeps = sweep.read_table(path, FIRST_LINE, COLUMNS, sweep_plan(), sweep.META_KEYS + ("freq_hz",))
    try:
        frequency = float(meta["freq_hz"])
    except ValueError:
        raise sweep.SweepError(f"{path}: the device line holds a frequency that is not a number") from None
    if abs(frequency - FREQUENCY_HZ) > 1e-6 * FREQUENCY_HZ:
        raise sweep.SweepError(f"{path}: noise at {frequency:g} Hz, not at {FREQUENCY_HZ:g} Hz")
    return sweep.SweepData(Path(path), meta, sweeps)


def devices():
    """The reference devices of the DC sweeps; the narrower fingers have no noise sweeps."""
    return sweep.devices(fingers=(sweep.REF_FINGER_UM,))


def load(kind, corner, length_um, folder=CASES):
    sweep.check_length(kind, length_um)
    device = sweep.Device(kind, corner, length_um, sweep.REF_FINGER_UM)
    data = read_csv(csv_path(device, folder))
    sweep.check_device(data.path, data.meta, device)
    return data


@lru_cache(maxsize=None)
def _factors(kind, corner, length_um, folder):
    """Per VDS sweep, from the point of highest gm/ID on: log of I_D/W and the three noise factors."""
    data = load(kind, corner, length_um, folder)
    four_kt = 4 * ekv.BOLTZMANN * (data.temp + 273.15)
    table = {}
    for vds in VDS_OF_SWEEPS:
        rows = np.array(data.sweeps[f"vgs@vds={vds:g}"])
        current, gm = rows[:, 2], rows[:, 3]
        if np.any(current <= 0):
            raise sweep.SweepError(f"{data.path}: a drain current at VDS = {vds:g} V is not positive")
        peak = int(np.argmax(np.where(gm > 0, gm / current, -np.inf)))
        above = slice(peak, None)
        density = np.log(current[above] / data.width_um)
        if not np.all(np.diff(density) > 0) or np.any(gm[above] <= 0):
            raise sweep.SweepError(f"{data.path}: the current at VDS = {vds:g} V does not rise steadily above "
                                   f"the gm/ID peak")
        table[vds] = {
            "density": density,
            "total": rows[above, 4] / (four_kt * gm[above]),
            "thermal": rows[above, 5] / (four_kt * gm[above]),
            "gate": rows[above, 6] / (four_kt * gm[above]),
        }
    return table


def excess_noise(kind, corner, length_um, current_per_um, vds, folder=CASES):
    """S_id / (4 k T gm) at 10 MHz for a current per micron of width and |VDS|, interpolated in log
    current and then linearly between the two drain voltages: the whole factor, the channel's thermal part
    and the induced gate part."""
    table = _factors(kind, corner, float(length_um), folder)
    if not VDS_OF_SWEEPS[0] - 1e-9 <= vds <= VDS_OF_SWEEPS[-1] + 1e-9:  # also refuses NaN
        raise ValueError(f"|VDS| = {vds:g} V is outside the noise sweeps' {VDS_OF_SWEEPS[0]:g} to "
                         f"{VDS_OF_SWEEPS[-1]:g} V")
    if not current_per_um > 0:
        raise ValueError(f"a current of {current_per_um:g} A/um has no noise factor")
    asked = math.log(current_per_um)
    low, high, weight = sweep.bracket(VDS_OF_SWEEPS, vds)
    values = {}
    for vds_point in {low, high}:
        columns = table[vds_point]
        if not columns["density"][0] <= asked <= columns["density"][-1]:
            raise ValueError(f"I_D/W = {current_per_um:.3g} A/um is outside the noise sweep of {kind} {corner} "
                             f"L={length_um:g} um at VDS = {vds_point:g} V")
        values[vds_point] = {name: float(np.interp(asked, columns["density"], columns[name]))
                             for name in ("total", "thermal", "gate")}
    return {name: (1 - weight) * values[low][name] + weight * values[high][name] for name in values[low]}


def write_device(device, folder):
    rows = run_device(device)
    write_csv(device, rows, csv_path(device, folder))
    return len(rows)


def main(argv=None):
    return sweep.run_command(argv, __doc__.split("\n\n")[0], CASES, write_device, "noise sweeps", devices())


if __name__ == "__main__":
    sys.exit(main())
