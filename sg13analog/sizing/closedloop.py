"""Closed-loop mapping of the OTA's open-loop figures: the unity-gain frequency and DC gain that an
inverting stage with R1, R2 parallel C2 and the OTA's input capacitance needs from a bound on its
sensitivity or from a closed-loop bandwidth.

The paper's case follows "MATLAB-Assisted EKV-gm/ID Design Procedure for Two-Stage Miller-Compensated
CMOS OTAs Starting from Closed-Loop Specifications" (Journal of Low Power Electronics and Applications).
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import bisect, brentq

from sg13analog.sizing import noise, sweep

RUNS = sweep.ROOT / "build" / "closedloop"

# the closed-loop bench's stage and the binding rows of ota.limits.toml
R1_OHM = 10e3
R2_OHM = 100e3
OTA_DC_GAIN_DB = 50.0
OTA_UGBW_HZ = 200e6
OTA_PHASE_MARGIN_DEG = 60.0
BANDWIDTH_TARGET_HZ = 20e6

# the paper's example
PAPER_GAIN = 10.0
PAPER_CORNER_HZ = 10e6
PAPER_BOUND = 0.2
PAPER_UGBW_HZ = 440e6
PAPER_LEAST_DC_GAIN_DB = 40.0
# the summary gives no DC gain for the bandwidth step; 60 dB keeps the gain out of the bandwidth
PAPER_DC_GAIN_DB = 60.0
PAPER_MOVES = (-0.50, -0.45, 0.45, 0.50)

SENSITIVITY_STEP = 1.001
SCAN_DECADES = (0.0, 13.0)
SCAN_POINTS_PER_DECADE = 50
UGBW_RANGE_HZ = (1e5, 1e11)
CIN_SHOWN_F = 100e-15

# behavioural OTA of the cross-check decks
POLE_RESISTOR_OHM = 1e3
AC_POINTS_PER_DECADE = 200
AC_RANGE_HZ = (1e3, 10e9)
LOW_FREQUENCY_HZ = 1e3
CROSS_CHECK_LIMIT = 0.02


class CrossCheckError(Exception):
    pass


def _positive(name, value):
    if value is None or not value > 0:  # also refuses NaN
        raise ValueError(f"{name} must be positive, not {value}")


def _check_bound(bound):
    if not 0 < bound < 1:
        raise ValueError(f"sensitivity bound must lie between 0 and 1, not {bound}")


def decibels(ratio):
    return 20 * math.log10(ratio)


@dataclass(frozen=True)
class Ota:
    """A(s) = A0 / ((1 + s/p1)(1 + s/p2)), single-pole when p2 is None; ugbw_hz is where |A| = 1."""

    dc_gain: float
    p1_hz: float
    p2_hz: float | None
    ugbw_hz: float

    @classmethod
    def from_figures(cls, dc_gain_db, ugbw_hz, p2_hz=None, phase_margin_deg=None):
        """p1 is solved so that |A| is exactly 1 at ugbw_hz; p2 is given, or set by the phase margin
        there, or left out."""
        if not dc_gain_db > 0:
            raise ValueError(f"DC gain must be above 0 dB, not {dc_gain_db} dB")
        _positive("unity-gain frequency", ugbw_hz)
        if p2_hz is not None and phase_margin_deg is not None:
            raise ValueError("give either p2 or the phase margin, not both")
        dc_gain = 10 ** (dc_gain_db / 20)

        if phase_margin_deg is not None:
            p2_hz = _p2_from_margin(dc_gain, ugbw_hz, phase_margin_deg)
        if p2_hz is not None:
            _positive("p2", p2_hz)
            excess = dc_gain ** 2 / (1 + (ugbw_hz / p2_hz) ** 2) - 1
            if not excess > 0:
                raise ValueError(f"p2 = {p2_hz:g} Hz takes |A| below 1 before {ugbw_hz:g} Hz")
        else:
            excess = dc_gain ** 2 - 1
        return cls(dc_gain, ugbw_hz / math.sqrt(excess), p2_hz, ugbw_hz)

    @property
    def dc_gain_db(self):
        return decibels(self.dc_gain)

    def gain(self, frequency):
        s = 1j * np.asarray(frequency, dtype=float)
        value = self.dc_gain / (1 + s / self.p1_hz)
        if self.p2_hz is not None:
            value = value / (1 + s / self.p2_hz)
        return value

    def scaled(self, factor):
        """The same OTA with its whole frequency axis times factor, as a change of gm/C moves it."""
        _positive("frequency factor", factor)
        p2_hz = None if self.p2_hz is None else self.p2_hz * factor
        return Ota(self.dc_gain, self.p1_hz * factor, p2_hz, self.ugbw_hz * factor)

    def at_ugbw(self, ugbw_hz):
        _positive("unity-gain frequency", ugbw_hz)
        return self.scaled(ugbw_hz / self.ugbw_hz)


def _p2_from_margin(dc_gain, ugbw_hz, phase_margin_deg):
    if not 0 < phase_margin_deg < 90:
        raise ValueError(f"phase margin must lie between 0 and 90 degrees for a two-pole OTA, "
                         f"not {phase_margin_deg}")
    # the two pole angles at f_u add to 180 - PM, and |A| = 1 there asks A0 cos(a1) cos(a2) = 1
    total = math.radians(180 - phase_margin_deg)

    def excess(angle):
        return dc_gain * math.cos(angle) * math.cos(total - angle) - 1

    if not excess(total / 2) > 0:
        raise ValueError(f"a DC gain of {decibels(dc_gain):.1f} dB cannot give {phase_margin_deg} degrees "
                         f"with two poles")
    first = brentq(excess, total / 2, math.pi / 2, xtol=1e-15)
    return ugbw_hz / math.tan(total - first)


@dataclass(frozen=True)
class Stage:
    """Half circuit of the fully differential inverting stage: R1 from the input to the summing node,
    R2 = gain * R1 parallel C2 from the output back, Cin from the summing node to AC ground. C2 puts the
    network's corner at corner_hz; a purely resistive stage has corner_hz None and no C2."""

    gain: float
    r1_ohm: float = R1_OHM
    corner_hz: float | None = None
    cin_f: float = 0.0

    def __post_init__(self):
        _positive("closed-loop gain", self.gain)
        _positive("R1", self.r1_ohm)
        if self.corner_hz is not None:
            _positive("corner frequency", self.corner_hz)
        if not self.cin_f >= 0:
            raise ValueError(f"input capacitance must not be negative, not {self.cin_f}")

    @property
    def r2_ohm(self):
        return self.gain * self.r1_ohm

    @property
    def c2_f(self):
        if self.corner_hz is None:
            return 0.0
        return 1 / (2 * math.pi * self.corner_hz * self.r2_ohm)

    @property
    def beta0(self):
        return 1 / (1 + self.gain)

    def admittances(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return 1 / self.r1_ohm, 1 / self.r2_ohm + s * self.c2_f, s * self.cin_f

    def feedback(self, frequency):
        y1, y2, yin = self.admittances(frequency)
        return y2 / (y1 + y2 + yin)

    def response(self, ota, frequency):
        """H = -(Y1/Y2) A beta / (1 + A beta)."""
        y1, y2, _ = self.admittances(frequency)
        loop = ota.gain(frequency) * self.feedback(frequency)
        return -(y1 / y2) * loop / (1 + loop)


def f3db(stage, ota):
    """The lowest frequency where |H| falls to |H(0)|/sqrt(2); an unstable stage is refused."""
    check_stable(stage, ota)
    level = abs(stage.response(ota, 0.0)) / math.sqrt(2)
    return _first_fall(lambda frequency: np.abs(stage.response(ota, frequency)), level, "|H| does not fall by 3 dB")[0]


def _grid():
    low, high = SCAN_DECADES
    return np.logspace(low, high, int((high - low) * SCAN_POINTS_PER_DECADE) + 1)


def _first_fall(magnitude, level, failure):
    """The lowest frequency where magnitude falls to level, from a scan of the grid and a root between the
    two grid points around it; also the grid up to that point."""
    grid = _grid()
    below = np.nonzero(magnitude(grid) <= level)[0]
    if not below.size or below[0] == 0:
        raise ValueError(f"{failure} between {grid[0]:g} and {grid[-1]:g} Hz")
    index = below[0]

    def excess(log_frequency):
        return magnitude(10 ** log_frequency) - level

    frequency = 10 ** brentq(excess, math.log10(grid[index - 1]), math.log10(grid[index]), xtol=1e-13)
    return frequency, grid[:index + 1]


def loop_margin(stage, ota):
    """The loop's crossover, where |A beta| = 1, and its phase margin there."""
    def loop(frequency):
        return ota.gain(frequency) * stage.feedback(frequency)

    crossover, scanned = _first_fall(lambda frequency: np.abs(loop(frequency)), 1.0, "|A beta| does not cross 1")

    # the phase is followed from DC, so a loop past -180 degrees reads a negative margin
    unwrapped = np.unwrap(np.angle(loop(scanned)))
    phase = np.angle(loop(crossover))
    phase += 2 * math.pi * round((unwrapped[-1] - phase) / (2 * math.pi))
    return crossover, 180 + math.degrees(phase)


def check_stable(stage, ota):
    crossover, margin = loop_margin(stage, ota)
    if not margin > 0:
        raise ValueError(f"the loop has {margin:.1f} degrees of phase margin at {crossover:g} Hz, so the stage is "
                         f"unstable")


def peaking_db(stage, ota):
    """The highest |H| over |H(0)| on the scan grid, in dB; 0 where the response never rises."""
    check_stable(stage, ota)
    response = np.abs(stage.response(ota, _grid()))
    return decibels(max(response.max(), abs(stage.response(ota, 0.0))) / abs(stage.response(ota, 0.0)))


def dc_gain_error(stage, ota):
    """1 - |H(0)|/gain, which is 1/(1 + A0 beta0)."""
    return 1 - abs(stage.response(ota, 0.0)) / stage.gain


def sensitivity(stage, ota, step=SENSITIVITY_STEP):
    """Normalised sensitivity of the stage's -3 dB bandwidth to the OTA's unity-gain frequency,
    S = d ln f_3dB / d ln f_u, taken as a central difference with the OTA's whole frequency axis (p1 and
    p2 together) scaled by step and by 1/step. For a single-pole OTA with Cin = 0 it is
    1/(1 + beta0 f_u / f_c) to first order, and 1 for a purely resistive stage. The same definition for
    the DC gain, S_A0 = d ln |H(0)| / d ln A0, is exactly 1/(1 + A0 beta0)."""
    up = f3db(stage, ota.scaled(step))
    down = f3db(stage, ota.scaled(1 / step))
    return math.log(up / down) / (2 * math.log(step))


class Least(NamedTuple):
    numeric_hz: float | None
    first_order_hz: float | None


def least_ugbw(stage, bound, ota):
    """The least f_u of ota's shape at which S equals bound, numerically and to first order; None where
    no f_u in UGBW_RANGE_HZ meets it, as for a purely resistive stage."""
    _check_bound(bound)
    first_order = None
    if stage.corner_hz is not None:
        first_order = (1 / bound - 1) * stage.corner_hz / stage.beta0

    numeric = _least_on_range(lambda ugbw: sensitivity(stage, ota.at_ugbw(ugbw)) - bound,
                              f"S is within {bound} already")
    return Least(numeric, first_order)


def least_ugbw_for_bandwidth(stage, target_hz, ota):
    """The least f_u of ota's shape at which the stage's -3 dB bandwidth reaches target_hz; None when no
    f_u in UGBW_RANGE_HZ reaches it."""
    _positive("target bandwidth", target_hz)

    return _least_on_range(lambda ugbw: math.log(target_hz / f3db(stage, ota.at_ugbw(ugbw))),
                           f"the bandwidth is above {target_hz:g} Hz already")


def _least_on_range(shortfall, already):
    """The least f_u in UGBW_RANGE_HZ at which shortfall(f_u), falling with f_u, reaches 0, by bisection in
    log f_u; None when it is still above 0 at the top of the range."""
    low, high = (math.log(value) for value in UGBW_RANGE_HZ)

    def excess(log_ugbw):
        return shortfall(math.exp(log_ugbw))

    if not excess(low) > 0:
        raise ValueError(f"{already} at {UGBW_RANGE_HZ[0]:g} Hz")
    if excess(high) > 0:
        return None
    return math.exp(bisect(excess, low, high, xtol=1e-10))


def least_dc_gain(stage, bound):
    """The least A0 (as a ratio) with S_A0 = 1/(1 + A0 beta0) within bound."""
    _check_bound(bound)
    return (1 / bound - 1) / stage.beta0


def deck(stage, ota, title):
    """The fully differential stage around a behavioural differential OTA, ideal elements only."""
    lines = [
        f"gain-of-{stage.gain:g} stage around a behavioural OTA: {title}",
        "vcm cm 0 0",
        "vip vip 0 dc 0 ac 0.5",
        "vin vin 0 dc 0 ac -0.5",
        f"r1p vip inn {stage.r1_ohm:.9g}",
        f"r1n vin inp {stage.r1_ohm:.9g}",
        f"r2p outp inn {stage.r2_ohm:.9g}",
        f"r2n outn inp {stage.r2_ohm:.9g}",
    ]
    if stage.c2_f:
        lines += [f"c2p outp inn {stage.c2_f:.9g}", f"c2n outn inp {stage.c2_f:.9g}"]
    if stage.cin_f:
        lines += [f"cinp inp 0 {stage.cin_f:.9g}", f"cinn inn 0 {stage.cin_f:.9g}"]

    # one RC section per pole, with unity buffers between them
    lines.append(f"e1 a1 0 inp inn {ota.dc_gain:.9g}")
    poles = [ota.p1_hz] + ([] if ota.p2_hz is None else [ota.p2_hz])
    node = "a1"
    for index, pole in enumerate(poles, 1):
        capacitance = 1 / (2 * math.pi * POLE_RESISTOR_OHM * pole)
        lines += [f"rp{index} {node} p{index} {POLE_RESISTOR_OHM:g}", f"cp{index} p{index} 0 {capacitance:.9g}"]
        node = f"b{index}"
        lines.append(f"eb{index} {node} 0 p{index} 0 1")
    lines += [f"eop outp cm {node} 0 0.5", f"eon outn cm {node} 0 -0.5"]

    low, high = AC_RANGE_HZ
    lines += [
        ".control",
        "set num_threads=1",
        f"ac dec {AC_POINTS_PER_DECADE} {low:g} {high:g}",
        "let vout = mag(v(outp) - v(outn))",
        f"meas ac g0 find vout at={LOW_FREQUENCY_HZ:g}",
        "let level = g0 / sqrt(2)",
        "meas ac f3db when vout=$&level fall=1",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def cross_check_cases():
    """name: (stage, OTA) of the two decks compared against the formulas."""
    return {
        "resistive": (Stage(R2_OHM / R1_OHM, R1_OHM, None, CIN_SHOWN_F),
                      Ota.from_figures(OTA_DC_GAIN_DB, OTA_UGBW_HZ, phase_margin_deg=OTA_PHASE_MARGIN_DEG)),
        "rc": (Stage(PAPER_GAIN, R1_OHM, PAPER_CORNER_HZ, CIN_SHOWN_F),
               Ota.from_figures(PAPER_LEAST_DC_GAIN_DB, PAPER_UGBW_HZ, p2_hz=2.2 * PAPER_UGBW_HZ)),
    }


def cross_check(name, stage, ota, runs=RUNS, pdk_root=None):
    """ngspice against the formulas: {'bandwidth': (spice, formula), 'gain_error': (spice, formula)}."""
    folder = Path(runs) / name
    output = sweep.run_ngspice(folder, "closedloop.sp", deck(stage, ota, name), pdk_root)
    figures = sweep.printed_figures(output, {"g0", "f3db"}, f"{folder}/ngspice.out", CrossCheckError)
    return {
        "bandwidth": (figures["f3db"], f3db(stage, ota)),
        "gain_error": (1 - figures["g0"] / stage.gain, float(dc_gain_error(stage, ota))),
    }


def _mhz(value):
    return "not met" if value is None else f"{value / 1e6:.1f} MHz"


def _loop(stage, ota):
    crossover, margin = loop_margin(stage, ota)
    return f"{crossover / 1e6:.1f} MHz {margin:.1f} deg"


def _row(label, *cells):
    return f"{label:<40}" + "".join(f"{cell:<20}" for cell in cells).rstrip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--cin-ff", type=float, default=None,
                        help="the OTA's input capacitance on each summing node, fF; by default the Cgg of the "
                             "input pair that noise sizing gives at ss_hot")
    parser.add_argument("--cross-check", action="store_true",
                        help="also run the two ngspice decks and print them beside the formulas")
    arguments = parser.parse_args(argv)
    if arguments.cin_ff is None:
        _, _, sizing, design, _ = noise.sized_first_stage()
        arguments.cin_ff = noise.input_capacitance(design, sizing) * 1e15
        pair = (f"the input pair of noise sizing ({design.pair_width_um:g} um / {design.pair_length_um:g} um) "
                f"at {sizing.name}")
    else:
        pair = "given"
    if not arguments.cin_ff >= 0:
        parser.error("--cin-ff must not be negative")

    # paper's case
    paper = Stage(PAPER_GAIN, R1_OHM, PAPER_CORNER_HZ)
    paper_template = Ota.from_figures(PAPER_DC_GAIN_DB, PAPER_UGBW_HZ)
    paper_least = least_ugbw(paper, PAPER_BOUND, paper_template)
    paper_ota = paper_template.at_ugbw(paper_least.numeric_hz)
    paper_bandwidth = f3db(paper, paper_ota)
    paper_sensitivity = sensitivity(paper, paper_ota)
    columns = [{
        "dc_gain": f"{paper_ota.dc_gain_db:.1f} dB",
        "ugbw": _mhz(paper_ota.ugbw_hz),
        "bandwidth": f"{paper_bandwidth / 1e6:.2f} MHz",
        "loop": _loop(paper, paper_ota),
        "peaking": f"{peaking_db(paper, paper_ota):.2f} dB",
        "sensitivity": f"{paper_sensitivity:.3f}",
        "least": _mhz(paper_least.numeric_hz),
        "least_first": _mhz(paper_least.first_order_hz),
        "rc": "-", "rc_first": "-", "for_bandwidth": "-",
        "gain_error": f"{100 * dc_gain_error(paper, paper_ota):.2f}%",
        "least_dc_gain": f"{decibels(least_dc_gain(paper, PAPER_BOUND)):.1f} dB",
    }]

    # our stage without Cin and with the pair's
    ota = Ota.from_figures(OTA_DC_GAIN_DB, OTA_UGBW_HZ, phase_margin_deg=OTA_PHASE_MARGIN_DEG)
    ours_sensitivity = []
    for cin in (0.0, arguments.cin_ff * 1e-15):
        stage = Stage(R2_OHM / R1_OHM, R1_OHM, None, cin)
        rc = Stage(R2_OHM / R1_OHM, R1_OHM, BANDWIDTH_TARGET_HZ, cin)
        least = least_ugbw(stage, PAPER_BOUND, ota)
        rc_least = least_ugbw(rc, PAPER_BOUND, ota)
        ours_sensitivity.append(sensitivity(stage, ota))
        columns.append({
            "dc_gain": f"{ota.dc_gain_db:.1f} dB",
            "ugbw": _mhz(ota.ugbw_hz),
            "bandwidth": f"{f3db(stage, ota) / 1e6:.2f} MHz",
            "loop": _loop(stage, ota),
            "peaking": f"{peaking_db(stage, ota):.2f} dB",
            "sensitivity": f"{ours_sensitivity[-1]:.3f}",
            "least": _mhz(least.numeric_hz),
            "least_first": _mhz(least.first_order_hz),
            "rc": _mhz(rc_least.numeric_hz),
            "rc_first": _mhz(rc_least.first_order_hz),
            "for_bandwidth": _mhz(least_ugbw_for_bandwidth(stage, BANDWIDTH_TARGET_HZ, ota)),
            "gain_error": f"{100 * dc_gain_error(stage, ota):.2f}%",
            "least_dc_gain": f"{decibels(least_dc_gain(stage, PAPER_BOUND)):.1f} dB",
        })

    bound = f"{100 * PAPER_BOUND:g}%"
    target = _mhz(BANDWIDTH_TARGET_HZ)
    labels = {
        "dc_gain": "OTA DC gain",
        "ugbw": "OTA f_u",
        "bandwidth": "stage -3 dB bandwidth at that f_u",
        "loop": "loop crossover and phase margin",
        "peaking": "peaking of the stage's response",
        "sensitivity": "S = d ln f_3dB / d ln f_u there",
        "least": f"least f_u for S <= {bound}, numeric",
        "least_first": f"least f_u for S <= {bound}, first order",
        "rc": f"same with C2 for a {target} corner",
        "rc_first": "same with C2, first order",
        "for_bandwidth": f"least f_u for a {target} bandwidth",
        "gain_error": "DC gain error 1/(1 + A0 beta0)",
        "least_dc_gain": f"least DC gain for S_A0 <= {bound}",
    }
    print("closed-loop needs of the OTA in a gain-of-10 inverting stage, S = d ln f_3dB / d ln f_u")
    print(f"paper: f_c = {PAPER_CORNER_HZ / 1e6:g} MHz, single-pole OTA of {PAPER_DC_GAIN_DB:g} dB, Cin = 0; "
          f"the summary gives neither resistors")
    print("  nor input capacitance, and R1 does not matter when Cin = 0")
    print(f"ours: R1 = {R1_OHM / 1e3:g} kohm, R2 = {R2_OHM / 1e3:g} kohm, no C2, two-pole OTA with "
          f"{OTA_PHASE_MARGIN_DEG:g} degrees at f_u")
    print(f"ours: Cin = {arguments.cin_ff:.1f} fF, {pair}")
    print(_row("", "paper", "ours, Cin 0", f"ours, Cin {arguments.cin_ff:.1f} fF"))
    for key, label in labels.items():
        print(_row(label, *(column[key] for column in columns)))

    print(f"paper: least f_u {paper_least.numeric_hz / 1e6:.1f} MHz numeric against its {_mhz(PAPER_UGBW_HZ)}, "
          f"ratio {paper_least.numeric_hz / PAPER_UGBW_HZ:.4f}")
    print("  the first-order form leaves out the s^2/(w_u w_c) term of the stage's denominator")
    print(_row("paper: f_u moved by", "f_3dB moves by", "S x move"))
    for move in PAPER_MOVES:
        moved = f3db(paper, paper_ota.scaled(1 + move))
        print(_row(f"  {100 * move:+.0f}%", f"{100 * (moved / paper_bandwidth - 1):+.1f}%",
                   f"{100 * paper_sensitivity * move:+.1f}%"))
    paper_error = 1 / (1 + 10 ** (PAPER_LEAST_DC_GAIN_DB / 20) * paper.beta0)
    print(f"paper's {PAPER_LEAST_DC_GAIN_DB:g} dB least DC gain: the {bound} bound asks only "
          f"{decibels(least_dc_gain(paper, PAPER_BOUND)):.1f} dB; {PAPER_LEAST_DC_GAIN_DB:g} dB leaves a static "
          f"gain error of {100 * paper_error:.1f}%")
    print(f"ours: a resistive stage cannot meet the {bound} bound at any f_u; the OTA sets its bandwidth, "
          f"so S is {ours_sensitivity[0]:.2f} at {_mhz(OTA_UGBW_HZ)}")
    first_order = _mhz(BANDWIDTH_TARGET_HZ * (1 + R2_OHM / R1_OHM))
    print(f"ours: the {target} row needs less than {target} / beta0 = {first_order}, "
          f"as |A| = 1 at f_u with p2 near it puts A0 p1 at {ota.dc_gain * ota.p1_hz / ota.ugbw_hz:.2f} f_u")
    print("  and Cin's pole in the loop takes phase margin, which lifts the response near the band edge")
    if arguments.cross_check:
        print(_row("ngspice against the formulas", "ngspice", "formula", "ngspice/formula"))
        for name, (stage, case_ota) in cross_check_cases().items():
            try:
                figures = cross_check(name, stage, case_ota)
            except (CrossCheckError, sweep.SweepError) as error:
                print(f"closedloop: {error}", file=sys.stderr)
                return 1
            for key, (spice, formula) in figures.items():
                scale, unit = (1e-6, "MHz") if key == "bandwidth" else (100, "%")
                print(_row(f"  {name}, {key.replace('_', ' ')}", f"{spice * scale:.6f} {unit}",
                           f"{formula * scale:.6f} {unit}", f"{spice / formula:.7f}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
