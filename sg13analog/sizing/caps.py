"""Gate capacitances per micron of width against VGS, from the committed sweeps of each length.

The kit's PSP model reports the intrinsic cgg and cgd apart from the overlap and fringe parts (cgsol,
cgdol), so the gate's whole capacitance is cgg + cgsol + cgdol and its whole gate-drain capacitance is
cgd + cgdol. An AC run agrees with those sums (cgg_check); cgg alone is about 40% short at moderate
inversion. Values are interpolated linearly in VGS and between the three VDS values of the sweeps, and a
VDS outside them is refused rather than extrapolated, because the capacitances change fast in triode.

The drain current also answers the gate through the transcapacitance cdg, about a third of the intrinsic
cgg in saturation, which puts a right-half-plane zero at gm/cdg into every stage. At the input pair of the
OTA it costs several degrees of phase at the unity-gain frequency.
"""

from functools import lru_cache

import numpy as np

from sg13analog.sizing import sweep


@lru_cache(maxsize=None)
def _table(kind, corner, length_um, finger_um, folder):
    data = sweep.load(kind, corner, length_um, finger_um=finger_um, folder=folder)
    width = data.width_um
    table = {}
    for vds in sweep.VDS_OF_VGS_SWEEPS:
        columns = {name: np.array(values) for name, values in data.vgs_sweep(vds).items()}
        table[vds] = {
            "vgs": columns["vgs"],
            "cgg": (columns["cgg"] + columns["cgsol"] + columns["cgdol"]) / width,
            "cgd": (columns["cgd"] + columns["cgdol"]) / width,
            "cgg_intrinsic": columns["cgg"] / width,
            "cgd_intrinsic": columns["cgd"] / width,
            "cdg": columns["cdg"] / width,
        }
    return table


def capacitances(kind, corner, length_um, vgs, vds=sweep.FIT_VDS, *, finger_um, folder=sweep.CASES):
    """Capacitances per micron of width (F/um) at |VGS| and |VDS| of a device in fingers of finger_um: cgg
    and cgd whole, the intrinsic parts that the operating-point variables cgg and cgd give alone, and the
    transcapacitance cdg, by which the drain current lags the gate in saturation."""
    table = _table(kind, corner, float(length_um), float(finger_um), folder)
    points = sorted(table)
    sweep.check_vds(vds, points)
    vgs_max = table[points[0]]["vgs"][-1]
    asked = np.asarray(vgs, dtype=float)
    if not np.all(np.isfinite(asked)) or np.any(asked < 0) or np.any(asked > vgs_max + 1e-9):
        raise ValueError(f"VGS outside the swept 0 to {vgs_max:g} V")
    low, high, weight = sweep.bracket(points, vds)
    result = {}
    for name in ("cgg", "cgd", "cgg_intrinsic", "cgd_intrinsic", "cdg"):
        at_low = np.interp(vgs, table[low]["vgs"], table[low][name])
        at_high = np.interp(vgs, table[high]["vgs"], table[high][name])
        result[name] = (1.0 - weight) * at_low + weight * at_high
    return result


def cgg_per_w(kind, corner, length_um, vgs, vds=sweep.FIT_VDS, *, finger_um, folder=sweep.CASES):
    """Whole gate capacitance per micron of width, F/um."""
    return capacitances(kind, corner, length_um, vgs, vds, finger_um=finger_um, folder=folder)["cgg"]


def cgd_per_w(kind, corner, length_um, vgs, vds=sweep.FIT_VDS, *, finger_um, folder=sweep.CASES):
    """Whole gate-drain capacitance per micron of width, F/um."""
    return capacitances(kind, corner, length_um, vgs, vds, finger_um=finger_um, folder=folder)["cgd"]
