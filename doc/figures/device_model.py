"""Writes the figures of doc/sizing.md beside this script: ekv_nmos_tt.png, ekv_pmos_tt.png and cgg_tt.png."""

import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sg13analog.sizing import caps, ekv, sweep

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
COMMAND = "python doc/figures/device_model.py"
SIZE_LIMIT = 100_000
DPI = 90
CORNER = "tt"
# the lengths that both types are swept at; the long nmos lengths would crush the scale of the figure
LENGTHS_UM = (0.13, 0.3, 0.5, 1.0)


def provenance():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--", "sg13analog/sizing", "tests/cases/sweeps"):
        commit += "+changes"
    return f"{COMMAND}, commit {commit}"


def save(figure, footnote, name):
    figure.text(0.995, 0.01, footnote, ha="right", va="bottom", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = HERE / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def draw(kind, footnote):
    curve = ekv.curve_from_sweep(sweep.load(kind, CORNER, sweep.REF_LENGTH_UM, finger_um=sweep.REF_FINGER_UM))
    p = ekv.fit(curve, kind, CORNER)
    errors = ekv.region_errors(p, curve)
    grid = np.linspace(0.0, sweep.VGS_MAX, 661)

    # the fit range is above the gm/ID peak down to gm/ID = 3; points outside it are neither fitted nor judged
    fitted = ekv.fit_points(curve)
    unfitted = ekv.unfitted_points(curve)
    outside = ~(fitted | unfitted)
    region = curve.vgs[curve.region()]

    panels = [
        ("id", "I_D/W (uA/um)", curve.id * 1e6, ekv.id_per_w(p, grid) * 1e6, True),
        ("gm", "gm/W (uS/um)", curve.gm * 1e6, ekv.gm_per_w(p, grid) * 1e6, True),
        ("gm_id", "gm/ID (1/V)", curve.gm_id, ekv.gm_id(p, grid), False),
    ]
    figure, axes = plt.subplots(1, 3, figsize=(12, 4))
    for axis, (quantity, label, swept, modelled, logarithmic) in zip(axes, panels):
        axis.axvspan(region.min(), region.max(), color="0.9", label="design region")
        axis.plot(grid, modelled, color="tab:red", linewidth=1.2, label="EKV model")
        axis.plot(curve.vgs[fitted], swept[fitted], "o", color="tab:blue", markersize=3.5, label="fit points")
        axis.plot(curve.vgs[unfitted], swept[unfitted], "o", markerfacecolor="none", color="tab:blue",
                  markersize=3.5, label="points not fitted")
        axis.plot(curve.vgs[outside], swept[outside], ".", color="0.55", markersize=3, label="outside the fit")

        # the model falls without bound below threshold; the axis follows the sweep instead
        if logarithmic:
            axis.set_yscale("log")
            positive = swept[swept > 0]
            axis.set_ylim(positive.min() / 3, positive.max() * 3)
        else:
            axis.set_ylim(0, 1.15 * max(swept.max(), 1 / (p.n * p.ut)))

        error = errors[quantity]
        axis.set_title(f"{ekv.LABELS[quantity]}: largest region error {100 * error.value:.2f}%\n"
                       f"at |VGS| = {error.vgs:.2f} V", fontsize=10)
        axis.set_xlabel("|VGS| (V)")
        axis.set_ylabel(label)
        axis.set_xlim(0, sweep.VGS_MAX)
        axis.grid(True, which="major", color="0.8", linewidth=0.5)
    axes[2].legend(fontsize=8, loc="upper right")

    figure.suptitle(f"{kind} {CORNER}, L = {sweep.REF_LENGTH_UM:g} um, |VDS| = {sweep.FIT_VDS:g} V, "
                    f"design region gm/ID {ekv.REGION[0]:g} to {ekv.REGION[1]:g} 1/V", fontsize=11)
    return save(figure, footnote, f"ekv_{kind}_{CORNER}.png")


def draw_capacitances(footnote):
    grid = np.linspace(0.0, sweep.VGS_MAX, 133)
    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    for axis, kind in zip(axes, ("nmos", "pmos")):
        for length in LENGTHS_UM:
            values = caps.capacitances(kind, CORNER, length, grid, sweep.FIT_VDS, finger_um=sweep.REF_FINGER_UM)
            line, = axis.plot(grid, values["cgg"] * 1e15, label=f"Cgg/W, L = {length:g} um")
            axis.plot(grid, values["cgd"] * 1e15, "--", color=line.get_color(), label=f"Cgd/W, L = {length:g} um")
        axis.set_title(f"{kind} {CORNER}, |VDS| = {sweep.FIT_VDS:g} V, overlap included", fontsize=10)
        axis.set_xlabel("|VGS| (V)")
        axis.set_ylabel("capacitance per width (fF/um)")
        axis.set_xlim(0, sweep.VGS_MAX)
        axis.set_ylim(bottom=0)
        axis.grid(True, color="0.8", linewidth=0.5)
    axes[0].legend(fontsize=7, loc="upper left", ncol=2)
    return save(figure, footnote, f"cgg_{CORNER}.png")


def main():
    footnote = provenance()
    paths = [draw(kind, footnote) for kind in ("nmos", "pmos")] + [draw_capacitances(footnote)]
    for path in paths:
        size = os.path.getsize(path)
        if size >= SIZE_LIMIT:
            print(f"device_model: {path} is {size} bytes, the limit is {SIZE_LIMIT}", file=sys.stderr)
            return 1
        print(f"{path.relative_to(ROOT)}: {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
