"""Noise-driven sizing of the OTA's PMOS input pair and its NMOS loads, from the first stage's
differential input-referred density at 10 MHz,

    v_n^2 = 2 * 4 k T (gamma_1 gm_1 + gamma_3 gm_3) / gm_1^2

with gm from the EKV model and gamma, the excess-noise factor S_id / (4 k T gm), from the drain-noise
sweeps. The loads' W/L is N times the pair's.
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from sg13analog.sizing import caps, drain_noise, ekv, sweep

LIMITS = sweep.ROOT / "signoff" / "ota.limits.toml"
BENCH_RUNS = sweep.ROOT / "build" / "noise_bench"
NOISE_ROW = "input_noise"
SIZING_CORNER = "ss_hot"

# design choices of the first stage
BUDGET_NV = 13.5
PAIR_LENGTH_UM = 0.5
PAIR_GM_ID = 12.0
PAIR_FINGER_UM = 2.0
LOAD_LENGTH_UM = 1.0
LOAD_SCALE = 0.2
LOAD_FINGER_UM = 1.0
FINGER_GROUP = 8

# input common mode and first-stage output (the gate of M5), estimates until synthesis sets them
VICM = 0.3
V_FIRST = 0.4


@dataclass(frozen=True)
class Corner:
    name: str
    model: str
    temp: float
    vdd: float


def swept_corners(path=LIMITS):
    """Each corner of the OTA's limits as its entry and the swept corner of the same process and temperature;
    the crossing corners differ only in their passives, so they share their process corner's model."""
    limits = _limits(path)
    corners = []
    for entry in limits.get("corner", []):
        try:
            name, process, temp = entry["name"], entry["process"], float(entry["temp"])
            float(entry["vdd"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: a corner lacks its name, process, temp or vdd: {entry}") from None
        models = [key for key, (swept, swept_temp) in sweep.CORNERS.items()
                  if swept == process and abs(swept_temp - temp) < 1e-9]
        if not models:
            raise ValueError(f"{path}: corner {name} ({process} at {temp:g} C) has no swept model")
        corners.append((entry, models[0]))
    if not corners:
        raise ValueError(f"{path}: no corners")
    return corners


def limit_corners(path=LIMITS):
    return [Corner(entry["name"], model, float(entry["temp"]), float(entry["vdd"]))
            for entry, model in swept_corners(path)]


def noise_limit_nv(path=LIMITS):
    for entry in _limits(path).get("spec", []):
        if entry.get("name") == NOISE_ROW:
            if entry.get("unit") != "nV/rtHz" or "max" not in entry:
                raise ValueError(f"{path}: row {NOISE_ROW} is not a maximum in nV/rtHz")
            return float(entry["max"])
    raise ValueError(f"{path}: no row {NOISE_ROW}")


def _limits(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: the OTA's limits are missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: cannot be read: {error}") from None


# one device at its current

@dataclass(frozen=True)
class Operating:
    vgs: float
    vds: float
    gm: float
    gm_id: float
    density: float
    gamma: dict


def operating(kind, corner, length_um, finger_um, width_um, current, vds_of_vgs, noise_folder=drain_noise.CASES):
    p = ekv.model(kind, corner, length_um, finger_um=finger_um)
    density = current / width_um
    vgs = ekv.vgs_at_id_per_w(p, density)
    gm_id = float(ekv.gm_id(p, vgs))
    vds = vds_of_vgs(vgs)
    gamma = drain_noise.excess_noise(kind, corner, length_um, density, vds, noise_folder)
    return Operating(vgs, vds, gm_id * current, gm_id, density, gamma)


# the first stage

@dataclass(frozen=True)
class Design:
    current: float            # per side, A
    pair_length_um: float
    pair_finger_um: float
    pair_fingers: int
    load_length_um: float
    load_finger_um: float
    load_fingers: int
    vicm: float = VICM
    v_first: float = V_FIRST

    @property
    def pair_width_um(self):
        return self.pair_finger_um * self.pair_fingers

    @property
    def load_width_um(self):
        return self.load_finger_um * self.load_fingers

    @property
    def load_scale(self):
        return (self.load_width_um / self.load_length_um) / (self.pair_width_um / self.pair_length_um)

    def half_width(self):
        """The pair of the half-width fault: each finger half as wide, count and pattern kept."""
        return replace(self, pair_finger_um=self.pair_finger_um / 2)


@dataclass(frozen=True)
class StageNoise:
    corner: Corner
    pair: Operating
    load: Operating
    density_v: float          # V/rtHz
    load_share: float         # of the noise power

    @property
    def nv(self):
        return self.density_v * 1e9


def density(pair, load, temp):
    """Input-referred density in V/rtHz and the loads' share of its power."""
    four_kt = 4 * ekv.BOLTZMANN * (temp + 273.15)
    pair_power = 2 * four_kt * pair.gamma["total"] * pair.gm / pair.gm ** 2
    load_power = 2 * four_kt * load.gamma["total"] * load.gm / pair.gm ** 2
    return math.sqrt(pair_power + load_power), load_power / (pair_power + load_power)


def stage_noise(design, corner, noise_folder=drain_noise.CASES):
    pair = operating("pmos", corner.model, design.pair_length_um, design.pair_finger_um, design.pair_width_um,
                     design.current, lambda vgs: design.vicm + vgs - design.v_first, noise_folder)
    load = operating("nmos", corner.model, design.load_length_um, design.load_finger_um, design.load_width_um,
                     design.current, lambda vgs: design.v_first, noise_folder)
    value, share = density(pair, load, corner.temp)
    return StageNoise(corner, pair, load, value, share)


# n U_T gm/ID of the mobility ratio, in moderate inversion
MOBILITY_INVERSION = 0.4


def mobility_ratio(corner, length_um=sweep.REF_LENGTH_UM, inversion=MOBILITY_INVERSION, *, nmos_finger_um,
                   pmos_finger_um):
    """mu_n / mu_p from the fitted models at one length, each type in its own finger width: the ratio of
    I_D / (n W) of the two types at the same n U_T gm/ID, where both stand at the same inversion level. The
    fitted I_s alone cannot serve, because each type's alpha reshapes it."""
    ratios = []
    for kind, finger_um in (("nmos", nmos_finger_um), ("pmos", pmos_finger_um)):
        p = ekv.model(kind, corner, length_um, finger_um=finger_um)
        ratios.append(float(ekv.id_per_w(p, ekv.vgs_at_gm_id(p, inversion / (p.n * p.ut)))) / p.n)
    return ratios[0] / ratios[1]


def _whole_groups(width_um, finger_um, at_least=1):
    return max(at_least, math.ceil(width_um / (FINGER_GROUP * finger_um) - 1e-9)) * FINGER_GROUP


def size(budget_nv, corner, pair_length_um=PAIR_LENGTH_UM, pair_gm_id=PAIR_GM_ID, load_length_um=LOAD_LENGTH_UM,
         load_scale=LOAD_SCALE, pair_finger_um=PAIR_FINGER_UM, load_finger_um=LOAD_FINGER_UM, vicm=VICM,
         v_first=V_FIRST, noise_folder=drain_noise.CASES):
    """The first stage that meets a noise budget at one corner with the pair at a chosen gm/ID there.
    Returns the design and the gm of the pair that the budget asks for before rounding. The pair's width is
    rounded up to whole groups of fingers and the loads' to the nearest group; the current that meets the
    budget with the rounded widths is then found by bisection."""
    if not budget_nv > 0 or not load_scale > 0:
        raise ValueError("the noise budget and the load scale must be positive")
    four_kt = 4 * ekv.BOLTZMANN * (corner.temp + 273.15)
    p_pair = ekv.model("pmos", corner.model, pair_length_um, finger_um=pair_finger_um)
    p_load = ekv.model("nmos", corner.model, load_length_um, finger_um=load_finger_um)
    vgs_pair = ekv.vgs_at_gm_id(p_pair, pair_gm_id)
    pair_density = float(ekv.id_per_w(p_pair, vgs_pair))
    load_density = pair_density * pair_length_um / (load_scale * load_length_um)
    load_gm_id = float(ekv.gm_id(p_load, ekv.vgs_at_id_per_w(p_load, load_density)))
    gamma_pair = drain_noise.excess_noise("pmos", corner.model, pair_length_um, pair_density,
                                          vicm + vgs_pair - v_first, noise_folder)["total"]
    gamma_load = drain_noise.excess_noise("nmos", corner.model, load_length_um, load_density, v_first,
                                          noise_folder)["total"]
    budget = budget_nv * 1e-9
    gm_pair = 2 * four_kt * (gamma_pair + gamma_load * load_gm_id / pair_gm_id) / budget ** 2
    current = gm_pair / pair_gm_id

    # rounded widths
    pair_fingers = _whole_groups(current / pair_density, pair_finger_um)
    load_width = load_scale * pair_fingers * pair_finger_um * load_length_um / pair_length_um
    load_fingers = max(1, round(load_width / (FINGER_GROUP * load_finger_um))) * FINGER_GROUP
    design = Design(current, pair_length_um, pair_finger_um, pair_fingers, load_length_um, load_finger_um,
                    load_fingers, vicm, v_first)

    # the noise falls as the current rises at fixed widths
    low, high = 0.5 * current, 2.0 * current
    if not stage_noise(replace(design, current=high), corner, noise_folder).nv < budget_nv:
        raise ValueError(f"the rounded first stage cannot meet {budget_nv:g} nV/rtHz at {corner.name} with up to "
                         f"twice the current of the unrounded one")
    if not stage_noise(replace(design, current=low), corner, noise_folder).nv > budget_nv:
        raise ValueError(f"the rounded first stage meets {budget_nv:g} nV/rtHz at {corner.name} already with half "
                         f"the current of the unrounded one, so the bisection would not find the least current")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if stage_noise(replace(design, current=middle), corner, noise_folder).nv > budget_nv:
            low = middle
        else:
            high = middle
    return replace(design, current=high), gm_pair


def input_capacitance(design, corner):
    """Each input's capacitance, the pair's whole Cgg: its source and well sit at the differential virtual
    ground, and its drain moves little because the Miller loop holds the first stage's output."""
    result = stage_noise(design, corner)
    per_um = caps.cgg_per_w("pmos", corner.model, design.pair_length_um, result.pair.vgs, result.pair.vds,
                            finger_um=design.pair_finger_um)
    return float(per_um) * design.pair_width_um


def sized_first_stage(limits=LIMITS, budget_nv=BUDGET_NV, noise_folder=drain_noise.CASES,
                      pair_length_um=PAIR_LENGTH_UM):
    """The design point of this module at its defaults, or with the pair at another length: the corners, the
    noise limit, the sizing corner, the design and the gm1 that the budget asks for."""
    corners = limit_corners(limits)
    limit_nv = noise_limit_nv(limits)
    sizing = next((corner for corner in corners if corner.name == SIZING_CORNER), None)
    if sizing is None:
        raise ValueError(f"{limits}: no corner {SIZING_CORNER} to size at")
    design, gm_pair = size(budget_nv, sizing, pair_length_um=pair_length_um, noise_folder=noise_folder)
    return corners, limit_nv, sizing, design, gm_pair


# second stage

# second stage, estimates until synthesis sizes it
SECOND_STAGE = dict(gm5=2.5e-3, gm7=1.25e-3, gamma=1.9, cc=0.25e-12, c1=0.15e-12)


def second_stage_density(gm_pair, temp, frequency=drain_noise.FREQUENCY_HZ, gm5=None, gm7=None, gamma=None,
                         cc=None, c1=None):
    """Input-referred density of M5 to M8 below p2. The Miller loop holds the output's impedance near
    (1 + C1/Cc)/gm5, and the first stage's gain there is gm1/(w Cc), so each side's drain noise is
    referred to the input by w (Cc + C1)/(gm5 gm1)."""
    values = dict(SECOND_STAGE)
    values.update({key: value for key, value in dict(gm5=gm5, gm7=gm7, gamma=gamma, cc=cc, c1=c1).items()
                   if value is not None})
    four_kt = 4 * ekv.BOLTZMANN * (temp + 273.15)
    drain = four_kt * values["gamma"] * (values["gm5"] + values["gm7"])
    omega = 2 * math.pi * frequency
    return math.sqrt(2 * drain) * omega * (values["cc"] + values["c1"]) / (values["gm5"] * gm_pair)


# judging

def worst(results):
    """The corner of the highest noise; the first of equal ones."""
    results = list(results)
    if not results:
        raise ValueError("no corners to judge")
    return max(results, key=lambda result: result.density_v)


def meets(result, limit_nv):
    return result.nv <= limit_nv


def thermal_only_nv(result):
    """The same stage with the channel's thermal noise alone, as the paper's formula counts it."""
    four_kt = 4 * ekv.BOLTZMANN * (result.corner.temp + 273.15)
    power = 2 * four_kt * (result.pair.gamma["thermal"] * result.pair.gm + result.load.gamma["thermal"] * result.load.gm)
    return math.sqrt(power) / result.pair.gm * 1e9


def report(design, gm_pair, limit_nv, corners, noise_folder=drain_noise.CASES):
    full = [stage_noise(design, corner, noise_folder) for corner in corners]
    half = [stage_noise(design.half_width(), corner, noise_folder) for corner in corners]
    lines = [
        f"pair: pmos L = {design.pair_length_um:g} um, {design.pair_fingers} fingers of {design.pair_finger_um:g} um "
        f"(W = {design.pair_width_um:g} um), {design.current * 1e6:.2f} uA each, tail {2 * design.current * 1e6:.2f} uA",
        f"loads: nmos L = {design.load_length_um:g} um, {design.load_fingers} fingers of {design.load_finger_um:g} um "
        f"(W = {design.load_width_um:g} um), N = (W/L)3 / (W/L)1 = {design.load_scale:.4f}",
        f"gm1 that the budget asks for at {SIZING_CORNER} before rounding: {gm_pair * 1e3:.4f} mS; inputs at "
        f"{design.vicm:g} V, first-stage outputs at {design.v_first:g} V",
        "",
        "corner      model    gm1 mS  gm/ID1  |VGS1|  gamma1  gm/ID3  |VGS3|  gamma3  gm3/gm1  "
        "sqrt(N mu_n/mu_p)",
    ]
    for clean in full:
        corner = clean.corner
        strong = math.sqrt(design.load_scale * mobility_ratio(corner.model, nmos_finger_um=design.load_finger_um,
                                                              pmos_finger_um=design.pair_finger_um))
        lines.append(
            f"{corner.name:<11} {corner.model:<8} {clean.pair.gm * 1e3:6.4f}  {clean.pair.gm_id:6.2f}  "
            f"{clean.pair.vgs:6.3f}  {clean.pair.gamma['total']:6.3f}  {clean.load.gm_id:6.2f}  {clean.load.vgs:6.3f}  "
            f"{clean.load.gamma['total']:6.3f}  {clean.load.gm / clean.pair.gm:7.4f}  {strong:7.4f}")
    sizing = next((result for result in full if result.corner.name == SIZING_CORNER), full[0])
    for label, device in (("pair", sizing.pair), ("loads", sizing.load)):
        gamma = device.gamma
        lines.append(f"gamma of the {label} at {sizing.corner.name}: {gamma['total']:.3f} = thermal {gamma['thermal']:.3f} "
                     f"+ induced gate {gamma['gate']:.3f} + flicker and rest "
                     f"{gamma['total'] - gamma['thermal'] - gamma['gate']:.3f}")
    halved = next((result for result in half if result.corner.name == SIZING_CORNER), half[0])
    lines.append(f"half-width pair at {halved.corner.name}: gm1 {halved.pair.gm * 1e3:.4f} mS "
                 f"({100 * (halved.pair.gm / sizing.pair.gm - 1):+.1f}%), gm/ID1 {halved.pair.gm_id:.2f}, "
                 f"gamma1 {halved.pair.gamma['total']:.3f}, loads' share {100 * halved.load_share:.1f}%")
    lines += ["", "corner      noise nV/rtHz  loads  thermal alone  second stage  half width  limit"]
    for clean, fault in zip(full, half):
        second = second_stage_density(clean.pair.gm, clean.corner.temp) * 1e9
        lines.append(f"{clean.corner.name:<11} {clean.nv:13.2f}  {100 * clean.load_share:4.1f}%  "
                     f"{thermal_only_nv(clean):13.2f}  {second:12.3f}  {fault.nv:10.2f}  {limit_nv:g}")
    worst_full, worst_half = worst(full), worst(half)
    caught = [result.corner.name for result in half if not meets(result, limit_nv)]
    lines.append(f"highest noise: {worst_full.nv:.2f} nV/rtHz at {worst_full.corner.name}, "
                 f"{'within' if meets(worst_full, limit_nv) else 'ABOVE'} the {limit_nv:g} nV/rtHz limit")
    lines.append(f"half-width pair: highest {worst_half.nv:.2f} nV/rtHz at {worst_half.corner.name}; "
                 + (f"above the limit at {', '.join(caught)}" if caught else "within the limit at every corner"))
    return lines, full, half


# cross-check

def bench_deck(design, corner, load_capacitance=0.4e-12):
    """The first stage alone: ideal tail, the pair's wells on their source, an ideal common-mode loop on
    the loads' gates that holds the outputs at v_first, and a capacitor on each output for the second stage."""
    pmos, nmos = sweep.TYPES["pmos"], sweep.TYPES["nmos"]
    pair = f"w={design.pair_width_um:g}u l={design.pair_length_um:g}u ng={design.pair_fingers}"
    load = f"w={design.load_width_um:g}u l={design.load_length_um:g}u ng={design.load_fingers}"
    process = sweep.CORNERS[corner.model][0]
    return "\n".join([
        f"first stage noise at {corner.name}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {corner.temp:g}",
        f"vdd vdd 0 {corner.vdd:g}",
        f"itail vdd s {2 * design.current:.6g}",
        "vid id 0 dc 0 ac 1",
        f"vcm cm 0 {design.vicm:g}",
        "eip inp cm id 0 0.5",
        "ein inn cm id 0 -0.5",
        f"xm1 d1 inp s s {pmos} {pair}",
        f"xm2 d2 inn s s {pmos} {pair}",
        f"xm3 d1 g 0 0 {nmos} {load}",
        f"xm4 d2 g 0 0 {nmos} {load}",
        f"ecm g 0 value={{max(0, min({corner.vdd:g}, 0.5 + 100 * ((v(d1) + v(d2)) / 2 - {design.v_first:g})))}}",
        f"c1 d1 0 {load_capacitance:g}",
        f"c2 d2 0 {load_capacitance:g}",
        ".control",
        "set num_threads=1",
        "op",
        "let out = v(d1)",
        'echo "output $&out"',
        f"noise v(d1,d2) vid lin 1 {drain_noise.FREQUENCY_HZ:g} {drain_noise.FREQUENCY_HZ:g} 1",
        "let input = inoise_spectrum",
        "let output = onoise_spectrum",
        f"let pair = onoise_n.xm1.n{pmos}",
        f"let load = onoise_n.xm3.n{nmos}",
        'echo "noise $&input $&output $&pair $&load"',
        ".endc",
        ".end",
        "",
    ])


def simulate(design, corner, folder):
    """The bench's input-referred density in nV/rtHz and the loads' share of the noise power."""
    output = sweep.run_ngspice(Path(folder), "first_stage.sp", bench_deck(design, corner))
    tagged = {line.split()[0]: line.split()[1:] for line in output.splitlines()
              if line.startswith(("output ", "noise "))}
    try:
        out_voltage = float(tagged["output"][0])
        input_density, output_density, pair, load = (float(value) for value in tagged["noise"])
    except (KeyError, ValueError, IndexError):
        raise sweep.SweepError(f"{folder}: the first-stage bench printed no readable noise figures") from None
    if abs(out_voltage - design.v_first) > 0.01:
        raise sweep.SweepError(f"{folder}: the outputs sit at {out_voltage:g} V, not at {design.v_first:g} V")
    return input_density * 1e9, 2 * load ** 2 / output_density ** 2


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise-driven sizing of the OTA's input pair")
    parser.add_argument("--budget-nv", type=float, default=BUDGET_NV, help="first-stage noise at ss_hot, nV/rtHz")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the OTA's limits")
    parser.add_argument("--noise", type=Path, default=drain_noise.CASES, help="folder of the drain-noise sweeps")
    parser.add_argument("--bench", action="store_true", help="also run the first stage in ngspice at every corner")
    arguments = parser.parse_args(argv)
    try:
        corners, limit_nv, _, design, gm_pair = sized_first_stage(arguments.limits, arguments.budget_nv,
                                                                   arguments.noise)
        lines, full, _ = report(design, gm_pair, limit_nv, corners, arguments.noise)
        if arguments.bench:
            lines += ["", "corner      formula nV/rtHz  .noise nV/rtHz  formula/.noise  loads, formula  loads, .noise"]
            for corner in corners:
                for label, chosen in (("", design), (" half", design.half_width())):
                    formula = stage_noise(chosen, corner, arguments.noise)
                    simulated, share = simulate(chosen, corner, BENCH_RUNS / f"{corner.name}{label.strip()}")
                    lines.append(f"{corner.name + label:<16} {formula.nv:10.3f}  {simulated:14.3f}  "
                                 f"{formula.nv / simulated:14.4f}  {100 * formula.load_share:13.1f}%  "
                                 f"{100 * share:12.1f}%")
    except (sweep.SweepError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if meets(worst(full), limit_nv) else 1


if __name__ == "__main__":
    sys.exit(main())
