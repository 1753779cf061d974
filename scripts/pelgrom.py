#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
FACTOR = 1.5
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", re.I)


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1)


def parameter(text, name):
    found = re.findall(rf"(?im)^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"{name} is set {len(found)} times, not once")
    return number(found[0])


def check_form(text, device):
    # the hand figure assumes the kit's own scaling, so a model file that scales otherwise is refused
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(device)}\b(.*?)^\.ends", text)
    if not body:
        raise ValueError(f"{device} is not defined")
    prefix = device.replace("sg13_", "sg13g2_")
    for name, nominal in (("delvto", 0), ("factuo", 1)):
        form = f"{name}='agauss({nominal},{prefix}_{name}_mm/sqrt(m*l*w*1e12)"
        found = re.findall(rf"(?i){name}='[^']*'", re.sub(r"\s", "", body[1]))
        if not found or not all(one.startswith(form) for one in found):
            raise ValueError(f"{device} does not set every {name} as {form}...")


def halves(text, cell, device):
    """Gate area in um2 of each half, by gate net, from the cell's schematic."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?\n(.*?)^\.ends", text)
    if not body:
        raise ValueError(f"{cell} is not defined")
    areas = {}
    for line in body[1].splitlines():
        words = line.split()
        if len(words) < 6 or words[5].lower() != device:
            continue
        sizes = {key.lower(): number(value) for key, value in (word.split("=", 1) for word in words[6:] if "=" in word)}
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"{words[0]} has no w or l")
        areas[words[2]] = areas.get(words[2], 0) + sizes["w"] * sizes["l"] * sizes.get("m", 1) * 1e12
    if len(areas) != 2:
        raise ValueError(f"{cell} has {len(areas)} gate nets of {device}, not two")
    return areas


def main(argv):
    kit = Path(os.environ["PDK_ROOT"], MODELS) if os.environ.get("PDK_ROOT") else None
    parser = argparse.ArgumentParser(prog="pelgrom.py")
    parser.add_argument("--parameters", type=Path, default=kit and kit / "sg13g2_moslv_mismatch.lib")
    parser.add_argument("--models", type=Path, default=kit and kit / "sg13g2_moslv_mod_mismatch.lib")
    parser.add_argument("--schematic", type=Path, default=Path("build/schematics/pair_pmos.spice"))
    parser.add_argument("--cell", default="pair_pmos")
    parser.add_argument("--device", default="sg13_lv_pmos")
    parser.add_argument("--measured", type=float, help="simulated sigma of vos in mV")
    args = parser.parse_args(argv)

    prefix = args.device.replace("sg13_", "sg13g2_")
    try:
        if not (args.parameters and args.models):
            raise ValueError("PDK_ROOT is not set, so --parameters and --models must be given")
        parameters = args.parameters.read_text()
        vth_name, beta_name = f"{prefix}_delvto_mm", f"{prefix}_factuo_mm"
        vth, beta = parameter(parameters, vth_name), parameter(parameters, beta_name)
        check_form(args.models.read_text(), args.device)
        areas = halves(args.schematic.read_text(), args.cell, args.device)
        if args.measured is not None and not args.measured > 0:
            raise ValueError(f"the measured sigma {args.measured} is not above zero")
    except (OSError, ValueError) as error:
        print(f"pelgrom.py: {error}", file=sys.stderr)
        return 2

    # one device draws delvto with sigma P/sqrt(W L), P in V um, so the difference of the halves adds both
    print(f"{vth_name} = {vth:g} V um ({args.parameters})")
    print(f"{beta_name} = {beta:g} um ({args.parameters})")
    for gate, area in areas.items():
        print(f"{gate}: W L = {area:.4g} um2, sigma(vth) = {1000 * vth / math.sqrt(area):.4g} mV")
    inverse = sum(1 / area for area in areas.values())
    sigma_dvth = 1000 * vth * math.sqrt(inverse)
    print(f"sigma_dvth_mv = {sigma_dvth:.4g}")
    print(f"sigma_dbeta_pct = {100 * beta * math.sqrt(inverse):.4g}")
    if args.measured is None:
        return 0

    ratio = sigma_dvth / args.measured
    within = 1 / FACTOR <= ratio <= FACTOR
    print(f"ratio = {ratio:.4g}, {'within' if within else 'outside'} a factor of {FACTOR} of {args.measured:g} mV")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
