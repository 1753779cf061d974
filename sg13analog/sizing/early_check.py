"""The Early voltage of the sweeps against a fresh ngspice run of the same device.

Each device is biased at a |VGS| between the 10 mV steps of the sweeps and at its own |VDS|, and three
operating points print I_D and gm at |VDS| and I_D at |VDS| -/+ 10 mV. The run's Early voltage is I_D over the
slope between the two outer points, and `ekv.early_voltage` is read at the run's gm/ID and |VDS|.
`python -m sg13analog.sizing.early_check` prints both and exits 1 when one differs by more than 10% or a
run fails.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from sg13analog.sizing import ekv, sweep

LIMIT = 0.10
STEP = 0.01
FIGURES = {"id", "gm", "id_low", "id_high"}
RUNS = sweep.ROOT / "build" / "early_check"


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Bias:
    device: sweep.Device
    vgs: float
    vds: float

    @property
    def name(self):
        return f"{self.device.name}_vgs{self.vgs:g}_vds{self.vds:g}"

    @property
    def label(self):
        device = self.device
        return (f"{device.kind} {device.corner} L = {device.length_um:g} um in {device.finger_um:g} um fingers, "
                f"|VGS| = {self.vgs:g} V, |VDS| = {self.vds:g} V")


# a long load at its drain voltage on a swept |VDS| and between two of them
BIASES = (
    Bias(sweep.Device("nmos", "tt", 3.0, 1.0), 0.455, 0.6),
    Bias(sweep.Device("nmos", "tt", 3.0, 1.0), 0.455, 0.4),
)


def deck(bias):
    device = bias.device
    sign = -1 if device.kind == "pmos" else 1
    size = sweep.instance_size(device)
    vector = f"@n.xm.n{device.model}"
    lines = [
        f"early voltage of {device.model} {size} at {device.corner}",
        f".lib cornerMOSlv.lib mos_{device.process}",
        f".temp {device.temp:g}",
        f"vg g 0 {sign * bias.vgs:g}",
        f"vd d 0 {sign * bias.vds:g}",
        f"xm d g 0 0 {device.model} {size}",
        ".control",
        "set num_threads=1",
        "option numdgt=9",
        # each op is a new plot, so its figures are printed before the next one
        "op",
        f"let id = abs({vector}[ids])",
        f"let gm = {vector}[gm]",
        "echo id = $&id",
        "echo gm = $&gm",
    ]
    for name, vds in (("id_low", bias.vds - STEP), ("id_high", bias.vds + STEP)):
        lines += [f"alter vd dc={sign * vds:g}", "op", f"let {name} = abs({vector}[ids])", f"echo {name} = $&{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text, where):
    return sweep.printed_figures(text, FIGURES, where, CheckError)


def run_op(bias, runs=RUNS, pdk_root=None):
    return sweep.run_figures(Path(runs) / bias.name, "op.sp", deck(bias), FIGURES, CheckError, pdk_root)


def compare(bias, figures, folder=sweep.CASES):
    """(gm/ID of the run, V_A of the run, V_A of the sweeps, relative difference of the sweeps' figure)."""
    current, gm = figures["id"], figures["gm"]
    slope = (figures["id_high"] - figures["id_low"]) / (2 * STEP)
    if not current > 0 or not gm > 0:
        raise CheckError(f"{bias.label}: I_D = {current:g} A and gm = {gm:g} S must both be positive")
    if not slope > 0:
        raise CheckError(f"{bias.label}: the drain current does not rise with |VDS| ({slope:g} A/V)")
    device = bias.device
    run = current / slope
    table = ekv.early_voltage(device.kind, device.corner, device.length_um, gm / current, bias.vds,
                              finger_um=device.finger_um, folder=folder)
    return gm / current, run, table, table / run - 1.0


def fails(row, limit=LIMIT):
    return not abs(row[3]) <= limit


def main(argv=None):
    parser = argparse.ArgumentParser(description="the Early voltage of the sweeps against a fresh ngspice run")
    parser.add_argument("--sweeps", type=Path, default=sweep.CASES)
    arguments = parser.parse_args(argv)
    failed = False
    for bias in BIASES:
        try:
            row = compare(bias, run_op(bias), arguments.sweeps)
        except (CheckError, sweep.SweepError, ValueError) as error:
            print(f"{bias.label}: FAILED: {error}")
            failed = True
            continue
        gm_id, run, table, difference = row
        print(f"{bias.label}: gm/ID {gm_id:.2f} 1/V, V_A run {run:.3f} V, sweeps {table:.3f} V, "
              f"difference {100 * difference:+.1f}%")
        failed = failed or fails(row)
    print(f"early_check: {'FAIL' if failed else 'PASS'} (limit {100 * LIMIT:g}%)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
