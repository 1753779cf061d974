"""Corner factors and temperature coefficients of the kit's rhigh, rppd and cmim, read from its ngspice
model files, and the resistance and capacitance that sizing takes from them at a corner."""

import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

# the r3_cmc and capacitor cards carry no tnom for the resistors, so the model's default of 27 C holds
REFERENCE_TEMP = 27.0
PASSIVE_CORNERS = ("typ", "bcs", "wcs")


class KitError(Exception):
    """A model file of the kit that is missing or does not hold a value that sizing reads."""


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's model files cannot be read")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def _read(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot be read ({error})") from None


def _number(text, where):
    # a value may be a product such as 0.9*1.5E-15
    try:
        value = 1.0
        for factor in text.split("*"):
            value *= float(factor)
        return value
    except ValueError:
        raise KitError(f"{where}: {text!r} is not a number") from None


def _section(text, start, end, where, label):
    match = re.search(rf"^{start}\s*$(.*?)^{end}\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise KitError(f"{where}: no section {label}")
    return match.group(1)


def _parameter(block, name, where):
    match = re.search(rf"(?:^\s*\+|\.param\s+|\s){name}\s*=\s*([0-9eE.+\-*]+)", block, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise KitError(f"{where}: no value of {name}")
    return _number(match.group(1), f"{where}, {name}")


@dataclass(frozen=True)
class Resistor:
    name: str
    sheet: dict             # ohm per square at typ, bcs and wcs
    tc1: float
    tc2: float
    head_tc1: float
    head_tc2: float
    head: float             # ohm um of each head, divided by the drawn width
    width_offset: float     # um added to the drawn width by the subcircuit and again by the card

    def factor(self, corner, temp):
        """Sheet resistance at a passive corner and temperature over its typical value at 27 C."""
        delta = temp - REFERENCE_TEMP
        return self.sheet[corner] / self.sheet["typ"] * (1 + self.tc1 * delta + self.tc2 * delta ** 2)

    def resistance(self, width_um, length_um, corner, temp):
        """One straight unit of drawn width and length between its two heads, in ohm."""
        if not width_um > 0 or not length_um > 0:
            raise ValueError("a resistor's width and length must be positive")
        delta = temp - REFERENCE_TEMP
        body = self.sheet["typ"] * length_um / (width_um + self.width_offset) * self.factor(corner, temp)
        heads = 2 * self.head / width_um * (1 + self.head_tc1 * delta + self.head_tc2 * delta ** 2)
        return body + heads


@dataclass(frozen=True)
class Capacitor:
    area: dict              # F/um2 at typ, bcs and wcs
    fringe: float           # F/um of perimeter
    tc1: float
    tc2: float
    reference_temp: float

    def factor(self, corner, temp):
        delta = temp - self.reference_temp
        return self.area[corner] / self.area["typ"] * (1 + self.tc1 * delta + self.tc2 * delta ** 2)

    def capacitance(self, width_um, length_um, corner, temp):
        """One cmim plate pair of drawn width and length, in F."""
        if not width_um > 0 or not length_um > 0:
            raise ValueError("a capacitor's width and length must be positive")
        delta = temp - self.reference_temp
        plate = self.area[corner] * width_um * length_um + self.fringe * 2 * (width_um + length_um)
        return plate * (1 + self.tc1 * delta + self.tc2 * delta ** 2)


def _resistor(name, card, corners_text, models_text, where):
    sheet = {}
    for corner in PASSIVE_CORNERS:
        block = _section(corners_text, rf"\.LIB\s+res_{corner}", rf"\.ENDL\s+res_{corner}", where,
                         f".LIB res_{corner}")
        sheet[corner] = _parameter(block, f"rsh_{name}", f"{where}, res_{corner}")
    model = _section(models_text, rf"\.model\s+{card}\s+r3_cmc", r"(?:\.ends|\.model)", where, f".model {card}")
    subcircuit = _section(models_text, rf"\.subckt\s+{name}\s+1\s+2\s+bn", rf"\.ends\s+{name}", where,
                          f".subckt {name}")
    offset = re.search(r"weff\s*=\s*w\s*([+-])\s*([0-9eE.+\-]+)", subcircuit)
    if not offset:
        raise KitError(f"{where}: no width offset (weff) in the subcircuit {name}")
    subcircuit_offset = float(offset.group(2)) * 1e6 * (1 if offset.group(1) == "+" else -1)
    card_offset = _parameter(model, "xw", f"{where}, {card}")
    head_tc2 = (_parameter(model, "tc2rc", f"{where}, {card}") if re.search(r"tc2rc\s*=", model)
                else 0.0)
    return Resistor(
        name, sheet,
        _parameter(model, "tc1", f"{where}, {card}"), _parameter(model, "tc2", f"{where}, {card}"),
        _parameter(model, "tc1rc", f"{where}, {card}"), head_tc2,
        _parameter(subcircuit, "rzspec", f"{where}, {name}") * 1e6,
        subcircuit_offset + card_offset)


@lru_cache(maxsize=None)
def kit(folder=None):
    """The rhigh and rppd resistors and the cmim capacitor of the kit's model files."""
    folder = Path(folder) if folder else models_folder()
    corners_res = _read(folder / "cornerRES.lib")
    resistors = _read(folder / "resistors_mod.lib")
    corners_cap = _read(folder / "cornerCAP.lib")
    capacitors = _read(folder / "capacitors_mod.lib")
    where = str(folder)
    rhigh = _resistor("rhigh", "rmod_rhigh", corners_res, resistors, where)
    rppd = _resistor("rppd", "res_rppd", corners_res, resistors, where)
    area = {}
    for corner in PASSIVE_CORNERS:
        block = _section(corners_cap, rf"\.LIB\s+cap_{corner}", rf"\.ENDL\s+cap_{corner}", where,
                         f".LIB cap_{corner}")
        area[corner] = _parameter(block, "cap_carea", f"{where}, cap_{corner}")
    card = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", capacitors, re.IGNORECASE)
    if not card:
        raise KitError(f"{where}: no model card cmim_core")
    values = dict((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*([0-9eE.+\-*]+)", card.group(1)))
    try:
        cmim = Capacitor(area, _number(values["cjsw"], "cmim_core CJSW"),
                         _number(values["tc1"], "cmim_core TC1"), _number(values["tc2"], "cmim_core TC2"),
                         _number(values["tnom"], "cmim_core TNOM"))
    except KeyError as error:
        raise KitError(f"{where}: cmim_core has no {error.args[0].upper()}") from None
    return {"rhigh": rhigh, "rppd": rppd, "cmim": cmim}


@dataclass(frozen=True)
class Mismatch:
    threshold: float        # V um, one sigma of delvto times sqrt(W L)
    current_factor: float   # um, one sigma of factuo times sqrt(W L)
    width: float            # um, one sigma of each instance's width
    length: float           # um, one sigma of each instance's length


@lru_cache(maxsize=None)
def mismatch(kind, folder=None):
    """The kit's one-sigma mismatch parameters of sg13_lv_nmos or sg13_lv_pmos."""
    folder = Path(folder) if folder else models_folder()
    path = folder / "sg13g2_moslv_mismatch.lib"
    text = _read(path)
    prefix = f"sg13g2_lv_{kind}"
    values = []
    for name in ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm"):
        found = re.findall(rf"^\s*\.param\s+{prefix}_{name}\s*=\s*([0-9eE.+\-]+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise KitError(f"{path}: {prefix}_{name} is set {len(found)} times, not once")
        values.append(_number(found[0], f"{path}, {prefix}_{name}"))
    return Mismatch(values[0], values[1], values[2] * 1e6, values[3] * 1e6)
