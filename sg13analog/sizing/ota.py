"""Synthesis of the fully differential two-stage Miller OTA with CMFB: the design point, its budgets and its
predicted figures at the corners of the OTA's limits."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

from sg13analog.sizing import caps, closedloop, drain_noise, ekv, junction, noise, passives, sweep

LIMITS = sweep.ROOT / "signoff" / "ota.limits.toml"
DESIGN = sweep.ROOT / "blocks" / "ota" / "design.toml"
FIRST_LINE = "# written by python -m sg13analog.sizing.ota; do not edit"

# specification figures that sizing takes as given
LOAD_F = 0.5e-12
IBIAS = 20e-6
VCM_OF_VDD = 0.5
STAGE_GAIN = 10.0

# design targets
UGBW_TARGET_HZ = 220e6
UGBW_CORNER = "ss_hot_rc"
P2_RATIO = 2.2
GAIN_CORNER = "ss_hot"
HEADROOM_MARGIN = 0.05
CMFB_MARGIN_TARGET = 55.0
CMFB_CURRENT_FLOOR = 20e-6

# the corner of the headroom budget beside ss_hot: ss at -40 C and the lowest supply
COLD_BUDGET = "ss_cold"
BUDGET_SUPPLY = 1.08

# wiring allowances until extraction
WIRING_FIRST_F = 10e-15
WIRING_OUT_F = 20e-15
WIRING_CMFB_F = 5e-15

# the gallery's miller_pair and cm_sense at tt (doc/primitives.md, Miller capacitor pair and
# Common-mode sense network), scaled with their value where the drawn value differs
MILLER_GALLERY_F = 248.0e-15
MILLER_TOP_TO_SUB_F = 8.34e-15
MILLER_BOTTOM_TO_SUB_F = 6.87e-15
SENSE_OHM_TT = 273.8e3
SENSE_END_F = 3.98e-15
SENSE_MIDDLE_F = 8.03e-15
SENSE_GEOMETRY = dict(device="rhigh", width_um=0.5, length_um=20.605, units=2, bends=3, spacing_um=0.18)

# the frequency grid of the small-signal solutions
GRID_HZ = np.logspace(2, 11, 9 * 60 + 1)


class DesignError(ValueError):
    """A design point that breaks a budget, or a design file that cannot be read."""


# corners

def _read_toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: {what} is missing") from None
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: {what} cannot be read: {error}") from None


@dataclass(frozen=True)
class Corner:
    name: str
    model: str        # the swept corner of the same process and temperature
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def vcm(self):
        return VCM_OF_VDD * self.vdd


def limit_corners(path=LIMITS):
    """The corners of the OTA's limits, each with its passive corners."""
    try:
        swept = noise.swept_corners(path)
    except ValueError as error:
        raise DesignError(str(error)) from None
    return [Corner(entry["name"], model, entry["process"], float(entry["temp"]), float(entry["vdd"]),
                   entry.get("res", "typ"), entry.get("cap", "typ")) for entry, model in swept]


def budget_corners(corners):
    """ss_hot from the limits and ss at -40 C at the lowest supply, the two corners of the headroom budget."""
    hot = next((corner for corner in corners if corner.name == GAIN_CORNER), None)
    if hot is None:
        raise DesignError(f"the limits hold no corner {GAIN_CORNER}")
    process, temp = sweep.CORNERS[COLD_BUDGET]
    return [hot, Corner(COLD_BUDGET, COLD_BUDGET, process, temp, BUDGET_SUPPLY)]


def rows(path=LIMITS):
    """The binding and stretch rows of the limits by name: (figure, min, max, unit)."""
    limits = _read_toml(path, "the OTA's limits")
    result = {}
    for entry in limits.get("spec", []):
        result[entry["name"]] = (entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                                 bool(entry.get("stretch", False)))
    return result


# devices

@dataclass(frozen=True)
class Device:
    name: str
    role: str
    kind: str
    finger_um: float
    length_um: float
    fingers: int
    current: float        # drawn drain current at the design's reference current, A

    @property
    def width_um(self):
        return self.finger_um * self.fingers

    @property
    def density(self):
        return self.current / self.width_um


def check_device(device):
    if device.kind not in sweep.TYPES:
        raise DesignError(f"{device.name}: type {device.kind!r} is neither nmos nor pmos")
    if not isinstance(device.fingers, int) or device.fingers < 1:
        raise DesignError(f"{device.name}: {device.fingers!r} is not a whole number of fingers")
    if not ekv.covers(device.kind, device.length_um, device.finger_um):
        raise DesignError(f"{device.name}: {device.kind} of L = {device.length_um:g} um in {device.finger_um:g} um "
                          f"fingers is not covered by the device model")
    if not device.current > 0:
        raise DesignError(f"{device.name}: its drain current must be positive")


def check_pair(device):
    """The pair's finger width must be one whose half is swept too, so the half-width fault can be predicted."""
    check_device(device)
    if not ekv.covers(device.kind, device.length_um, device.finger_um / 2):
        raise DesignError(f"{device.name}: the input pair's half finger width {device.finger_um / 2:g} um is not "
                          f"covered by the device model, so the half-width fault cannot be predicted")


@dataclass(frozen=True)
class Bias:
    vgs: float
    gm: float
    gm_id: float
    q: float
    vdsat: float


@lru_cache(maxsize=None)
def _model(kind, corner, length_um, finger_um):
    return ekv.model(kind, corner, length_um, finger_um=finger_um)


def bias(device, corner, current=None):
    """VGS, gm, gm/ID and saturation voltage of a device at its current (or the given one) at a corner.
    The saturation voltage is the EKV form 2 U_T (q + 2), the strong-inversion overdrive over n plus 4 U_T."""
    return _bias(device, corner, device.current if current is None else float(f"{current:.12g}"))


@lru_cache(maxsize=None)
def _bias(device, corner, current):
    p = _model(device.kind, corner.model, device.length_um, device.finger_um)
    vgs = ekv.vgs_at_id_per_w(p, current / device.width_um)
    gm_id = float(ekv.gm_id(p, vgs))
    q = float(ekv.inversion_charge((vgs - p.vth) / (p.n * p.ut)))
    return Bias(vgs, gm_id * current, gm_id, q, p.ut * (2 * q + 4))


@lru_cache(maxsize=None)
def _conductance(kind, corner, length_um, finger_um, gm_id, vds):
    return 1.0 / ekv.early_voltage(kind, corner, length_um, gm_id, vds, finger_um=finger_um)


# a drain voltage between LOWEST_VDS and the lowest swept 0.3 V is read at 0.3 V, where gds/ID and the
# capacitances are known; the report lists every device that sits there
LOWEST_VDS = 0.2


def _window(vds, who=""):
    if not LOWEST_VDS - 1e-9 <= vds <= sweep.VDS_OF_VGS_SWEEPS[-1] + 1e-9:
        raise DesignError(f"{who}|VDS| = {vds:.3f} V lies outside {LOWEST_VDS:g} to "
                          f"{sweep.VDS_OF_VGS_SWEEPS[-1]:g} V, where the sweeps give its conductance")
    return max(vds, sweep.VDS_OF_VGS_SWEEPS[0])


def output_conductance(device, corner, gm_id, vds, current=None):
    current = device.current if current is None else current
    key = round(gm_id, 4), round(_window(vds, f"{device.name} at {corner.name}: "), 4)
    return current * _conductance(device.kind, corner.model, device.length_um, device.finger_um, *key)


def mirror_error(device, corner, gm_id, vds_out, vds_in):
    """Relative current error of a mirror output at |VDS| vds_out against its diode at vds_in, both at
    the same gate voltage: exp of the integral of gds/ID over the drain voltage, with gds/ID read at the
    device's gm/ID in the three VGS sweeps and taken linearly between them."""
    points = sweep.VDS_OF_VGS_SWEEPS
    vds_out, vds_in = (_window(vds, f"{device.name} at {corner.name}: ") for vds in (vds_out, vds_in))
    values = [_conductance(device.kind, corner.model, device.length_um, device.finger_um, round(gm_id, 4), point)
              for point in points]

    # gds/ID is linear between the swept points, so the trapezoid rule on them is exact
    def integral(upper):
        grid = np.array([point for point in points if point < upper] + [upper])
        return float(np.trapezoid(np.interp(grid, points, values), grid))

    return math.exp(integral(vds_out) - integral(vds_in)) - 1.0


def channel_fraction(device, corner, vgs, vds):
    """The fraction of its saturated current that a device carries at |VDS| vds: 1 - I_R/I_F in the EKV form,
    the reverse current being the forward one at VGS - n VDS; near 1 above the saturation voltage."""
    p = _model(device.kind, corner.model, device.length_um, device.finger_um)
    return 1.0 - float(ekv.id_per_w(p, vgs - p.n * vds)) / float(ekv.id_per_w(p, vgs))


def capacitances(device, corner, vgs, vds):
    """Cgg, Cgd and cdg of the whole device; its drain current is (gm - s cdg) times the gate voltage."""
    table = caps.capacitances(device.kind, corner.model, device.length_um, vgs,
                              _window(vds, f"{device.name} at {corner.name}: "), finger_um=device.finger_um)
    return tuple(float(table[name]) * device.width_um for name in ("cgg", "cgd", "cdg"))


def capacitance(device, corner, vgs, vds):
    return capacitances(device, corner, vgs, vds)[:2]


def drain_junction(device, corner, vdb):
    return junction.drain_junction(device.kind, corner.model, device.finger_um, device.fingers, vdb)


# the design point

@dataclass(frozen=True)
class Passive:
    value: float
    width_um: float
    length_um: float
    units: int


@dataclass(frozen=True)
class DesignPoint:
    devices: dict
    vicm: float
    cc: Passive            # per side, units of cmim in one group of the miller_pair
    rz: Passive            # per side, rppd
    shunt: Passive         # per half of the sense network, cmim
    ibias: float = IBIAS
    vcm_of_vdd: float = VCM_OF_VDD
    misses: tuple = ()     # (budget, corner, value) of budgets that the design point is known to break

    def __getitem__(self, name):
        return self.devices[name]

    def replaced(self, **devices):
        merged = dict(self.devices)
        merged.update(devices)
        return replace(self, devices=merged)


ROLES = {
    "M0": "tail", "M1": "pair", "M2": "pair", "M3": "load", "M4": "load",
    "M5": "driver", "M6": "driver", "M7": "source", "M8": "source",
    "M9": "cmfb pair", "M10": "cmfb pair", "M11": "cmfb tail", "M12": "cmfb load", "M13": "cmfb load",
    "M14": "cmfb mirror", "M15": "cmfb diode", "M16": "cmfb boost", "M17": "cmfb return",
    "M18": "cmfb return diode", "M19": "cmfb subtract",
    "MB1": "bias diode", "MB2": "bias mirror", "MB3": "bias diode", "MB4": "bias cascode diode",
    "MB5": "bias cascode",
}


def check_design(design):
    missing = [name for name in ROLES if name not in design.devices]
    if missing:
        raise DesignError(f"the design point has no {', '.join(missing)}")
    for name, device in design.devices.items():
        (check_pair if device.role == "pair" else check_device)(device)
    for twin, other in (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10"), ("M12", "M13"),
                         ("M18", "M19")):
        first, second = design[twin], design[other]
        if (first.kind, first.finger_um, first.length_um, first.fingers) != \
                (second.kind, second.finger_um, second.length_um, second.fingers):
            raise DesignError(f"{twin} and {other} differ")
    for label, part in (("Cc", design.cc), ("Rz", design.rz), ("the sense shunt", design.shunt)):
        if not part.value > 0 or not part.width_um > 0 or not part.length_um > 0 or part.units < 1:
            raise DesignError(f"{label} must have a positive value, size and unit count")
    if not 0 < design.vicm < 1.0:
        raise DesignError(f"VICM = {design.vicm:g} V is not a common mode at a 1.2 V supply")


# operating point at a corner

@dataclass
class Operating:
    corner: Corner
    currents: dict
    biases: dict
    vds: dict
    errors: dict
    vx: float
    vg: float
    vs: float
    tail_e: float
    supply: float

    @property
    def vout_cm(self):
        return self.vs


def _ratio(out, reference):
    return out.width_um / reference.width_um


def operating_point(design, corner):
    """Currents from the reference through the mirrors at their real drain voltages, and the node voltages."""
    d = design
    vdd, vcm = corner.vdd, d.vcm_of_vdd * corner.vdd
    currents, biases, vds, errors = {}, {}, {}, {}

    def put(name, current, drain):
        currents[name] = current
        biases[name] = bias(d[name], corner, current)
        vds[name] = drain

    # reference: MB4 on MB1 and MB5 on MB2 hold MB2's drain at MB1's, so the NMOS-to-PMOS copy has no
    # drain-voltage error
    put("MB1", d.ibias, None)
    vds["MB1"] = biases["MB1"].vgs
    gm_id_n = biases["MB1"].gm_id
    current_b3 = d.ibias * _ratio(d["MB2"], d["MB1"])
    put("MB4", d.ibias, None)
    vds["MB4"] = biases["MB4"].vgs
    put("MB2", current_b3, vds["MB1"])
    errors["MB2"] = 0.0
    put("MB3", current_b3, None)
    vds["MB3"] = biases["MB3"].vgs
    put("MB5", current_b3, vdd - biases["MB3"].vgs - vds["MB1"])
    gm_id_p = biases["MB3"].gm_id

    def pmos_out(name, drain):
        errors[name] = mirror_error(d[name], corner, gm_id_p, drain, vds["MB3"])
        return current_b3 * _ratio(d[name], d["MB3"]) * (1 + errors[name])

    def nmos_out(name, drain):
        errors[name] = mirror_error(d[name], corner, gm_id_n, drain, vds["MB1"])
        return d.ibias * _ratio(d[name], d["MB1"]) * (1 + errors[name])

    def tail_out(drain):
        # the error amplifier's tail leaves saturation at the 1.08 V corners, where its drain may fall below the
        # swept window: its mirror error is read at the window's lowest drain voltage and its current scaled by
        # the share that flows at its real drain voltage
        if not drain > 0:
            raise DesignError(f"at {corner.name} the error amplifier's tail has no drain voltage ({drain:.3f} V)")
        current = nmos_out("M11", max(drain, LOWEST_VDS))
        return current * channel_fraction(d["M11"], corner, biases["MB1"].vgs, drain)

    # first stage: the tail's drain sits one |VGS1| above VICM
    # the first passes may land below the window on the drawn current, so only the converged drain is judged
    tail = d["M0"].current
    for _ in range(5):
        drain = vdd - d.vicm - bias(d["M1"], corner, tail / 2).vgs
        tail = pmos_out("M0", max(drain, LOWEST_VDS))
    drain = vdd - d.vicm - bias(d["M1"], corner, tail / 2).vgs
    tail = pmos_out("M0", drain)
    put("M0", tail, drain)

    # second stage
    for name in ("M7", "M8"):
        put(name, pmos_out(name, vdd - vcm), vdd - vcm)
    for name in ("M5", "M6"):
        put(name, currents["M7"], vcm)
    vx = biases["M5"].vgs
    for name in ("M1", "M2"):
        put(name, tail / 2, d.vicm + bias(d[name], corner, tail / 2).vgs - vx)
    for name in ("M3", "M4"):
        put(name, tail / 2, vx)
    vg = biases["M3"].vgs

    # common-mode loop at balance: M15 holds the loads' gate voltage and M16 adds a fixed current; M14 copies
    # M10's current into the loads' gate and M19 takes away M9's, copied by M17 into M18, so the error amplifier
    # gives the difference of its halves and a common-mode step of its tail drops out
    put("M16", pmos_out("M16", vdd - vg), vdd - vg)
    load_error = mirror_error(d["M3"], corner, biases["M3"].gm_id, vx, vg)
    put("M15", currents["M3"] * _ratio(d["M15"], d["M3"]) / (1 + load_error), vg)
    errors["M3"] = load_error
    difference = currents["M15"] - currents["M16"]
    tail_e = d.ibias * _ratio(d["M11"], d["MB1"])
    current_10 = tail_e / 2
    for name in ("M14", "M17", "M19"):
        errors[name] = 0.0
    for _ in range(8):
        current_9 = tail_e - current_10
        b12, b13 = bias(d["M12"], corner, current_9), bias(d["M13"], corner, current_10)
        current_17 = current_9 * _ratio(d["M17"], d["M12"]) * (1 + errors["M17"])
        b18 = bias(d["M18"], corner, current_17)
        errors["M14"] = mirror_error(d["M14"], corner, b13.gm_id, vdd - vg, b13.vgs)
        errors["M17"] = mirror_error(d["M17"], corner, b12.gm_id, vdd - b18.vgs, b12.vgs)
        errors["M19"] = mirror_error(d["M19"], corner, b18.gm_id, vg, b18.vgs)
        gain_14 = _ratio(d["M14"], d["M13"]) * (1 + errors["M14"])
        gain_19 = _ratio(d["M17"], d["M12"]) * (1 + errors["M17"]) * _ratio(d["M19"], d["M18"]) * (1 + errors["M19"])
        # M14's copy of M10 less M19's copy of M9 makes up what M15 carries beyond M16
        current_10 = (difference + gain_19 * tail_e) / (gain_14 + gain_19)
        if not 0 < current_10 < tail_e:
            raise DesignError(f"at {corner.name} the common-mode loop cannot balance: M10 must carry "
                              f"{current_10 * 1e6:.2f} uA of the error amplifier's {tail_e * 1e6:.2f} uA")
        b10 = bias(d["M10"], corner, current_10)
        source = vcm - b10.vgs
        tail_e = tail_out(source)
    current_9 = tail_e - current_10
    current_17 = current_9 * _ratio(d["M17"], d["M12"]) * (1 + errors["M17"])
    put("M11", tail_e, source)
    for name, current in (("M10", current_10), ("M13", current_10), ("M9", current_9), ("M12", current_9)):
        put(name, current, None)
    put("M14", current_10 * gain_14, vdd - vg)
    put("M18", current_17, None)
    vds["M18"] = biases["M18"].vgs
    put("M17", current_17, vdd - biases["M18"].vgs)
    put("M19", current_17 * _ratio(d["M19"], d["M18"]) * (1 + errors["M19"]), vg)
    for name in ("M12", "M13"):
        vds[name] = biases[name].vgs
    vs = source + biases["M9"].vgs
    vds["M9"] = vdd - biases["M12"].vgs - source
    vds["M10"] = vdd - biases["M13"].vgs - source

    supply = (d.ibias + currents["MB2"] + currents["M0"] + currents["M7"] + currents["M8"] + currents["M16"]
              + currents["M14"] + currents["M11"] + currents["M17"])
    return Operating(corner, currents, biases, vds, errors, vx, vg, vs, source, supply)


# small-signal figures

@dataclass
class Figures:
    corner: Corner
    op: Operating
    dc_gain_db: float
    ugbw_hz: float
    phase_margin_deg: float
    p2_hz: float
    zero_hz: float
    rz_ohm: float
    cc_f: float
    c1_f: float
    cout_f: float
    gm1: float
    gm5: float
    noise_nv: float
    noise_half_nv: float
    cmfb_ugbw_hz: float
    cmfb_margin_deg: float
    closed_loop_hz: float
    offset_mv: float = math.nan
    budgets: dict = field(default_factory=dict)

    @property
    def supply_ma(self):
        return self.op.supply * 1e3

    @property
    def p2_ratio(self):
        return self.p2_hz / self.ugbw_hz


def sense_resistance(corner):
    return SENSE_OHM_TT * passives.kit()["rhigh"].factor(corner.res, corner.temp)


def passive_values(design, corner):
    kit = passives.kit()
    cc = design.cc.units * kit["cmim"].capacitance(design.cc.width_um, design.cc.length_um, corner.cap, corner.temp)
    shunt = design.shunt.units * kit["cmim"].capacitance(design.shunt.width_um, design.shunt.length_um, corner.cap,
                                                         corner.temp)
    rz = kit["rppd"].resistance(design.rz.width_um, design.rz.length_um, corner.res, corner.temp)
    return cc, rz, shunt


def _crossing(frequency, response):
    """Unity crossing of |response| from above, interpolated in log frequency, and the phase there."""
    magnitude = np.abs(response)
    phase = np.unwrap(np.angle(response))
    below = np.nonzero(magnitude < 1.0)[0]
    if magnitude[0] <= 1.0 or not len(below):
        raise DesignError("the loop gain does not cross 1 within the frequency grid")
    index = below[0]
    a, b = math.log(magnitude[index - 1]), math.log(magnitude[index])
    weight = a / (a - b)
    log_f = (1 - weight) * math.log(frequency[index - 1]) + weight * math.log(frequency[index])
    angle = (1 - weight) * phase[index - 1] + weight * phase[index]
    return math.exp(log_f), math.degrees(angle)


@dataclass(frozen=True)
class Nodes:
    """Node capacitances and conductances of the half circuit that both loops share."""
    c1: float        # first-stage output to ground
    cgd5: float      # first-stage output to output
    cout: float      # output to ground, the sense network apart
    ctop: float      # Miller top plate (the node between Rz and Cc) to ground
    g1: float        # first-stage output conductance
    gout: float      # output conductance
    gm1: float
    gm3: float
    gm5: float
    cdg1: float      # the pair's gate to its drain ahead of gm: cdg and the gate-drain capacitance
    cdg5: float      # the driver's cdg
    cc: float
    rz: float
    sense: float
    shunt: float
    middle: float    # sense midpoint to ground, the error amplifier's gate included


def nodes(design, op):
    corner, b, d = op.corner, op.biases, design
    vcm = d.vcm_of_vdd * corner.vdd
    cc, rz, shunt = passive_values(design, corner)
    cgg5, cgd5, cdg5 = capacitances(d["M5"], corner, b["M5"].vgs, op.vds["M5"])
    _, cgd1, cdg1 = capacitances(d["M1"], corner, b["M1"].vgs, op.vds["M1"])
    _, cgd3 = capacitance(d["M3"], corner, b["M3"].vgs, op.vds["M3"])
    _, cgd7 = capacitance(d["M7"], corner, b["M7"].vgs, op.vds["M7"])
    cgg9, _ = capacitance(d["M9"], corner, b["M9"].vgs, op.vds["M9"])
    c1 = (cgg5 - cgd5 + cgd1 + cgd3 + drain_junction(d["M1"], corner, op.vx)
          + drain_junction(d["M3"], corner, op.vx) + WIRING_FIRST_F)
    bottom = MILLER_BOTTOM_TO_SUB_F * cc / MILLER_GALLERY_F
    cout = (LOAD_F + cgd7 + drain_junction(d["M5"], corner, vcm) + drain_junction(d["M7"], corner, corner.vdd - vcm)
            + bottom + SENSE_END_F + WIRING_OUT_F)
    g1 = (output_conductance(d["M1"], corner, b["M1"].gm_id, op.vds["M1"], op.currents["M1"])
          + output_conductance(d["M3"], corner, b["M3"].gm_id, op.vds["M3"], op.currents["M3"]))
    gout = (output_conductance(d["M5"], corner, b["M5"].gm_id, op.vds["M5"], op.currents["M5"])
            + output_conductance(d["M7"], corner, b["M7"].gm_id, op.vds["M7"], op.currents["M7"]))
    # the pair's gate reaches its drain through cdg and through the gate-drain capacitance, both ahead of gm
    return Nodes(c1, cgd5, cout, MILLER_TOP_TO_SUB_F * cc / MILLER_GALLERY_F, g1, gout, b["M1"].gm, b["M3"].gm,
                 b["M5"].gm, cdg1 + cgd1, cdg5, cc, rz, sense_resistance(corner), shunt,
                 cgg9 + SENSE_MIDDLE_F + WIRING_CMFB_F)


def _second_stage(n, s, drive, common):
    """Solves the first-stage output, the Miller node, the output and the sense midpoint for a current
    `drive` into the first-stage output; common selects the common-mode network at the sense midpoint."""
    y_sense = 1 / n.sense + s * n.shunt
    size = len(s)
    matrix = np.zeros((size, 4, 4), dtype=complex)
    # first-stage output, Miller node, output, sense midpoint
    matrix[:, 0, 0] = n.g1 + s * n.c1 + 1 / n.rz + s * n.cgd5
    matrix[:, 0, 1] = -1 / n.rz
    matrix[:, 0, 2] = -s * n.cgd5
    matrix[:, 1, 0] = -1 / n.rz
    matrix[:, 1, 1] = 1 / n.rz + s * (n.cc + n.ctop)
    matrix[:, 1, 2] = -s * n.cc
    matrix[:, 2, 0] = n.gm5 - s * (n.cgd5 + n.cdg5)
    matrix[:, 2, 1] = -s * n.cc
    matrix[:, 2, 2] = n.gout + s * (n.cout + n.cc + n.cgd5) + y_sense
    matrix[:, 2, 3] = -y_sense
    if common:
        # both halves load the midpoint
        matrix[:, 3, 2] = -2 * y_sense
        matrix[:, 3, 3] = 2 * y_sense + s * n.middle
    else:
        matrix[:, 3, 3] = 1.0
    source = np.zeros((size, 4), dtype=complex)
    source[:, 0] = drive
    return np.linalg.solve(matrix, source[..., None])[..., 0]


def differential(n, frequency=GRID_HZ):
    """Gain from one input to the output on the same side, the pair's gm into the first-stage output."""
    s = 2j * math.pi * frequency
    solution = _second_stage(n, s, n.gm1 - s * n.cdg1, common=False)
    return solution[:, 2]


def cmfb_loop(design, op, n, frequency=GRID_HZ):
    """The loop gain T = Vs/(VCM - Vs) of the common-mode loop, broken at the error amplifier's input."""
    corner, b, d = op.corner, op.biases, design
    s = 2j * math.pi * frequency
    gm_error = b["M10"].gm
    cgg13, _ = capacitance(d["M13"], corner, b["M13"].vgs, op.vds["M13"])
    cgg14, _, cdg14 = capacitances(d["M14"], corner, b["M13"].vgs, op.vds["M14"])
    _, cgd10 = capacitance(d["M10"], corner, b["M10"].vgs, op.vds["M10"])
    c_d = cgg13 + cgg14 + cgd10 + drain_junction(d["M10"], corner, corner.vdd - op.vds["M13"]) \
        + drain_junction(d["M13"], corner, op.vds["M13"]) + WIRING_CMFB_F
    cgg12, _ = capacitance(d["M12"], corner, b["M12"].vgs, op.vds["M12"])
    cgg17, _, cdg17 = capacitances(d["M17"], corner, b["M12"].vgs, op.vds["M17"])
    _, cgd9 = capacitance(d["M9"], corner, b["M9"].vgs, op.vds["M9"])
    c_p = cgg12 + cgg17 + cgd9 + drain_junction(d["M9"], corner, corner.vdd - op.vds["M12"]) \
        + drain_junction(d["M12"], corner, op.vds["M12"]) + WIRING_CMFB_F
    cgg18, _ = capacitance(d["M18"], corner, b["M18"].vgs, op.vds["M18"])
    cgg19, cgd19, cdg19 = capacitances(d["M19"], corner, b["M18"].vgs, op.vds["M19"])
    c_r = cgg18 + cgg19 + drain_junction(d["M18"], corner, op.vds["M18"]) \
        + drain_junction(d["M17"], corner, op.vds["M17"]) + WIRING_CMFB_F
    cgg3, _, cdg3 = capacitances(d["M3"], corner, b["M3"].vgs, op.vds["M3"])
    cgg15, _ = capacitance(d["M15"], corner, b["M15"].vgs, op.vds["M15"])
    _, cgd16 = capacitance(d["M16"], corner, b["M16"].vgs, op.vds["M16"])
    c_g = 2 * cgg3 + cgg15 + cgd16 + cgd19 + drain_junction(d["M15"], corner, op.vg) \
        + drain_junction(d["M14"], corner, op.vds["M14"]) + drain_junction(d["M16"], corner, op.vds["M16"]) \
        + drain_junction(d["M19"], corner, op.vg) + WIRING_CMFB_F
    gm12, gm13, gm18 = b["M12"].gm, b["M13"].gm, b["M18"].gm
    gm14 = gm13 * op.currents["M14"] / op.currents["M13"]
    gm17 = gm12 * op.currents["M17"] / op.currents["M12"]
    gm19 = gm18 * op.currents["M19"] / op.currents["M18"]
    # a rise at the error amplifier's input takes half its gm from M10, which M13 and M14 mirror into M15, and
    # gives half its gm to M9, which M12, M17, M18 and M19 mirror out of M15
    v_d = (gm_error / 2) / (gm13 + s * c_d)
    v_p = (gm_error / 2) / (gm12 + s * c_p)
    v_r = (gm17 - s * cdg17) * v_p / (gm18 + s * c_r)
    v_g = -((gm14 - s * cdg14) * v_d + (gm19 - s * cdg19) * v_r) / (b["M15"].gm + s * c_g)
    solution = _second_stage(n, s, -(n.gm3 - s * cdg3) * v_g, common=True)
    return -solution[:, 3]


def second_pole(n):
    """p2 of the Miller approximation, gm5 over CL + C1 + CL C1 / Cc, with CL holding the sense shunt and
    M5's own gate-drain capacitance added to Cc, which it bridges."""
    cl = n.cout + n.shunt
    cc = n.cc + n.cgd5
    return n.gm5 / (2 * math.pi * (cl + n.c1 + cl * n.c1 / cc))


def noise_density(design, op, n, pair=None):
    """Input-referred noise at 10 MHz: the first stage from the noise sizing at this corner's currents and
    voltages, and the second stage referred through the Miller loop."""
    d, corner = design, op.corner
    pair = pair or d["M1"]
    first = noise.Design(op.currents["M1"], pair.length_um, pair.finger_um, pair.fingers, d["M3"].length_um,
                         d["M3"].finger_um, d["M3"].fingers, d.vicm, op.vx)
    stage = noise.stage_noise(first, noise.Corner(corner.name, corner.model, corner.temp, corner.vdd))
    four_kt = 4 * ekv.BOLTZMANN * (corner.temp + 273.15)
    # the second stage's noise factors are read at no more than the noise sweeps' 0.6 V
    gamma5 = drain_noise.excess_noise("nmos", corner.model, d["M5"].length_um, op.currents["M5"] / d["M5"].width_um,
                                      min(op.vds["M5"], 0.6))["total"]
    gamma7 = drain_noise.excess_noise("pmos", corner.model, d["M7"].length_um, op.currents["M7"] / d["M7"].width_um,
                                      min(op.vds["M7"], 0.6))["total"]
    drain = four_kt * (gamma5 * n.gm5 + gamma7 * op.biases["M7"].gm)
    omega = 2 * math.pi * drain_noise.FREQUENCY_HZ
    second = 2 * drain * (omega * (n.cc + n.c1) / (n.gm5 * stage.pair.gm)) ** 2
    return math.sqrt(stage.density_v ** 2 + second) * 1e9


def evaluate(design, corner, with_noise=True):
    op = operating_point(design, corner)
    n = nodes(design, op)
    response = differential(n)
    ugbw, phase = _crossing(GRID_HZ, -response)
    gain = abs(response[0])
    loop = cmfb_loop(design, op, n)
    cmfb_ugbw, cmfb_phase = _crossing(GRID_HZ, loop)
    p2 = second_pole(n)
    excess = n.rz - 1 / n.gm5
    zero = math.inf if excess <= 0 else 1 / (2 * math.pi * n.cc * excess)
    noise_nv = noise_density(design, op, n) if with_noise else math.nan
    half = replace(design["M1"], finger_um=design["M1"].finger_um / 2)
    noise_half = noise_density(design, op, n, half) if with_noise else math.nan
    bandwidth = math.nan
    if with_noise:
        cin, _ = capacitance(design["M1"], corner, op.biases["M1"].vgs, op.vds["M1"])
        ota = closedloop.Ota.from_figures(closedloop.decibels(gain), ugbw, phase_margin_deg=min(180 + phase, 89.9))
        bandwidth = closedloop.f3db(closedloop.Stage(STAGE_GAIN, cin_f=cin), ota)
    return Figures(corner, op, closedloop.decibels(gain), ugbw, 180 + phase, p2, zero, n.rz, n.cc, n.c1, n.cout,
                   n.gm1, n.gm5, noise_nv, noise_half, cmfb_ugbw, 180 + cmfb_phase, bandwidth,
                   offset_sigma(design, op) * 1e3)


# budgets and hazards

@dataclass(frozen=True)
class Budget:
    name: str
    corner: str
    value: float
    limit: float
    unit: str
    sense: str        # "min": value must be at least limit

    @property
    def met(self):
        return self.value >= self.limit if self.sense == "min" else self.value <= self.limit

    @property
    def margin(self):
        return self.value - self.limit if self.sense == "min" else self.limit - self.value

    def line(self):
        relation = ">=" if self.sense == "min" else "<="
        verdict = "met" if self.met else "BROKEN"
        return (f"{self.name} at {self.corner}: {self.value:.3f} {self.unit} ({relation} {self.limit:g} {self.unit}), "
                f"{verdict}")


def headroom(design, corner):
    """VDD - VICM - |VGS1| - VSD,sat of the tail - 50 mV at a corner's currents."""
    op = operating_point(design, corner)
    return corner.vdd - design.vicm - op.biases["M1"].vgs - op.biases["M0"].vdsat - HEADROOM_MARGIN, op


def budgets(design, corners, figures):
    """Every budget and hazard of the design point, as Budget records."""
    result = []
    for corner in budget_corners(corners):
        value, op = headroom(design, corner)
        result.append(Budget("headroom of the pair and its tail", corner.name, value, 0.0, "V", "min"))
        if corner.name == COLD_BUDGET:
            result.append(Budget("tail VSD over its saturation voltage", corner.name,
                                 op.vds["M0"] - op.biases["M0"].vdsat, 0.0, "V", "min"))
            result.append(Budget("CMFB tail VDS over its saturation voltage", corner.name,
                                 op.vds["M11"] - op.biases["M11"].vdsat, 0.0, "V", "min"))
            result.append(Budget("bias cascode VDS over its saturation voltage", corner.name,
                                 op.vds["MB5"] - op.biases["MB5"].vdsat, 0.0, "V", "min"))
    for figure in figures:
        name = figure.corner.name
        result.append(Budget("p2/fu", name, figure.p2_ratio, P2_RATIO, "", "min"))
        result.append(Budget("Rz over its limit (1/gm1, zero on p2)", name,
                             figure.rz_ohm / rz_limit(nodes(design, figure.op)), 1.0, "", "max"))
        if figure.corner.name.startswith("ff_cold"):
            op = figure.op
            result.append(Budget("first-stage output over the load's saturation voltage", name,
                                 op.vx - op.biases["M3"].vdsat, 0.0, "V", "min"))
        if figure.corner.name == GAIN_CORNER:
            result.append(Budget("DC gain, else low-voltage cascode loads", name, figure.dc_gain_db, 50.0, "dB", "min"))
    return result


# a recorded miss stands only while its figure stays within this fraction of the recorded one
MISS_TOLERANCE = 0.02


def refuse_broken(result, misses=()):
    """Refuses every broken budget that the design point does not record as a miss with the same figure."""
    recorded = {(name, corner): value for name, corner, value in misses}
    refused = []
    for budget in result:
        if budget.met:
            continue
        value = recorded.get((budget.name, budget.corner))
        if value is None or abs(budget.value - value) > MISS_TOLERANCE * abs(value):
            refused.append(budget.line() + ("" if value is None else f", recorded as {value:.3f}"))
    if refused:
        raise DesignError("; ".join(refused))


# offset

def device_mismatch(device, per_finger=False):
    """One-sigma threshold and current-factor mismatch of one device. The kit draws dW and dL once per
    instance, so a device drawn as one instance of many fingers sees them once, and one drawn as one
    instance per finger averages them over its fingers."""
    kit = passives.mismatch(device.kind)
    area = device.width_um * device.length_um
    instances = device.fingers if per_finger else 1
    width = device.finger_um if per_finger else device.width_um
    geometry = math.hypot(kit.width / width, kit.length / device.length_um) / math.sqrt(instances)
    return kit.threshold / math.sqrt(area), math.hypot(kit.current_factor / math.sqrt(area), geometry)


def offset_sigma(design, op, per_finger=False):
    """Input-referred offset sigma in V of the pair and the loads, each the difference of two devices: a
    threshold step of a load is referred by gm3/gm1, and a current-factor step of either by I/gm1."""
    b = op.biases
    total = 0.0
    for name, gain in (("M1", 1.0), ("M3", b["M3"].gm / b["M1"].gm)):
        sigma_vt, sigma_beta = device_mismatch(design[name], per_finger)
        total += 2 * (gain * sigma_vt) ** 2 + 2 * (sigma_beta / b["M1"].gm_id) ** 2
    return math.sqrt(total)


def gallery_pair_offset():
    """Threshold part of the gallery's pair_pmos offset, eight single-finger devices of 2.5 um at
    L = 0.5 um per half."""
    half = Device("half", "pair", "pmos", 2.5, 0.5, 8, 20e-6)
    return math.sqrt(2) * device_mismatch(half)[0]


# synthesis

# The pair and the driver are short, because each stage's gate reaches its drain ahead of gm (cdg and the
# gate-drain capacitance), which puts a right-half-plane zero near gm/cdg. At L = 0.5 um that zero cost the
# pair 15 degrees of phase margin at ff_cold_rc, and the driver's gate capacitance held p2 down through C1.
PAIR_LENGTH_UM = 0.3
PAIR_GROUP = 8                 # the pair is widened by whole groups of fingers
PAIR_FINGERS_MAX = 96
GAIN_TARGET_DB = 51.5          # at GAIN_CORNER, before extraction
PMOS_MIRROR = dict(kind="pmos", finger_um=4.0, length_um=1.0)
NMOS_MIRROR = dict(kind="nmos", finger_um=2.0, length_um=1.0)
PMOS_UNIT_FINGERS = 6          # MB3 carries the reference in six fingers
NMOS_UNIT_FINGERS = 8          # MB1 sinks the reference in eight fingers
DRIVER = dict(kind="nmos", finger_um=2.0, length_um=0.3)
DRIVER_GM_ID = 10.0            # at ss_hot
# the error pair is short and narrow, so that its gate-source capacitance, through which VCM reaches the
# sense midpoint via the tail, stays small against the midpoint's own capacitance (study:cmfb_loop_check)
ERROR_PAIR = dict(kind="nmos", finger_um=2.0, length_um=0.3, fingers=2)
ERROR_LOAD = dict(kind="pmos", finger_um=4.0, length_um=0.5, fingers=4)
BOOST_FINGERS = 16
RETURN_FINGERS = 4             # M18 and M19 carry half the error amplifier's 20 uA tail
CC_UNITS = 2
SHUNT = Passive(0.0, 6.0, 6.0, 1)
RZ_WIDTH_UM = 1.0
VICM_STEP = 0.01


def _device(name, current, fingers, **shape):
    return Device(name, ROLES[name], shape["kind"], shape["finger_um"], shape["length_um"], fingers, current)


def initial_design(corners):
    """The first stage from the noise sizing, and every other device at its first choice."""
    _, _, _, first, _ = noise.sized_first_stage(pair_length_um=PAIR_LENGTH_UM)
    unit_p = IBIAS / PMOS_UNIT_FINGERS
    tail_fingers = math.ceil(2 * first.current / unit_p - 1e-9)
    tail = tail_fingers * unit_p
    pair = dict(kind="pmos", finger_um=first.pair_finger_um, length_um=first.pair_length_um)
    load = dict(kind="nmos", finger_um=first.load_finger_um, length_um=first.load_length_um)
    devices = {
        "MB1": _device("MB1", IBIAS, NMOS_UNIT_FINGERS, **NMOS_MIRROR),
        "MB2": _device("MB2", IBIAS, NMOS_UNIT_FINGERS, **NMOS_MIRROR),
        "MB3": _device("MB3", IBIAS, PMOS_UNIT_FINGERS, **PMOS_MIRROR),
        "MB4": _device("MB4", IBIAS, NMOS_UNIT_FINGERS, **NMOS_MIRROR),
        "MB5": _device("MB5", IBIAS, NMOS_UNIT_FINGERS, **NMOS_MIRROR),
        "M0": _device("M0", tail, tail_fingers, **PMOS_MIRROR),
        "M1": _device("M1", tail / 2, first.pair_fingers, **pair),
        "M2": _device("M2", tail / 2, first.pair_fingers, **pair),
        "M3": _device("M3", tail / 2, first.load_fingers, **load),
        "M4": _device("M4", tail / 2, first.load_fingers, **load),
        "M11": _device("M11", IBIAS, NMOS_UNIT_FINGERS, **NMOS_MIRROR),
        "M9": _device("M9", IBIAS / 2, **ERROR_PAIR),
        "M10": _device("M10", IBIAS / 2, **ERROR_PAIR),
        "M12": _device("M12", IBIAS / 2, **ERROR_LOAD),
        "M13": _device("M13", IBIAS / 2, **ERROR_LOAD),
        "M14": _device("M14", IBIAS / 2, **ERROR_LOAD),
        "M16": _device("M16", BOOST_FINGERS * unit_p, BOOST_FINGERS, **PMOS_MIRROR),
        "M17": _device("M17", IBIAS / 2, **ERROR_LOAD),
        "M18": _device("M18", IBIAS / 2, RETURN_FINGERS, **NMOS_MIRROR),
        "M19": _device("M19", IBIAS / 2, RETURN_FINGERS, **NMOS_MIRROR),
    }
    # at balance M14's copy of M10 and M19's copy of M9 cancel, so M15 carries M16's current
    boost = devices["M16"].current
    devices["M15"] = _device("M15", boost, max(1, round(first.load_fingers * boost / (tail / 2))), **load)
    return devices


def second_stage(devices, corners, current_fingers):
    """M5 to M8 for a source of current_fingers PMOS units, M5 at DRIVER_GM_ID at ss_hot."""
    unit_p = IBIAS / PMOS_UNIT_FINGERS
    current = current_fingers * unit_p
    hot = next(corner for corner in corners if corner.name == GAIN_CORNER)
    p = _model(DRIVER["kind"], hot.model, DRIVER["length_um"], DRIVER["finger_um"])
    density = float(ekv.id_per_w(p, ekv.vgs_at_gm_id(p, DRIVER_GM_ID)))
    fingers = max(1, round(current / density / DRIVER["finger_um"]))
    result = dict(devices)
    for name in ("M5", "M6"):
        result[name] = _device(name, current, fingers, **DRIVER)
    for name in ("M7", "M8"):
        result[name] = _device(name, current, current_fingers, **PMOS_MIRROR)
    return result


def widen_pair(design, corners):
    """The pair widened at its current, a group of fingers at a time, until the DC gain at GAIN_CORNER reaches
    GAIN_TARGET_DB, with VICM set again for each width."""
    hot = next(corner for corner in corners if corner.name == GAIN_CORNER)
    while True:
        design = replace(design, vicm=set_vicm(design, corners))
        gain = evaluate(design, hot, with_noise=False).dc_gain_db
        if gain >= GAIN_TARGET_DB:
            return design
        fingers = design["M1"].fingers + PAIR_GROUP
        if fingers > PAIR_FINGERS_MAX:
            raise DesignError(f"the DC gain at {GAIN_CORNER} is {gain:.2f} dB with {design['M1'].fingers} pair "
                              f"fingers, below the {GAIN_TARGET_DB:g} dB that sizing asks")
        design = design.replaced(**{name: replace(design[name], fingers=fingers) for name in ("M1", "M2")})


COMMON_MODE_STEPS = range(-8, 13)


def center_common_mode(design, corners):
    """M15 with the finger count, near the first estimate, whose output common mode lies nearest to VCM at
    its worst corner. The balance of the error amplifier rests on the errors of M14, M17 and M19 at their real
    drain voltages, so the drawn ratios alone do not place it."""
    first = design["M15"].fingers
    best, best_error = None, math.inf
    for step in COMMON_MODE_STEPS:
        fingers = first + step
        if fingers < 1:
            continue
        trial = design.replaced(M15=replace(design["M15"], fingers=fingers))
        try:
            error = max(abs(operating_point(trial, corner).vout_cm - design.vcm_of_vdd * corner.vdd)
                        for corner in corners)
        except DesignError:
            continue
        if error < best_error:
            best, best_error = trial, error
    if best is None:
        raise DesignError(f"no M15 within {COMMON_MODE_STEPS.start:+d} to {COMMON_MODE_STEPS.stop - 1:+d} fingers "
                          f"of {first} balances the common-mode loop at every corner")
    return best


def set_vicm(design, corners):
    """The highest VICM on a 10 mV step that leaves the headroom budget non-negative at both slow corners."""
    limit = min(design.vicm + headroom(design, corner)[0] for corner in budget_corners(corners))
    return math.floor(limit / VICM_STEP + 1e-9) * VICM_STEP


def cc_width(capacitance_f):
    """The side of a square cmim unit for CC_UNITS units of the given total at typ, on the 5 nm grid."""
    kit = passives.kit()["cmim"]
    low, high = 1.0, 40.0
    for _ in range(50):
        middle = 0.5 * (low + high)
        if CC_UNITS * kit.capacitance(middle, middle, "typ", passives.REFERENCE_TEMP) < capacitance_f:
            low = middle
        else:
            high = middle
    return math.floor(low / 0.005) * 0.005


def rz_limit(n):
    """The largest Rz at one corner: below 1/gm1, and with its zero 1/(Cc (Rz - 1/gm5)) on or beyond p2."""
    cl = n.cout + n.shunt
    zero_limit = (1 + (cl + n.c1) / n.cc + cl * n.c1 / n.cc ** 2) / n.gm5
    return min(zero_limit, 1 / n.gm1)


def size_rz(design, corners):
    """The longest rppd of RZ_WIDTH_UM on the 5 nm grid whose resistance at every corner, with its own
    corner factor and temperature, stays within that corner's Rz limit."""
    kit = passives.kit()["rppd"]
    limits = [(corner, rz_limit(nodes(design, operating_point(design, corner)))) for corner in corners]

    def fits(length):
        return all(kit.resistance(RZ_WIDTH_UM, length, corner.res, corner.temp) <= limit for corner, limit in limits)

    low, high = 0.5, 50.0
    if not fits(low):
        raise DesignError(f"even a {low:g} um rppd exceeds the Rz limit at some corner")
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if fits(middle) else (low, middle)
    length = math.floor(low / 0.005 + 1e-9) * 0.005
    return Passive(kit.resistance(RZ_WIDTH_UM, length, "typ", passives.REFERENCE_TEMP), RZ_WIDTH_UM, length, 1)


def with_cc(design, capacitance_f, corners):
    side = cc_width(capacitance_f)
    cmim = passives.kit()["cmim"]
    cc = Passive(CC_UNITS * cmim.capacitance(side, side, "typ", passives.REFERENCE_TEMP), side, side, CC_UNITS)
    trial = replace(design, cc=cc)
    return replace(trial, rz=size_rz(trial, corners))


def size_cc(design, corners):
    """The largest Cc at which the unity-gain bandwidth stays at or above the target at UGBW_CORNER."""
    corner = next(corner for corner in corners if corner.name == UGBW_CORNER)

    def bandwidth(capacitance_f):
        trial = with_cc(design, capacitance_f, corners)
        return evaluate(trial, corner, with_noise=False).ugbw_hz, trial

    low, high = 50e-15, 1500e-15
    if bandwidth(low)[0] < UGBW_TARGET_HZ:
        raise DesignError(f"the unity-gain bandwidth stays below {UGBW_TARGET_HZ / 1e6:g} MHz at {UGBW_CORNER} "
                          f"even with Cc = {low * 1e15:g} fF")
    for _ in range(16):
        middle = math.sqrt(low * high)
        if bandwidth(middle)[0] >= UGBW_TARGET_HZ:
            low = middle
        else:
            high = middle
    return bandwidth(low)[1]


# budgets that the design point is known to break, recorded with their figures instead of refusing every
# candidate: p2/fu, which no second stage within the supply-current row meets, and the CMFB tail at ss and
# -40 C, which the small error pair of study:cmfb_loop_check squeezes
RECORDED_BUDGETS = ("p2/fu", "CMFB tail VDS over its saturation voltage")
PHASE_MARGIN_TARGET = 63.0


def _accept(design, corners):
    """The figures at every corner and the budgets broken apart from RECORDED_BUDGETS, or a DesignError."""
    check_design(design)
    figures = [evaluate(design, corner, with_noise=False) for corner in corners]
    result = budgets(design, corners, figures)
    refuse_broken([budget for budget in result if budget.name not in RECORDED_BUDGETS])
    margin = min(figures, key=lambda figure: figure.phase_margin_deg)
    if margin.phase_margin_deg < PHASE_MARGIN_TARGET:
        raise DesignError(f"phase margin {margin.phase_margin_deg:.1f} degrees at {margin.corner.name}, below the "
                          f"{PHASE_MARGIN_TARGET:g} degrees that sizing asks")
    loop = min(figures, key=lambda figure: figure.cmfb_margin_deg)
    if loop.cmfb_margin_deg < CMFB_MARGIN_TARGET:
        raise DesignError(f"CMFB phase margin {loop.cmfb_margin_deg:.1f} degrees at {loop.corner.name}, below the "
                          f"{CMFB_MARGIN_TARGET:g} degrees that sizing asks")
    return tuple((budget.name, budget.corner, round(budget.value, 4)) for budget in result if not budget.met)


def synthesize(limits=LIMITS, source_steps=range(36, 121, 3)):
    """The design point: the first stage from the noise sizing, the pair widened for the DC gain, VICM from
    the headroom budget, and the least second-stage current whose phase margins meet their targets with Cc
    sized at UGBW_CORNER."""
    corners = limit_corners(limits)
    devices = initial_design(corners)
    cmim = passives.kit()["cmim"]
    shunt = replace(SHUNT, value=SHUNT.units * cmim.capacitance(SHUNT.width_um, SHUNT.length_um, "typ",
                                                                passives.REFERENCE_TEMP))
    placeholder = Passive(250e-15, 9.0, 9.0, CC_UNITS)
    tried, balanced = [], {}
    for current_fingers in source_steps:
        design = DesignPoint(second_stage(devices, corners, current_fingers), 0.3, placeholder,
                             Passive(1e3, RZ_WIDTH_UM, 3.0, 1), shunt)
        try:
            design = widen_pair(design, corners)
            # the balance rests on the first stage alone, so one search serves every second stage
            key = (design["M1"].fingers, design.vicm)
            if key not in balanced:
                balanced[key] = center_common_mode(design, corners)["M15"]
            design = size_cc(design.replaced(M15=balanced[key]), corners)
            misses = _accept(design, corners)
        except DesignError as error:
            tried.append(f"{current_fingers} source fingers: {error}")
            continue
        return replace(design, misses=misses), tried
    raise DesignError("no second stage meets the budgets:\n  " + "\n  ".join(tried))


# the design file

def _number_text(value):
    return f"{value:.6g}"


def to_toml(design):
    lines = [FIRST_LINE, "", "[common_mode]", f"vicm = {design.vicm:.3f}", f"vcm_of_vdd = {design.vcm_of_vdd:g}",
             f"ibias_ua = {design.ibias * 1e6:g}", ""]
    for name in ROLES:
        device = design[name]
        lines += [f"[device.{name}]", f'role = "{device.role}"', f'type = "{device.kind}"',
                  f"finger_um = {device.finger_um:g}", f"length_um = {device.length_um:g}",
                  f"fingers = {device.fingers}", f"current_ua = {device.current * 1e6:.4f}", ""]
    for label, part, unit, scale in (("cc", design.cc, "value_ff", 1e15), ("rz", design.rz, "value_ohm", 1.0),
                                     ("sense_shunt", design.shunt, "value_ff", 1e15)):
        device = "rppd" if label == "rz" else "cmim"
        lines += [f"[{label}]", f'device = "{device}"', f"{unit} = {part.value * scale:.2f}",
                  f"width_um = {part.width_um:g}", f"length_um = {part.length_um:g}", f"units = {part.units}", ""]
    lines += ["[sense]"] + [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value:g}"
                            for key, value in SENSE_GEOMETRY.items()]
    lines.append(f"value_kohm_tt = {SENSE_OHM_TT / 1e3:g}")
    for name, corner, value in design.misses:
        lines += ["", "[[miss]]", f'budget = "{name}"', f'corner = "{corner}"', f"value = {value:.4f}"]
    return "\n".join(lines) + "\n"


def from_toml(path=DESIGN):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: the design point is missing; python -m sg13analog.sizing.ota writes it")
    text = path.read_text()
    if not text.startswith(FIRST_LINE):
        raise DesignError(f"{path}: does not start with the line that the synthesis writes")
    data = _read_toml(path, "the design point")
    try:
        common = data["common_mode"]
        devices = {}
        for name in ROLES:
            entry = data["device"][name]
            devices[name] = Device(name, entry["role"], entry["type"], float(entry["finger_um"]),
                                   float(entry["length_um"]), entry["fingers"], float(entry["current_ua"]) * 1e-6)
        parts = {}
        for label, unit, scale in (("cc", "value_ff", 1e-15), ("rz", "value_ohm", 1.0),
                                   ("sense_shunt", "value_ff", 1e-15)):
            entry = data[label]
            parts[label] = Passive(float(entry[unit]) * scale, float(entry["width_um"]), float(entry["length_um"]),
                                   entry["units"])
        misses = tuple((entry["budget"], entry["corner"], float(entry["value"])) for entry in data.get("miss", []))
        design = DesignPoint(devices, float(common["vicm"]), parts["cc"], parts["rz"], parts["sense_shunt"],
                             float(common["ibias_ua"]) * 1e-6, float(common["vcm_of_vdd"]), misses)
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: the design point lacks or garbles {error}") from None
    check_design(design)
    return design


def main(argv=None):
    parser = argparse.ArgumentParser(description="synthesis of the OTA's design point")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the OTA's limits")
    parser.add_argument("--out", type=Path, default=DESIGN, help="the design point to write")
    arguments = parser.parse_args(argv)
    try:
        design, tried = synthesize(arguments.limits)
    except (DesignError, passives.KitError, sweep.SweepError, ValueError) as error:
        print(f"ota: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(to_toml(design))
    for line in tried:
        print(f"tried {line}")
    for name, corner, value in design.misses:
        print(f"recorded miss: {name} at {corner} is {value:.3f}")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
