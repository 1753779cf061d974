"""The OTA's sizes for xschem, as a Tcl array that the schematic's attributes read, and the design point's
common-mode values as SPICE parameters for the testbenches."""

import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

from sg13analog.sizing import ota

TCL = Path("build/ota/sizes.tcl")
PARAMS = Path("build/ota/design.spice")

# array entry: (table, key, kind); kinds are a length in um, a whole count, or a plain number
DEVICE_KEYS = (("finger_um", "um"), ("length_um", "um"), ("fingers", "count"))
PASSIVES = {
    "cc": (("width_um", "um"), ("length_um", "um"), ("units", "count")),
    "rz": (("width_um", "um"), ("length_um", "um"), ("units", "count")),
    "sense_shunt": (("width_um", "um"), ("length_um", "um"), ("units", "count")),
    "sense": (("width_um", "um"), ("length_um", "um"), ("bends", "count")),
}
COMMON = (("vicm", "number"), ("vcm_of_vdd", "number"), ("ibias_ua", "number"))


class SizeError(ValueError):
    pass


def _value(table, key, kind, where):
    if key not in table:
        raise SizeError(f"the design point has no {where}.{key}")
    value = table[key]
    if kind == "count":
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise SizeError(f"{where}.{key} = {value!r} is not a whole number of at least 1")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizeError(f"{where}.{key} = {value!r} is not a positive number")
    return float(value)


def _table(data, path):
    table = data
    for part in path.split("."):
        table = table.get(part) if isinstance(table, dict) else None
        if not isinstance(table, dict):
            raise SizeError(f"the design point has no table [{path}]")
    return table


def read(path):
    """The values that the schematic and the benches need, by their array names."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizeError(f"{path}: the design point is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SizeError(f"{path}: cannot be read ({error})") from None
    if not text.startswith(ota.FIRST_LINE):
        raise SizeError(f"{path}: does not start with the line that the synthesis writes")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: cannot be read as TOML ({error})") from None

    values = {}
    for name in ota.ROLES:
        where = f"device.{name}"
        table = _table(data, where)
        finger, length, fingers = (_value(table, key, kind, where) for key, kind in DEVICE_KEYS)
        values[f"{name}_w"] = finger * fingers
        values[f"{name}_l"] = length
        values[f"{name}_ng"] = fingers
    for label, keys in PASSIVES.items():
        table = _table(data, label)
        for key, kind in keys:
            values[f"{label}_{key.removesuffix('_um')}"] = _value(table, key, kind, label)
    common = _table(data, "common_mode")
    for key, kind in COMMON:
        values[key] = _value(common, key, kind, "common_mode")
    return values


def _micron(value):
    # the products of finger widths and counts are rounded to the 0.1 nm that no drawn size goes below
    return f"{round(value, 4):g}u"


def tcl_text(values, source):
    lines = [f"# written by python -m sg13analog.sizing.xschem_sizes from {source}; do not edit"]
    for key, value in values.items():
        if key in dict(COMMON):
            continue
        text = str(value) if isinstance(value, int) else _micron(value)
        lines.append(f"set ::ota({key}) {text}")
    return "\n".join(lines) + "\n"


def params_text(values, source):
    return (f"* written by python -m sg13analog.sizing.xschem_sizes from {source}; do not edit\n"
            f".param vicm={values['vicm']:g} vcm_of_vdd={values['vcm_of_vdd']:g} "
            f"ibias={values['ibias_ua']:g}u\n")


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the OTA's sizes for xschem and its benches' parameters")
    parser.add_argument("--design", type=Path, default=ota.DESIGN.relative_to(ota.sweep.ROOT))
    parser.add_argument("--tcl", type=Path, default=TCL)
    parser.add_argument("--params", type=Path, default=PARAMS)
    arguments = parser.parse_args(argv)

    # a stale file must not outlive a design point that cannot be read
    for path in (arguments.tcl, arguments.params):
        path.unlink(missing_ok=True)
    try:
        values = read(arguments.design)
    except SizeError as error:
        print(f"xschem_sizes: {error}", file=sys.stderr)
        return 1
    _write(arguments.tcl, tcl_text(values, arguments.design))
    _write(arguments.params, params_text(values, arguments.design))
    return 0


if __name__ == "__main__":
    sys.exit(main())
