"""The CMFB loop's phase margin from the cmfb bench, T = Vs/(VCM - Vs) at the sense midpoint, beside the margin of
the loop broken at the error amplifier's sense input in a copy of the OTA's netlist, at every corner of the limits.

In the copy, each transistor gated by the midpoint is gated by a cut node instead, driven through 1 F by an AC
source and held at the closed loop's DC level through 1 GH. A replica of the transistor stays on the midpoint as
its load, its drain and source following the original's through unity controlled sources. Both loops run in
signoff sim, so they read the same models and corners."""

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
CELL = "ota"
SENSE = "sense"
CUT = "sense_cut"
BENCH = "cmfb"
FIGURE = "phase_margin_deg"
BOUND_DEG = 3.0
CONFIG = Path("signoff/ota.toml")
LIMITS = Path("signoff/ota.limits.toml")
SCHEMATIC = Path("build/ota/ota.spice")
DECK = Path("build/ota/benches/cmfb.spice")
CONTROL = "benches/ota_cmfb.control"
BROKEN_CONTROL = "benches/ota_cmfb_broken.control"
FOLDER = Path("build/cmfb_loop")
# the scratch configuration's name, which also names signoff's run folder build/signoff/NAME.sim.cmfb
BROKEN_NAME = "ota_cmfb_broken"
LINE = re.compile(r"^(\w+) (\w+): (.*)$")


class StudyError(Exception):
    pass


def _statements(lines):
    """(first line index, last line index, text) of each statement, continuation lines joined."""
    result = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+") and result:
            first, _, text = result[-1]
            result[-1] = (first, index, text + " " + stripped[1:].strip())
        else:
            result.append((index, index, stripped))
    return result


def _cell_span(statements, cell):
    """The statements of the subcircuit named cell, between its .subckt and its .ends."""
    start = None
    for position, (_, _, text) in enumerate(statements):
        words = text.split()
        if not words:
            continue
        if start is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            start = position
        elif start is not None and words[0].lower() == ".subckt":
            raise StudyError(f"the subcircuit {cell} is not closed by .ends before the next .subckt")
        elif start is not None and words[0].lower() == ".ends":
            return start, position
    if start is None:
        raise StudyError(f"the netlist defines no subcircuit {cell}")
    raise StudyError(f"the subcircuit {cell} is not closed by .ends")


def _transistor(text):
    """(name, [drain, gate, source, bulk], rest) of a transistor instance of the kit, or None."""
    words = text.split()
    if not words or words[0][0].lower() not in "xm":
        return None
    models = [index for index, word in enumerate(words) if word.lower() in MOS_MODELS]
    if not models:
        return None
    index = models[0]
    nodes = words[1:index]
    if len(nodes) != 4:
        raise StudyError(f"transistor {words[0]} has {len(nodes)} nodes, not drain, gate, source and bulk: {text}")
    return words[0], nodes, words[index:]


def break_loop(text, cell=CELL, sense=SENSE, cut=CUT):
    """A copy of the netlist in which every transistor of cell gated by sense is gated by cut instead, with
    the injection and the replica load described above; refuses a netlist with no such gate or with cut in
    use already."""
    lines = text.splitlines()
    statements = _statements(lines)
    start, end = _cell_span(statements, cell)
    body = statements[start + 1:end]
    used = {word.lower() for item in statements[start:end] for word in item[2].split()}
    if cut.lower() in used:
        raise StudyError(f"the subcircuit {cell} uses the node {cut} already")

    replaced, added = {}, []
    for first, last, statement in body:
        transistor = _transistor(statement)
        if transistor is None or transistor[1][1].lower() != sense.lower():
            continue
        name, (drain, gate, source, bulk), rest = transistor
        replaced[first] = (last, " ".join([name, drain, cut, source, bulk, *rest]))
        replica = f"{name}_load"
        node = replica.lower()
        added += [
            f"* replica of {name} on {gate}, its drain and source following {name}'s",
            f"E{node}_d {node}_d 0 {drain} 0 1",
            f"E{node}_s {node}_s 0 {source} 0 1",
            " ".join([replica, f"{node}_d", gate, f"{node}_s", bulk, *rest]),
        ]
    if not replaced:
        raise StudyError(f"no transistor of {cell} has its gate on {sense}")
    names = {word.lower() for line in added if not line.startswith("*") for word in line.split()[:2]}
    names |= {"lcmfb_hold", "ccmfb_inject", "vcmfb_inject", "cmfb_inject"}
    clashes = sorted(names & used)
    if clashes:
        raise StudyError(f"the subcircuit {cell} uses {', '.join(clashes)} already, which the broken loop adds")

    added += [
        f"* the loop cut at the gates that {sense} drove: DC held through 1 GH, AC driven through 1 F",
        f"Lcmfb_hold {sense} {cut} 1G",
        f"Ccmfb_inject {cut} cmfb_inject 1",
        "Vcmfb_inject cmfb_inject 0 dc 0 ac 1",
    ]
    out = ["* copy of the OTA's netlist with its CMFB loop broken at the sense input, written by",
           "* python -m sg13analog.cmfb_loop for study:cmfb_loop_check alone; do not edit"]
    skip_to = -1
    ends_line = statements[end][0]
    for index, line in enumerate(lines):
        if index <= skip_to:
            continue
        if index in replaced:
            skip_to, statement = replaced[index]
            out.append(statement)
            continue
        if index == ends_line:
            out += added
        out.append(line)
    return "\n".join(out) + "\n"


def study_deck(text, control=CONTROL, broken_control=BROKEN_CONTROL):
    """The cmfb bench with VCM held at DC and the broken loop's measurement in place of its own."""
    vref = [match for match in re.finditer(r"(?im)^(VREF\s+\S+\s+\S+\s+.*?)\s+ac\s+\S+[ \t]*$", text)]
    if len(vref) != 1:
        raise StudyError("the cmfb bench has no single VREF line with an AC value")
    text = text[:vref[0].start()] + vref[0][1] + text[vref[0].end():]
    pattern = rf"(?m)^\.include[ \t]+{re.escape(control)}[ \t]*$"
    if len(re.findall(pattern, text)) != 1:
        raise StudyError(f"the cmfb bench does not include {control} once")
    text = re.sub(pattern, f".include {broken_control}", text)
    title, _, rest = text.partition("\n")
    return f"{title} (broken CMFB loop for study:cmfb_loop_check, written by python -m sg13analog.cmfb_loop)\n{rest}"


def config_text(limits, schematic, deck, includes, bench=BENCH):
    """A scratch configuration of the OTA's limits with one bench on the given netlist."""
    listed = ", ".join(f'"{path}"' for path in includes)
    return "\n".join([
        "# a scratch configuration written by sg13analog.cmfb_loop; do not edit",
        f'include = "{limits}"',
        "",
        "[library]",
        f'cells = ["{CELL}"]',
        'layout = ""',
        f'schematic = "{schematic}"',
        "",
        "[spice]",
        f"include = [{listed}]",
        "",
        "[[bench]]",
        f'name = "{bench}"',
        f'deck = "{deck}"',
        "",
    ])


def read_margins(text, where, bench=BENCH, figure=FIGURE):
    """{corner: margin} from the lines that signoff sim printed for the bench; a line that is not a list of
    figures, a corner printed twice and a corner without the margin all fail."""
    margins, seen = {}, set()
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] != bench:
            continue
        corner = match[2]
        if corner in seen:
            raise StudyError(f"{where}: {bench} at {corner} is printed twice")
        seen.add(corner)
        figures = {}
        for item in match[3].split(", "):
            name, equals, value = item.partition("=")
            try:
                number = float(value) if equals else math.nan
            except ValueError:
                number = math.nan
            if not re.fullmatch(r"\w+", name) or not math.isfinite(number):
                raise StudyError(f"{where}: {bench} at {corner} printed no figures: {match[3]}")
            figures[name] = number
        if figure not in figures:
            shown = ", ".join(f"{name}={value:g}" for name, value in figures.items())
            raise StudyError(f"{where}: {bench} at {corner} printed no {figure} ({shown})")
        margins[corner] = figures[figure]
    if not margins:
        raise StudyError(f"{where}: no {bench} figures were printed")
    return margins


@dataclass(frozen=True)
class Pair:
    corner: str
    derived: float
    broken: float

    @property
    def difference(self):
        return self.derived - self.broken

    @property
    def held(self):
        # the margin of 1e-9 keeps a difference of exactly the bound held despite the rounding of the subtraction
        return abs(self.difference) <= BOUND_DEG * (1 + 1e-9)


def compare(derived, broken, corners):
    """A Pair for each corner, in the given order; both runs must hold every corner and no other."""
    for label, margins in (("derived", derived), ("broken", broken)):
        missing = [corner for corner in corners if corner not in margins]
        if missing:
            raise StudyError(f"the {label} loop has no margin at {', '.join(missing)}")
        extra = sorted(set(margins) - set(corners))
        if extra:
            raise StudyError(f"the {label} loop has margins at corners outside the limits: {', '.join(extra)}")
    return [Pair(corner, derived[corner], broken[corner]) for corner in corners]


def worst(pairs):
    """The pair with the largest difference in magnitude; the first of equal ones."""
    if not pairs:
        raise StudyError("no corners to compare")
    return max(pairs, key=lambda pair: abs(pair.difference))


def lines(pairs):
    out = [f"{'corner':<12} {'derived':>10} {'broken':>10} {'difference':>11}  (degrees)"]
    for pair in pairs:
        mark = "" if pair.held else f"  PAST {BOUND_DEG:g} degrees"
        out.append(f"{pair.corner:<12} {pair.derived:10.2f} {pair.broken:10.2f} {pair.difference:+11.2f}{mark}")
    chosen = worst(pairs)
    past = [pair for pair in pairs if not pair.held]
    out.append(f"largest difference: {chosen.difference:+.2f} degrees at {chosen.corner}, bound {BOUND_DEG:g} degrees")
    out.append(f"{len(past)} of {len(pairs)} corners differ by more than {BOUND_DEG:g} degrees")
    return out


def limit_corners(path):
    try:
        import tomllib
    except ModuleNotFoundError:  # Python 3.10
        import tomli as tomllib
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
    except (OSError, ValueError) as error:
        raise StudyError(f"the limits {path} cannot be read: {error}") from None
    entries = table.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise StudyError(f"the limits {path} give their corners as something other than [[corner]] tables")
    corners = [entry.get("name") for entry in entries]
    if not corners or not all(isinstance(corner, str) for corner in corners):
        raise StudyError(f"the limits {path} name no corners")
    if len(set(corners)) != len(corners):
        raise StudyError(f"the limits {path} name a corner twice")
    return corners


def read_log(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise StudyError(f"the run log {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"the run log {path} cannot be read: {error}") from None


def run(folder, config=CONFIG, schematic=SCHEMATIC, deck=DECK, limits=LIMITS, includes=("build/ota/design.spice",)):
    """Writes the broken copy, its bench and its configuration into folder, runs both loops with signoff sim side
    by side and writes their output to derived.log and broken.log there; returns the two log paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (schematic, deck):
        if not (ROOT / path).is_file():
            raise StudyError(f"{path} is missing; make ota-netlists writes it")
    broken_schematic = folder / "ota_broken.spice"
    broken_deck = folder / "cmfb_broken.spice"
    broken_config = folder / f"{BROKEN_NAME}.toml"
    broken_schematic.write_text(break_loop((ROOT / schematic).read_text()))
    broken_deck.write_text(study_deck((ROOT / deck).read_text()))
    broken_config.write_text(config_text(limits, broken_schematic, broken_deck, includes))

    logs = {"derived": folder / "derived.log", "broken": folder / "broken.log"}
    jobs = {}
    for label, chosen in (("derived", config), ("broken", broken_config)):
        with open(logs[label], "w") as log:
            jobs[label] = subprocess.Popen(["signoff", "sim", str(chosen), BENCH], cwd=ROOT, stdout=log,
                                           stderr=subprocess.STDOUT)
    for label, job in jobs.items():
        status = job.wait()
        print(f"signoff sim for the {label} loop exited with {status}; its output is in {logs[label]}")
    return logs["derived"], logs["broken"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--folder", type=Path, default=FOLDER, help="where the copy, its bench and the logs go")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the OTA's limits, which name the corners")
    parser.add_argument("--logs", type=Path, nargs=2, metavar=("DERIVED", "BROKEN"),
                        help="read these two logs of signoff sim instead of running it")
    arguments = parser.parse_args(argv)
    try:
        corners = limit_corners(arguments.limits)
        if arguments.logs:
            derived_log, broken_log = arguments.logs
        else:
            derived_log, broken_log = run(arguments.folder, limits=arguments.limits)
        derived = read_margins(read_log(derived_log), derived_log)
        broken = read_margins(read_log(broken_log), broken_log)
        pairs = compare(derived, broken, corners)
    except (StudyError, OSError) as error:
        print(f"cmfb_loop: {error}", file=sys.stderr)
        return 1
    print("CMFB phase margin: derived from the sense midpoint (cmfb bench) beside the loop broken at the error "
          "amplifier's sense input")
    print("\n".join(lines(pairs)))
    return 0 if all(pair.held for pair in pairs) else 1


if __name__ == "__main__":
    sys.exit(main())
