"""Predicted figures of the OTA's design point at every corner of its limits, beside each row's limit and, when a
sign-off run is given, beside its simulated figures."""

import argparse
import csv
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from sg13analog.sizing import ota, passives, sweep

# row of the limits: attribute of ota.Figures and its scale to the row's unit
PREDICTED = {
    "dc_gain": ("dc_gain_db", 1.0),
    "unity_gain_bandwidth": ("ugbw_hz", 1e-6),
    "phase_margin": ("phase_margin_deg", 1.0),
    "input_noise": ("noise_nv", 1.0),
    "supply_current": ("supply_ma", 1.0),
    "cmfb_phase_margin": ("cmfb_margin_deg", 1.0),
}
OFFSET_ROW = "offset_sigma"
STRETCH_ROW = "closed_loop_bandwidth"
OFFSET_CORNER = "tt"
GALLERY_PAIR_MV = 0.796        # pair_offset_sigma at tt, 40 samples (doc/primitives.md, Pair offset)
RUNS = sweep.ROOT / "build" / "p2_check"


class ReportError(Exception):
    pass


# the rows set beside simulated figures, the offset sigma and the stretch row added
COMPARED = {**PREDICTED, OFFSET_ROW: ("offset_mv", 1.0), STRETCH_ROW: ("closed_loop_hz", 1e-6)}


def value(figure, row):
    attribute, scale = COMPARED[row]
    return getattr(figure, attribute) * scale


def worst(figures, row, limits):
    """The figure of the corner nearest to or furthest past the row's limit; the first of equal ones."""
    figures = list(figures)
    if not figures:
        raise ReportError(f"no corners to judge {row}")
    _, low, high, _, _ = limits[row]
    if low is not None:
        return min(figures, key=lambda figure: value(figure, row))
    if high is not None:
        return max(figures, key=lambda figure: value(figure, row))
    raise ReportError(f"row {row} has neither a min nor a max")


def misses(figures, limits):
    """(row, corner, value, limit) of every prediction past its row."""
    result = []
    for row in PREDICTED:
        if row not in limits:
            raise ReportError(f"the limits hold no row {row}")
        _, low, high, _, _ = limits[row]
        for figure in figures:
            number = value(figure, row)
            if not math.isfinite(number):
                raise ReportError(f"{row} at {figure.corner.name} has no finite prediction")
            if (low is not None and number < low) or (high is not None and number > high):
                result.append((row, figure.corner.name, number, low if low is not None else high))
    return result


def _row(label, note, width, numbers):
    return f"{label:<22} {note:<{width}} " + " ".join(f"{number:10.3f}" for number in numbers)


def _limit_text(limits, row):
    _, low, high, unit, _ = limits[row]
    return f"at least {low:g} {unit}" if low is not None else f"at most {high:g} {unit}"


def lines(design, figures, budgets, limits):
    out = []
    header = f"{'row':<22} {'limit':<22} " + " ".join(f"{figure.corner.name:>10}" for figure in figures)
    out.append(header)
    for row in PREDICTED:
        out.append(_row(row, _limit_text(limits, row), 22, [value(figure, row) for figure in figures]))
    out.append(_row("p2/fu", "at least " + format(ota.P2_RATIO, "g"), 22, [figure.p2_ratio for figure in figures]))
    out.append(_row("half-width pair noise", _limit_text(limits, "input_noise"), 22,
                    [figure.noise_half_nv for figure in figures]))
    out.append(_row(STRETCH_ROW + " (MHz)", _limit_text(limits, STRETCH_ROW) + ", stretch", 22,
                    [value(figure, STRETCH_ROW) for figure in figures]))
    out.append(_row("output common mode (V)", "VCM", 22, [figure.op.vout_cm for figure in figures]))
    out.append("")
    for row in PREDICTED:
        chosen = worst(figures, row, limits)
        out.append(f"worst {row}: {value(chosen, row):.3f} at {chosen.corner.name} ({_limit_text(limits, row)})")
    tt = next(figure for figure in figures if figure.corner.name == OFFSET_CORNER)
    fingers = ota.offset_sigma(design, tt.op, per_finger=True) * 1e3
    out.append(f"offset sigma at {OFFSET_CORNER}: {tt.offset_mv:.3f} mV with one instance per device, {fingers:.3f} mV "
               f"with one instance per finger ({_limit_text(limits, OFFSET_ROW)})")
    out.append(f"gallery pair_pmos: threshold part {ota.gallery_pair_offset() * 1e3:.3f} mV against the row's "
               f"{GALLERY_PAIR_MV:g} mV of 40 samples")
    out.append("")
    out += [budget.line() for budget in budgets]
    for name, corner, number in design.misses:
        out.append(f"recorded miss in the design point: {name} at {corner} is {number:.3f}")
    narrow = sorted({f"{name} at {figure.corner.name} ({vds:.3f} V)" for figure in figures
                     for name, vds in figure.op.vds.items() if vds < sweep.VDS_OF_VGS_SWEEPS[0]})
    if narrow:
        out.append(f"read at |VDS| = {sweep.VDS_OF_VGS_SWEEPS[0]:g} V: " + ", ".join(narrow))
    return out


def predict(design, limits_path=ota.LIMITS):
    corners = ota.limit_corners(limits_path)
    figures = [ota.evaluate(design, corner) for corner in corners]
    return corners, figures, ota.budgets(design, corners, figures)


# cross-check of p2

def second_stage_deck(design, corner):
    """The second stage alone at a corner, with its devices from the design point and the first stage as an
    ideal transconductor into its own conductance and capacitance; a 1 GH loop holds the output at VCM."""
    op = ota.operating_point(design, corner)
    n = ota.nodes(design, op)
    d = design
    m5, m7 = d["M5"], d["M7"]
    b = op.biases
    vcm = d.vcm_of_vdd * corner.vdd
    cgg5, cgd5 = ota.capacitance(m5, corner, b["M5"].vgs, op.vds["M5"])
    _, cgd7 = ota.capacitance(m7, corner, b["M7"].vgs, op.vds["M7"])
    first = n.c1 - (cgg5 - cgd5)
    load = (n.cout - cgd7 - ota.drain_junction(m5, corner, vcm) - ota.drain_junction(m7, corner, corner.vdd - vcm))
    process = corner.process
    return "\n".join([
        f"second stage of the design point at {corner.name}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {corner.temp:g}",
        f"vdd vdd 0 {corner.vdd:g}",
        f"vb vb 0 {corner.vdd - b['M7'].vgs:.6f}",
        "vin in 0 dc 0 ac 1",
        f"gin 0 x in 0 {n.gm1:.6g}",
        f"rfirst x 0 {1 / n.g1:.6g}",
        f"cfirst x 0 {first:.6g}",
        "lhold x hold 1G",
        f"ehold hold 0 value={{{b['M5'].vgs:.6f} + 10 * (v(out) - {vcm:.6f})}}",
        f"xm5 out x 0 0 {sweep.TYPES['nmos']} w={m5.width_um:g}u l={m5.length_um:g}u ng={m5.fingers}",
        f"xm7 out vb vdd vdd {sweep.TYPES['pmos']} w={m7.width_um:g}u l={m7.length_um:g}u ng={m7.fingers}",
        # Rz is left out, because the Miller approximation's p2 is the pole of the stage without it; with Rz the
        # second and third poles form a complex pair, and a 1 mohm short in its place left ngspice's pole search
        # at its iteration limit
        f"cc x out {n.cc:.6g}",
        f"ctop x 0 {n.ctop:.6g}",
        f"cload out 0 {load + n.shunt:.6g}",
        f"rsense out 0 {n.sense:.6g}",
        ".control",
        "set num_threads=1",
        "op",
        'echo "vout $&v(out)"',
        "pz in 0 out 0 vol pol",
        "print all",
        ".endc",
        ".end",
        "",
    ]), ota.second_pole(n)


def poles(text):
    """The real parts of the poles that ngspice printed, in rad/s."""
    found = []
    for line in text.splitlines():
        if line.strip().startswith("pole("):
            try:
                real = float(line.split("=", 1)[1].split(",")[0])
            except (IndexError, ValueError):
                raise ReportError(f"unreadable pole line: {line.strip()}") from None
            found.append(abs(real))
    if not found:
        raise ReportError("ngspice printed no poles")
    return sorted(found)


def second_pole_hz(text, floor_rad=1e3):
    """The second pole above floor_rad, which leaves out the 1 GH loop's pole near DC."""
    above = [pole for pole in poles(text) if pole > floor_rad]
    if len(above) < 2:
        raise ReportError(f"fewer than two poles above {floor_rad:g} rad/s")
    return above[1] / (2 * math.pi)


def cross_check(design, corner, runs=RUNS, pdk_root=None):
    deck, predicted = second_stage_deck(design, corner)
    text = sweep.run_ngspice(Path(runs) / corner.name, "second_stage.sp", deck, pdk_root)
    vout = [line for line in text.splitlines() if line.startswith("vout ")]
    if not vout:
        raise ReportError("the second-stage deck printed no output voltage")
    return predicted, second_pole_hz(text), float(vout[0].split()[1])


# simulated figures

# row: bound of predicted minus simulated and its unit, where % is of the simulated value; the offset's bound
# allows twice the 11% standard error of a sigma taken from 40 samples
BOUNDS = {
    "dc_gain": (1.0, "dB"),
    "unity_gain_bandwidth": (5.0, "%"),
    "phase_margin": (3.0, "degrees"),
    "input_noise": (5.0, "%"),
    "supply_current": (3.0, "%"),
    "cmfb_phase_margin": (3.0, "degrees"),
    "offset_sigma": (25.0, "%"),
    "closed_loop_bandwidth": (5.0, "%"),
}
JUDGED_CORNERS = ("tt", "ss_hot")
# rows simulated at one corner only, over mismatch samples
SAMPLED_ROWS = {OFFSET_ROW: (OFFSET_CORNER,)}
SAMPLED_WHERE = re.compile(r"sigma of \d+ samples")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout")


@dataclass(frozen=True)
class Comparison:
    row: str
    corner: str
    predicted: float
    simulated: float
    unit: str

    @property
    def difference(self):
        if BOUNDS[self.row][1] == "%":
            return 100 * (self.predicted - self.simulated) / self.simulated
        return self.predicted - self.simulated

    @property
    def held(self):
        # the margin of 1e-9 keeps a difference of exactly the bound held despite the rounding of the subtraction
        return abs(self.difference) <= BOUNDS[self.row][0] * (1 + 1e-9)


def read_values(path):
    """The schematic figures of a sign-off run as {(row, corner): (value, unit)}; layout lines are split only. A
    row over mismatch samples names its corner and its statistic, as in "tt, sigma of 40 samples"."""
    try:
        with open(path, newline="") as file:
            table = list(csv.reader(file))
    except FileNotFoundError:
        raise ReportError(f"the simulated figures {path} are missing") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ReportError(f"the simulated figures {path} cannot be read: {error}") from None
    if not table or table[0] != VALUES_HEADER:
        raise ReportError(f"{path} has an unknown header: {','.join(table[0]) if table else 'none'}")

    found = {}
    for number, line in enumerate(table[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise ReportError(f"line {number} of {path} has {len(line)} columns, not {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = line
        if netlist not in NETLISTS:
            raise ReportError(f"line {number} of {path} names an unknown netlist: {netlist}")
        if netlist != "schematic":
            continue
        corner, _, statistic = where.partition(", ")
        if statistic and not SAMPLED_WHERE.fullmatch(statistic):
            raise ReportError(f"line {number} of {path} names an unknown statistic: {statistic}")
        try:
            figure = float(text)
        except ValueError:
            figure = math.nan
        if not math.isfinite(figure):
            raise ReportError(f"line {number} of {path} has no finite number: {text}")
        if (row, corner) in found:
            raise ReportError(f"{path} holds {row} at {corner} twice")
        found[row, corner] = (figure, unit)
    if not found:
        raise ReportError(f"{path} holds no schematic figures")
    return found


def check_age(values, design):
    if Path(values).stat().st_mtime < Path(design).stat().st_mtime:
        raise ReportError(f"the simulated figures {values} are older than the design point {design}")


def git(root, *arguments):
    try:
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
    except OSError as error:
        raise ReportError(f"git cannot be run in {root}, so the run's commit cannot be named: {error}") from None
    except subprocess.CalledProcessError as error:
        raise ReportError(f"git {' '.join(arguments)} failed in {root}: {error.stderr.strip()}") from None


def commit(root=sweep.ROOT):
    name = git(root, "rev-parse", "--short", "HEAD")
    if git(root, "status", "--porcelain", "--untracked-files=no"):
        name += " plus local changes"
    return name


def compare(figures, simulated, limits):
    """A Comparison of every row of BOUNDS at every corner of the figures, or at its own corners for a row over
    mismatch samples, row by row in corner order."""
    names = [figure.corner.name for figure in figures]
    for corner in JUDGED_CORNERS:
        if corner not in names:
            raise ReportError(f"no prediction at {corner}, where the simulated figures are judged")
    result = []
    for row in BOUNDS:
        unit = limits[row][3]
        chosen = [figure for figure in figures if figure.corner.name in SAMPLED_ROWS.get(row, names)]
        if not chosen:
            raise ReportError(f"no prediction at {', '.join(SAMPLED_ROWS[row])}, where {row} is simulated")
        for figure in chosen:
            corner = figure.corner.name
            if (row, corner) not in simulated:
                raise ReportError(f"the simulated figures hold no {row} at {corner}")
            number, given = simulated[row, corner]
            if given != unit:
                raise ReportError(f"the simulated {row} at {corner} is in {given}, not {unit}")
            if number == 0 and BOUNDS[row][1] == "%":
                raise ReportError(f"the simulated {row} at {corner} is zero")
            result.append(Comparison(row, corner, value(figure, row), number, unit))
    return result


def largest(comparisons, row):
    """The comparison of the row with the largest difference in magnitude; the first of equal ones."""
    return max((comparison for comparison in comparisons if comparison.row == row),
               key=lambda comparison: abs(comparison.difference))


def past(comparisons):
    return [comparison for comparison in comparisons
            if comparison.corner in JUDGED_CORNERS and not comparison.held]


def _bound_text(row):
    bound, unit = BOUNDS[row]
    return f"{bound:g}%" if unit == "%" else f"{bound:g} {unit}"


def _difference_text(comparison):
    unit = BOUNDS[comparison.row][1]
    return f"{comparison.difference:+.3f}" + ("%" if unit == "%" else f" {unit}")


def simulated_lines(comparisons, source):
    out = ["", f"simulated figures: {source}"]
    corners = list(dict.fromkeys(comparison.corner for comparison in comparisons))
    out.append(f"{'row':<22} {'':<28} " + " ".join(f"{corner:>10}" for corner in corners))
    for row in BOUNDS:
        chosen = {comparison.corner: comparison for comparison in comparisons if comparison.row == row}
        unit = next(iter(chosen.values())).unit
        for label, number in ((f"predicted ({unit})", lambda comparison: comparison.predicted),
                              (f"simulated ({unit})", lambda comparison: comparison.simulated),
                              ("difference, bound " + _bound_text(row), lambda comparison: comparison.difference)):
            cells = [f"{number(chosen[corner]):10.3f}" if corner in chosen else f"{'-':>10}" for corner in corners]
            out.append(f"{row if label.startswith('predicted') else '':<22} {label:<28} " + " ".join(cells))
    out.append("")

    judged = " and ".join(JUDGED_CORNERS)
    beyond = past(comparisons)
    for row in BOUNDS:
        chosen = largest(comparisons, row)
        verdict = "past" if any(comparison.row == row for comparison in beyond) else "held"
        at = " and ".join(corner for corner in JUDGED_CORNERS
                          if any(comparison.row == row and comparison.corner == corner for comparison in comparisons))
        out.append(f"largest {row} difference: {_difference_text(chosen)} at {chosen.corner}, "
                   f"bound of {_bound_text(row)} {verdict} at {at}")
    for comparison in beyond:
        out.append(f"PAST BOUND {comparison.row} at {comparison.corner}: {comparison.predicted:.3f} {comparison.unit} "
                   f"predicted, {comparison.simulated:.3f} {comparison.unit} simulated, "
                   f"difference {_difference_text(comparison)}, bound {_bound_text(comparison.row)}")
    count = sum(comparison.corner in JUDGED_CORNERS for comparison in comparisons)
    out.append(f"{len(beyond)} of {count} predictions at {judged} are past their bounds")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="predicted figures of the OTA's design point")
    parser.add_argument("--design", type=Path, default=ota.DESIGN, help="the design point")
    parser.add_argument("--limits", type=Path, default=ota.LIMITS, help="the OTA's limits")
    parser.add_argument("--cross-check", action="store_true", help="also hold p2 at tt against ngspice .pz")
    parser.add_argument("--values", type=Path, help="a sign-off run's values.csv, set beside the predictions")
    arguments = parser.parse_args(argv)
    try:
        design = ota.from_toml(arguments.design)
        limits = ota.rows(arguments.limits)
        if arguments.values:
            run_values = read_values(arguments.values)
            check_age(arguments.values, arguments.design)
            run = commit()
        corners, figures, budgets = predict(design, arguments.limits)
        printed = lines(design, figures, budgets, limits)
        ota.refuse_broken(budgets, design.misses)
        missed = misses(figures, limits)
        if arguments.cross_check:
            tt = next(corner for corner in corners if corner.name == OFFSET_CORNER)
            predicted, simulated, vout = cross_check(design, tt)
            printed.append(f"p2 at tt: {predicted / 1e6:.1f} MHz predicted, {simulated / 1e6:.1f} MHz from ngspice .pz "
                           f"(ratio {predicted / simulated:.3f}, output at {vout:.3f} V)")
        if arguments.values:
            printed += simulated_lines(compare(figures, run_values, limits),
                                       f"{arguments.values}, schematic, run at commit {run}")
    except (ota.DesignError, ReportError, passives.KitError, sweep.SweepError, ValueError,
            subprocess.SubprocessError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed))
    for row, corner, number, limit in missed:
        print(f"MISSED {row} at {corner}: {number:.3f} against {limit:g}")
    print("all predictions meet their rows" if not missed else f"{len(missed)} predictions miss their rows")
    return 0 if not missed else 1


if __name__ == "__main__":
    sys.exit(main())
