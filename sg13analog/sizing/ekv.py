"""EKV-style model of the kit's low-voltage MOSFETs, fitted to the reference sweeps.

The model is charge-based EKV with two fit exponents and a mobility degradation term, all per unit width
at the reference length (L = 0.3 um), in saturation at VDS = 0.6 V:

    v      = (VGS - VTH) / (n U_T)                normalised overdrive
    q      : 2 q + ln q = v                       normalised inversion charge, q = W0(2 e^v) / 2
    u      = (theta * 2 n U_T q) ** beta          2 n U_T q is VGS - VTH in strong inversion
    I_D/W  = I_s q (1 + q) ** (alpha - 1) / (1 + u) ** (1 / beta)

With alpha = 2 and theta = 0 this is the EKV current i = q^2 + q. alpha sets how the current grows with
the inversion level (2 for the square law), theta the mobility degradation in 1/V and beta how sharply
the current is compressed at high overdrive. I_s is the specific current per micron of width. In weak
inversion q tends to e^v, so gm/ID tends to 1 / (n U_T) whatever alpha, beta and theta are. gm/W and gm/ID
follow from the same expressions in closed form, so all three quantities are continuous in VGS.

The fit is a SciPy least-squares fit of the relative (log) errors of I_D/W, gm/W and gm/ID on every
second point of the VGS sweep at VDS = 0.6 V, from the point of highest gm/ID (where leakage stops
dominating) up to gm/ID = 3 per volt. The points between are not fitted and are checked apart. The errors are
judged over the design region, gm/ID from 5 to 20 per volt on the same side of the peak, where each must
be at most 5% at the reference length.

At the other swept lengths the reference fit scaled by W/L is held against each length's own sweep and
its error is printed, and so are the errors when VTH and I_s, and then n as well, are fitted again with
the reference's alpha, beta and theta. Scaling alone misses every length, and the nmos at L = 0.13 um
stays above 5% even with VTH, I_s and n fitted again, so each other length also gets its own fit of the
same form. That fit is judged like the reference and is what sizing reads (`model`).

The layout draws narrower fingers than the reference, and the kit's narrow-width effects move VTH and the
current per micron, so every length is also fitted in fingers of 1, 2 and 4 um. Each of those fits has the
same form, points and design region, and is started once from the same length's fit in 10 um fingers. The
Early voltage and the capacitances are read from each device's own sweep.
"""

import argparse
import itertools
import math
import sys
import time
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.special import lambertw

from sg13analog.sizing import sweep

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

ERROR_LIMIT = 0.05
REGION = (5.0, 20.0)
FIT_FLOOR = 3.0
QUANTITIES = ("id", "gm", "gm_id")
LABELS = {"id": "I_D/W", "gm": "gm/W", "gm_id": "gm/ID"}


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


@dataclass(frozen=True)
class Params:
    kind: str
    corner: str
    temp: float
    n: float
    vth: float
    theta: float
    alpha: float
    beta: float
    i_spec: float        # A per um of width at the reference length
    length_um: float = sweep.REF_LENGTH_UM
    finger_um: float = sweep.REF_FINGER_UM

    @property
    def ut(self):
        return thermal_voltage(self.temp)


def inversion_charge(v):
    """q of 2 q + ln q = v, through the Lambert W function; v is clipped where exp(v) would overflow."""
    v = np.asarray(v, dtype=float)
    return np.real(lambertw(2.0 * np.exp(np.minimum(v, 600.0)))) / 2.0


def _evaluate(p, vgs, length_um=None):
    vgs = np.asarray(vgs, dtype=float)
    scale = 1.0 if length_um is None else p.length_um / length_um
    nut = p.n * p.ut
    q = inversion_charge((vgs - p.vth) / nut)
    u = (p.theta * 2.0 * nut * q) ** p.beta
    current = scale * p.i_spec * q * (1.0 + q) ** (p.alpha - 1.0) / (1.0 + u) ** (1.0 / p.beta)
    # d ln(I)/dq times dq/dVGS, with dq/dv = q / (2 q + 1)
    slope = 1.0 / q + (p.alpha - 1.0) / (1.0 + q) - u / (q * (1.0 + u))
    gm_id = q / (2.0 * q + 1.0) * slope / nut
    return current, current * gm_id, gm_id


def id_per_w(p, vgs, length_um=None):
    """Drain current per micron of width, in A/um; length_um scales the reference fit by L_ref / L."""
    return _evaluate(p, vgs, length_um)[0]


def gm_per_w(p, vgs, length_um=None):
    """Transconductance per micron of width, in S/um."""
    return _evaluate(p, vgs, length_um)[1]


def gm_id(p, vgs):
    """Transconductance efficiency gm/ID in 1/V."""
    return _evaluate(p, vgs)[2]


def _bisect_vgs(below, low=0.0, high=sweep.VGS_MAX):
    """The VGS where below(vgs) turns false, by bisection; below must hold at low and fail at high."""
    for _ in range(60):
        middle = 0.5 * (low + high)
        if below(middle):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def vgs_at_gm_id(p, target):
    """The VGS at which the model's gm/ID equals target, by bisection between 0 and the swept 1.32 V."""
    high = sweep.VGS_MAX
    if not gm_id(p, high) <= target <= gm_id(p, 0.0):
        raise ValueError(f"gm/ID = {target:g} 1/V is outside the model's {gm_id(p, high):.3g} to "
                         f"{gm_id(p, 0.0):.3g} 1/V for VGS from 0 to {high:g} V ({p.kind} at {p.corner})")
    return _bisect_vgs(lambda vgs: gm_id(p, vgs) > target)


def vgs_at_id_per_w(p, target):
    """The VGS at which the model carries a current per micron of width, by bisection over the swept range."""
    high = sweep.VGS_MAX
    if not id_per_w(p, 0.0) < target < id_per_w(p, high):
        raise ValueError(f"I_D/W = {target:.3g} A/um is outside the model's range for VGS from 0 to {high:g} V "
                         f"({p.kind} at {p.corner}, L = {p.length_um:g} um)")
    return _bisect_vgs(lambda vgs: id_per_w(p, vgs) < target)


# the sweep data as arrays

@dataclass
class Curve:
    """A VGS sweep per micron of width: the points the fit and the error judgement read."""
    vgs: np.ndarray
    id: np.ndarray
    gm: np.ndarray
    temp: float
    length_um: float
    label: str
    finger_um: float = sweep.REF_FINGER_UM

    @property
    def gm_id(self):
        return self.gm / self.id

    def above_peak(self):
        """True from the point after the highest gm/ID on, where the drain current is channel current."""
        index = np.arange(len(self.vgs))
        return index > int(np.argmax(self.gm_id))

    def region(self, bounds=REGION):
        ratio = self.gm_id
        return self.above_peak() & (ratio >= bounds[0]) & (ratio <= bounds[1])


def label(kind, corner, length_um, finger_um):
    text = f"{kind} {corner} L={length_um:g}"
    return text if abs(finger_um - sweep.REF_FINGER_UM) < 1e-9 else f"{text} in {finger_um:g} um fingers"


def curve_from_sweep(data, vds=sweep.FIT_VDS):
    columns = data.vgs_sweep(vds)
    width = data.width_um
    vgs = np.array(columns["vgs"])
    current = np.array(columns["id"]) / width
    gm = np.array(columns["gm"]) / width
    curve = Curve(vgs, current, gm, data.temp, data.length_um, label(data.kind, data.corner, data.length_um,
                                                                   data.finger_um), data.finger_um)
    # near VGS = 0 leakage can make gm negative; above the gm/ID peak both must be positive
    if np.any(current <= 0) or np.any(gm[curve.above_peak()] <= 0):
        raise sweep.SweepError(f"{data.path}: a drain current or gm at VDS = {vds:g} V is not positive")
    return curve


# fitting

def _fit_range(curve):
    return curve.above_peak() & (curve.gm_id > FIT_FLOOR)


def fit_points(curve):
    """Every second point above the gm/ID peak down to FIT_FLOOR; the points between are not fitted."""
    chosen = _fit_range(curve)
    chosen[1::2] = False
    return chosen


def unfitted_points(curve):
    return _fit_range(curve) & ~fit_points(curve)


def _log_errors(p, curve, chosen):
    """The residuals of every fit: log(model/sweep) of I_D/W, gm/W and gm/ID on the chosen points."""
    model = _evaluate(p, curve.vgs[chosen])
    swept = (curve.id[chosen], curve.gm[chosen], curve.gm_id[chosen])
    return np.concatenate([np.log(modelled / measured) for modelled, measured in zip(model, swept)])


def fit(curve, kind, corner, start=None):
    """Least-squares fit of the six parameters. Without a start it is started from several points and the
    lowest cost wins; with one (a fit of the same length in 10 um fingers) it is started there once."""
    chosen = fit_points(curve)
    if chosen.sum() < 12:
        raise ValueError(f"{curve.label}: only {chosen.sum()} points to fit")
    ut = thermal_voltage(curve.temp)

    def params(x):
        return Params(kind, corner, curve.temp, x[0], x[1], x[2], x[3], x[4], math.exp(x[5]), curve.length_um,
                      curve.finger_um)

    def residuals(x):
        return _log_errors(params(x), curve, chosen)

    peak = float(np.max(curve.gm_id))
    above = curve.above_peak()
    half = int(np.argmin(np.where(above, np.abs(curve.gm_id - 0.5 * peak), np.inf)))
    n0 = min(max(1.0 / (ut * peak), 1.0), 3.0)
    # above alpha = 3 the model's gm/ID overshoots 1/(n U_T) below threshold
    lower = [1.0, -0.5, 1e-3, 1.0, 0.1, -40.0]
    upper = [3.0, 1.5, 20.0, 3.0, 8.0, 0.0]
    if start is None:
        starts = [[n0, curve.vgs[half], theta, alpha, beta, math.log(curve.id[half])]
                  for theta, alpha, beta in itertools.product((0.3, 1.0, 3.0), (1.5, 2.0), (0.5, 1.0, 2.0))]
    else:
        starts = [list(np.clip([start.n, start.vth, start.theta, start.alpha, start.beta, math.log(start.i_spec)],
                               lower, upper))]
    best = None
    for x0 in starts:
        try:
            result = least_squares(residuals, x0, bounds=(lower, upper), x_scale="jac")
        except ValueError:
            continue
        if np.all(np.isfinite(result.fun)) and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ValueError(f"{curve.label}: no start point gave a finite fit")
    return params(best.x)


# errors

@dataclass(frozen=True)
class Error:
    """The largest relative error of one quantity over the design region and where it lies."""
    quantity: str
    value: float
    vgs: float
    gm_id: float


def region_errors(p, curve, points=None, bounds=REGION):
    """Largest |model/sweep - 1| of I_D/W, gm/W and gm/ID over the design region (and given points)."""
    chosen = curve.region(bounds)
    if points is not None:
        chosen = chosen & points
    if not chosen.any():
        raise ValueError(f"{curve.label}: no sweep point lies in the design region "
                         f"gm/ID {bounds[0]:g} to {bounds[1]:g} 1/V")
    scale_length = None if abs(curve.length_um - p.length_um) < 1e-9 else curve.length_um
    model = _evaluate(p, curve.vgs[chosen], scale_length)
    measured = (curve.id[chosen], curve.gm[chosen], curve.gm_id[chosen])
    errors = {}
    for quantity, modelled, swept in zip(QUANTITIES, model, measured):
        relative = np.abs(modelled / swept - 1.0)
        if not np.all(np.isfinite(relative)):
            raise ValueError(f"{curve.label}: the model gives no finite {LABELS[quantity]}")
        worst = int(np.argmax(relative))
        errors[quantity] = Error(quantity, float(relative[worst]), float(curve.vgs[chosen][worst]),
                                 float(curve.gm_id[chosen][worst]))
    return errors


def largest(records):
    """The record with the largest error from (label, Error) pairs; the first of equal ones."""
    records = list(records)
    if not records:
        raise ValueError("no errors to judge")
    return max(records, key=lambda record: record[1].value)


def judge(errors, limit=ERROR_LIMIT):
    """The quantities whose error is above the limit."""
    return [quantity for quantity, error in errors.items() if not error.value <= limit]


def _output_conductance(data, target_gm_id, vds):
    """gds / I_D of one VGS sweep at the given gm/ID, interpolated along VGS above the gm/ID peak."""
    curve = curve_from_sweep(data, vds)
    gds = np.array(data.vgs_sweep(vds)["gds"]) / data.width_um
    above = curve.above_peak()
    ratio = curve.gm_id[above]
    if not ratio.min() <= target_gm_id <= ratio.max():
        raise ValueError(f"{data.path}: gm/ID = {target_gm_id:g} 1/V is outside its sweep at |VDS| = {vds:g} V "
                         f"({ratio.min():.3g} to {ratio.max():.3g})")
    if not np.all(np.diff(ratio) < 0):
        raise ValueError(f"{data.path}: gm/ID at |VDS| = {vds:g} V does not fall steadily above its peak, so "
                         f"V_A cannot be read at one gm/ID")
    return float(np.interp(target_gm_id, ratio[::-1], (gds[above] / curve.id[above])[::-1]))


def early_voltage(kind, corner, length_um, target_gm_id, vds, *, finger_um, folder=sweep.CASES):
    """V_A = I_D / gds of a device at a gm/ID and its own |VDS|, from its VGS sweeps at 0.3, 0.6 and 1.2 V:
    gds / I_D is read at the gm/ID in the two sweeps around vds and interpolated linearly between them. A
    drain voltage outside the sweeps is refused."""
    sweep.check_vds(vds)
    data = sweep.load(kind, corner, length_um, finger_um=finger_um, folder=folder)
    low, high, weight = sweep.bracket(sweep.VDS_OF_VGS_SWEEPS, vds)
    conductance = ((1.0 - weight) * _output_conductance(data, target_gm_id, low)
                   + weight * _output_conductance(data, target_gm_id, high))
    return 1.0 / conductance


# lengths other than the reference

def refit(p, curve, slope=False):
    """The reference fit scaled by W/L with VTH and I_s (and n when slope is set) fitted again on another
    length's sweep; alpha, beta and theta stay those of the reference."""
    chosen = fit_points(curve)
    scaled = replace(p, length_um=curve.length_um, i_spec=p.i_spec * p.length_um / curve.length_um)

    def trial(x):
        return replace(scaled, vth=x[0], i_spec=math.exp(x[1]), n=x[2] if slope else scaled.n)

    start = [scaled.vth, math.log(scaled.i_spec)] + ([scaled.n] if slope else [])
    result = least_squares(lambda x: _log_errors(trial(x), curve, chosen), start, x_scale="jac")
    return trial(result.x)


@lru_cache(maxsize=None)
def model(kind, corner, length_um=sweep.REF_LENGTH_UM, *, finger_um, folder=sweep.CASES):
    """The fitted parameters that sizing reads for a device of one length drawn in fingers of finger_um:
    that device's own fit, because neither the reference scaled by W/L nor the 10 um finger serves the
    others. A length or finger width that is not swept is refused."""
    curve = curve_from_sweep(sweep.load(kind, corner, length_um, finger_um=finger_um, folder=folder))
    if abs(finger_um - sweep.REF_FINGER_UM) < 1e-9:
        return fit(curve, kind, corner)
    start = model(kind, corner, length_um, finger_um=sweep.REF_FINGER_UM, folder=folder)
    return fit(curve, kind, corner, start)


def covers(kind, length_um, finger_um):
    """Whether the model knows a device: its type, length and finger width are swept, at every corner."""
    return (kind in sweep.TYPES and sweep.is_swept(length_um, sweep.LENGTHS_UM[kind])
            and sweep.is_swept(finger_um, sweep.FINGERS_UM))


# the whole study

def study(folder=sweep.CASES, kinds=sweep.TYPES, corners=sweep.CORNERS, lengths=None,
          fingers=sweep.NARROW_FINGERS_UM):
    """Fits and errors: per (kind, corner) the parameters, the errors at the reference length on all
    points and on the points not fitted, per other length the errors of the model scaled by W/L, of the
    same with VTH and I_s (and then n) fitted again, and of that length's own fit, and per length and
    narrow finger width the errors of that device's own fit. Without lengths each type is fitted at its own
    swept lengths."""
    reference_finger = sweep.REF_FINGER_UM
    results = []
    for kind in kinds:
        for corner in corners:
            data = sweep.load(kind, corner, sweep.REF_LENGTH_UM, finger_um=reference_finger, folder=folder)
            curve = curve_from_sweep(data)
            p = model(kind, corner, sweep.REF_LENGTH_UM, finger_um=reference_finger, folder=folder)
            entry = {
                "kind": kind, "corner": corner, "params": p,
                "errors": region_errors(p, curve),
                "unfitted": region_errors(p, curve, unfitted_points(curve)),
                "peak_gm_id": float(np.max(curve.gm_id)),
                "early_v": early_voltage(kind, corner, sweep.REF_LENGTH_UM, 10.0, sweep.FIT_VDS,
                                         finger_um=reference_finger, folder=folder),
                "lengths": {},
                "fingers": {},
            }
            swept = sweep.swept_lengths(kind, lengths)
            for length in swept:
                if abs(length - sweep.REF_LENGTH_UM) < 1e-9:
                    continue
                other = sweep.load(kind, corner, length, finger_um=reference_finger, folder=folder)
                other_curve = curve_from_sweep(other)
                own = model(kind, corner, length, finger_um=reference_finger, folder=folder)
                entry["lengths"][length] = {
                    "scaled": region_errors(p, other_curve),
                    "threshold": region_errors(refit(p, other_curve), other_curve),
                    "slope": region_errors(refit(p, other_curve, slope=True), other_curve),
                    "own_params": own,
                    "own": region_errors(own, other_curve),
                    "early_v": early_voltage(kind, corner, length, 10.0, sweep.FIT_VDS, finger_um=reference_finger,
                                             folder=folder),
                }
            for length in swept:
                for finger in fingers:
                    narrow = curve_from_sweep(sweep.load(kind, corner, length, finger_um=finger, folder=folder))
                    own = model(kind, corner, length, finger_um=finger, folder=folder)
                    entry["fingers"][length, finger] = {
                        "params": own,
                        "errors": region_errors(own, narrow),
                        "unfitted": region_errors(own, narrow, unfitted_points(narrow)),
                    }
            results.append(entry)
    return results


def _parameters(p):
    return (f"n = {p.n:.4f}, VTH = {p.vth:.4f} V, theta = {p.theta:.4f} 1/V, alpha = {p.alpha:.4f}, "
            f"beta = {p.beta:.4f}, I_s = {p.i_spec * 1e6:.4f} uA/um")


def _percentages(errors, digits):
    return ", ".join(f"{LABELS[quantity]} {100 * errors[quantity].value:.{digits}f}%" for quantity in QUANTITIES)


def report(results, limit=ERROR_LIMIT):
    """The printed study; returns (lines, largest at the reference length, largest of the own fits at the
    other lengths, largest of the W/L-scaled model, largest of the fits in narrow fingers)."""
    lines = []
    reference, own, scaled, refitted, narrow = [], [], [], [], []
    for entry in results:
        p = entry["params"]
        label = f"{entry['kind']} {entry['corner']}"
        lines.append(f"{label} ({p.temp:g} C), L = {p.length_um:g} um: {_parameters(p)}")
        lines.append(f"  1/(n U_T) = {1 / (p.n * p.ut):.2f} 1/V, highest gm/ID of the sweep = "
                     f"{entry['peak_gm_id']:.2f} 1/V, V_A at gm/ID = 10: {entry['early_v']:.2f} V")
        for key, title in (("errors", "all points"), ("unfitted", "points not fitted")):
            parts = []
            for quantity in QUANTITIES:
                error = entry[key][quantity]
                parts.append(f"{LABELS[quantity]} {100 * error.value:.2f}% (VGS {error.vgs:.2f} V)")
                if key == "errors":
                    reference.append((f"{label} {LABELS[quantity]}", error))
            lines.append(f"  errors, {title}: " + ", ".join(parts))
        for length, other in entry["lengths"].items():
            for quantity in QUANTITIES:
                scaled.append((f"{label} L={length:g} {LABELS[quantity]}", other["scaled"][quantity]))
                own.append((f"{label} L={length:g} {LABELS[quantity]}", other["own"][quantity]))
                refitted.append((f"{label} L={length:g} {LABELS[quantity]}", other["slope"][quantity]))
            lines.append(f"  L = {length:g} um, V_A at gm/ID = 10: {other['early_v']:.2f} V")
            lines.append(f"    reference fit scaled by W/L: {_percentages(other['scaled'], 1)}")
            lines.append(f"    scaled, VTH and I_s fitted again: {_percentages(other['threshold'], 1)}")
            lines.append(f"    scaled, VTH, I_s and n fitted again: {_percentages(other['slope'], 1)}")
            lines.append(f"    own fit: {_percentages(other['own'], 2)}; {_parameters(other['own_params'])}")
        for (length, finger), other in entry.get("fingers", {}).items():
            for quantity in QUANTITIES:
                narrow.append((f"{label} L={length:g} in {finger:g} um fingers {LABELS[quantity]}",
                               other["errors"][quantity]))
            lines.append(f"  L = {length:g} um in {finger:g} um fingers, own fit: {_percentages(other['errors'], 2)}; "
                         f"{_parameters(other['params'])}")
    worst_reference = largest(reference)
    worst_own = largest(own) if own else None
    worst_scaled = largest(scaled) if scaled else None
    if worst_scaled:
        lines.append(f"largest error of the reference fit scaled by W/L at the other lengths: "
                     f"{100 * worst_scaled[1].value:.1f}% ({worst_scaled[0]}), printed, not judged")
    if refitted:
        worst_refitted = largest(refitted)
        lines.append(f"largest error with VTH, I_s and n fitted again at the other lengths: "
                     f"{100 * worst_refitted[1].value:.1f}% ({worst_refitted[0]}), printed, not judged")
    worst_narrow = largest(narrow) if narrow else None
    if worst_narrow:
        verdict = "within" if worst_narrow[1].value <= limit else "ABOVE"
        lines.append(f"largest error of the fits in narrow fingers: {100 * worst_narrow[1].value:.2f}% "
                     f"({worst_narrow[0]}), {verdict} the {100 * limit:g}% limit")
    if worst_own:
        verdict = "within" if worst_own[1].value <= limit else "ABOVE"
        lines.append(f"largest error of the own fits at the other lengths: {100 * worst_own[1].value:.2f}% "
                     f"({worst_own[0]}), {verdict} the {100 * limit:g}% limit")
    verdict = "within" if worst_reference[1].value <= limit else "ABOVE"
    lines.append(f"largest error in the design region (gm/ID {REGION[0]:g} to {REGION[1]:g} 1/V) at the reference "
                 f"length: {100 * worst_reference[1].value:.2f}% ({worst_reference[0]}), {verdict} "
                 f"the {100 * limit:g}% limit")
    return lines, worst_reference, worst_own, worst_scaled, worst_narrow


def main(argv=None):
    parser = argparse.ArgumentParser(description="EKV fit to the committed device sweeps")
    parser.add_argument("--sweeps", type=Path, default=sweep.CASES, help="folder of the sweep CSV files")
    arguments = parser.parse_args(argv)
    started = time.perf_counter()
    try:
        results = study(arguments.sweeps)
    except (sweep.SweepError, ValueError) as error:
        print(f"ekv: {error}", file=sys.stderr)
        return 1
    lines, worst, worst_own, _, worst_narrow = report(results)
    print(f"run time of the fits: {time.perf_counter() - started:.1f} s")
    print("\n".join(lines))
    judged = [worst] + [record for record in (worst_own, worst_narrow) if record]
    return 0 if all(record[1].value <= ERROR_LIMIT for record in judged) else 1


if __name__ == "__main__":
    sys.exit(main())
