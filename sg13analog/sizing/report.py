"""Predicted figures of the OTA's design point at every corner of its limits, beside each row's limit."""

import argparse
import math
import subprocess
import sys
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


def value(figure, row):
    attribute, scale = PREDICTED[row]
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


def _limit_text(limits, row):
    _, low, high, unit, _ = limits[row]
    return f"at least {low:g} {unit}" if low is not None else f"at most {high:g} {unit}"


def lines(design, figures, budgets, limits):
    out = []
    header = f"{'row':<22} {'limit':<22} " + " ".join(f"{figure.corner.name:>10}" for figure in figures)
    out.append(header)
    for row in PREDICTED:
        out.append(f"{row:<22} {_limit_text(limits, row):<22} "
                   + " ".join(f"{value(figure, row):10.3f}" for figure in figures))
    out.append(f"{'p2/fu':<22} {'at least ' + format(ota.P2_RATIO, 'g'):<22} "
               + " ".join(f"{figure.p2_ratio:10.3f}" for figure in figures))
    out.append(f"{'half-width pair noise':<22} {_limit_text(limits, 'input_noise'):<22} "
               + " ".join(f"{figure.noise_half_nv:10.3f}" for figure in figures))
    out.append(f"{STRETCH_ROW + ' (MHz)':<22} {_limit_text(limits, STRETCH_ROW) + ', stretch':<22} "
               + " ".join(f"{figure.closed_loop_hz * 1e-6:10.3f}" for figure in figures))
    out.append(f"{'output common mode (V)':<22} {'VCM':<22} "
               + " ".join(f"{figure.op.vout_cm:10.3f}" for figure in figures))
    out.append("")
    for row in PREDICTED:
        chosen = worst(figures, row, limits)
        out.append(f"worst {row}: {value(chosen, row):.3f} at {chosen.corner.name} ({_limit_text(limits, row)})")
    tt = next(figure for figure in figures if figure.corner.name == OFFSET_CORNER)
    sigma = ota.offset_sigma(design, tt.op) * 1e3
    fingers = ota.offset_sigma(design, tt.op, per_finger=True) * 1e3
    out.append(f"offset sigma at {OFFSET_CORNER}: {sigma:.3f} mV with one instance per device, {fingers:.3f} mV with "
               f"one instance per finger ({_limit_text(limits, OFFSET_ROW)})")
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

# Rz is shorted in the deck, because the Miller approximation's p2 is the pole of the stage without it;
# with Rz in place the second and third poles of the design point form a complex pair
SHORTED_RZ_OHM = 1e-3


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
        f"rz x m {SHORTED_RZ_OHM:g}",
        f"cc m out {n.cc:.6g}",
        f"ctop m 0 {n.ctop:.6g}",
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="predicted figures of the OTA's design point")
    parser.add_argument("--design", type=Path, default=ota.DESIGN, help="the design point")
    parser.add_argument("--limits", type=Path, default=ota.LIMITS, help="the OTA's limits")
    parser.add_argument("--cross-check", action="store_true", help="also hold p2 at tt against ngspice .pz")
    arguments = parser.parse_args(argv)
    try:
        design = ota.from_toml(arguments.design)
        limits = ota.rows(arguments.limits)
        corners, figures, budgets = predict(design, arguments.limits)
        printed = lines(design, figures, budgets, limits)
        ota.refuse_broken(budgets, design.misses)
        missed = misses(figures, limits)
        if arguments.cross_check:
            tt = next(corner for corner in corners if corner.name == OFFSET_CORNER)
            predicted, simulated, vout = cross_check(design, tt)
            printed.append(f"p2 at tt: {predicted / 1e6:.1f} MHz predicted, {simulated / 1e6:.1f} MHz from ngspice .pz "
                           f"(ratio {predicted / simulated:.3f}, output at {vout:.3f} V)")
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
