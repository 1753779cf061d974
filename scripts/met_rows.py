#!/usr/bin/env python3
import argparse
import glob
import importlib
import json
import re
import sys
import tomllib
from fnmatch import fnmatchcase
from pathlib import Path

HEADER = "# written by scripts/met_rows.py from "
SIGNED = ("PASS", "OPEN")
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
STATUSES = ("pass", "fail", "open", "n/a")

# item names may hold a slash, as in ROW/schematic
PART = r"[A-Za-z0-9_.-]+"
MET_KEY = re.compile(rf"{PART}:{PART}(:[A-Za-z0-9_./-]+)?")
PENDING_KEY = re.compile(r"[A-Za-z0-9_.*-]+:[A-Za-z0-9_.*-]+(:[A-Za-z0-9_.*/-]+)?")


class Refused(Exception):
    pass


# reports

def report_rows(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise Refused(f"{path}: no such report")
    except (OSError, UnicodeDecodeError) as error:
        raise Refused(f"{path}: cannot be read ({error})")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise Refused(f"{path}: not JSON ({error})")
    if not isinstance(report, dict):
        raise Refused(f"{path}: not a signoff report (the top level is not an object)")

    for field in ("verdict", "name", "checks", "not_run"):
        if field not in report:
            raise Refused(f"{path}: no '{field}'")
    verdict, name, checks, not_run = report["verdict"], report["name"], report["checks"], report["not_run"]

    if verdict not in VERDICTS:
        raise Refused(f"{path}: verdict {verdict!r} is not one of {', '.join(VERDICTS)}")
    if verdict not in SIGNED:
        raise Refused(f"{path}: verdict {verdict}, so the run was not whole or it failed")
    if not isinstance(not_run, list):
        raise Refused(f"{path}: 'not_run' is not a list")
    if not_run:
        raise Refused(f"{path}: not a whole run, {', '.join(map(str, not_run))} not run")
    if not isinstance(name, str) or not re.fullmatch(PART, name):
        raise Refused(f"{path}: name {name!r} cannot stand in a key")
    if not isinstance(checks, dict):
        raise Refused(f"{path}: 'checks' is not an object")

    rows = []
    for check, body in checks.items():
        if not isinstance(body, dict) or "status" not in body or "items" not in body:
            raise Refused(f"{path}: check '{check}' has no status or no items")
        if body["status"] not in STATUSES:
            raise Refused(f"{path}: check '{check}' has status {body['status']!r}")
        if not isinstance(body["items"], list):
            raise Refused(f"{path}: the items of check '{check}' are not a list")
        key = f"{name}:{check}"
        if not MET_KEY.fullmatch(key):
            raise Refused(f"{path}: check name {check!r} cannot stand in a key")
        if body["status"] == "pass":
            rows.append(key)

        for item in body["items"]:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str) or "status" not in item:
                raise Refused(f"{path}: an item of check '{check}' has no name or no status")
            if item["status"] not in STATUSES:
                raise Refused(f"{path}: item {check}:{item['name']} has status {item['status']!r}")
            if item["status"] != "pass":
                continue
            item_key = f"{key}:{item['name']}"
            if not MET_KEY.fullmatch(item_key):
                raise Refused(f"{path}: item name {item['name']!r} of check '{check}' cannot stand in a key")
            rows.append(item_key)
    return rows


# met file

def read_lines(path):
    try:
        return path.read_text().splitlines(), None
    except FileNotFoundError:
        return None, f"{path}: no such file"
    except (OSError, UnicodeDecodeError) as error:
        return None, f"{path}: cannot be read ({error})"


def read_met(path):
    path = Path(path)
    lines, problem = read_lines(path)
    if problem:
        return [], [problem]

    if not lines or not lines[0].startswith(HEADER):
        return [], [f"{path}:1: the first line is not the one scripts/met_rows.py writes"]

    rows, problems = [], []
    for number, line in enumerate(lines[1:], start=2):
        if MET_KEY.fullmatch(line):
            rows.append(line)
        else:
            problems.append(f"{path}:{number}: {line!r} is not a met key")
    return rows, problems


def write(arguments):
    rows = set()
    sources = ", ".join(arguments.reports)
    try:
        for report in arguments.reports:
            rows.update(report_rows(report))
    except Refused as refusal:
        print(f"met_rows.py write: {refusal}", file=sys.stderr)
        return 1

    # a met row is never dropped by a later write, so the old list is read back in whole
    if arguments.keep:
        kept, problems = read_met(arguments.keep)
        if problems:
            for line in problems:
                print(f"met_rows.py write: {line}", file=sys.stderr)
            return 1
        rows.update(kept)
        sources += f" and the rows already in {arguments.keep}"

    print(HEADER + sources)
    for row in sorted(rows):
        print(row)
    return 0


# pending list against the met list, the library and the faults

def read_pending(path):
    path = Path(path)
    lines, problem = read_lines(path)
    if problem:
        return [], [problem]

    rows, problems = [], []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        where = f"{path}:{number}"
        if line[0].isspace():
            problems.append(f"{where}: the row does not start with its key")
        elif not PENDING_KEY.fullmatch(fields[0]):
            problems.append(f"{where}: {fields[0]!r} is not a key")
        elif len(fields) < 2:
            problems.append(f"{where}: {fields[0]} has no reason")
        else:
            rows.append((where, fields[0]))
    return rows, problems


def covers(row, key):
    # NAME also covers its variants (NAME-VARIANT), as in signoff. An ITEM row leaves its check's own row alone,
    # so that a new pending item can join a check that has passed.
    pattern, parts = row.split(":"), key.split(":")
    if len(pattern) > len(parts):
        return False
    if not (fnmatchcase(parts[0], pattern[0]) or fnmatchcase(parts[0], pattern[0] + "-*")):
        return False
    return all(fnmatchcase(part, wanted) for part, wanted in zip(parts[1:], pattern[1:]))


def library_exports(module_name):
    # the checkout's own library is judged, not a copy installed elsewhere
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    try:
        module = importlib.import_module(module_name)
    except (Exception, SystemExit) as error:
        return None, f"{module_name}: cannot be imported ({type(error).__name__}: {error})"
    exports = getattr(module, "__all__", None)
    if not isinstance(exports, (list, tuple)) or not all(isinstance(name, str) for name in exports):
        return None, f"{module_name}: has no __all__ list of names"
    return exports, None


def configured_faults(patterns):
    faults, problems, paths = {}, [], []
    for pattern in patterns:
        found = sorted(glob.glob(pattern))
        if not found:
            problems.append(f"{pattern}: no configuration matches")
        paths += found

    for path in paths:
        try:
            with open(path, "rb") as stream:
                config = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as error:
            problems.append(f"{path}: cannot be read as TOML ({error})")
            continue
        entries = config.get("fault", [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            problems.append(f"{path}: 'fault' is not a list of [[fault]] tables")
            continue
        for entry in entries:
            # a fault without a name goes by its patch's name
            names = [entry.get("name")]
            if isinstance(entry.get("patch"), str):
                names.append(Path(entry["patch"]).stem)
            for name in filter(None, names):
                faults.setdefault(str(name), path)
    return faults, problems


def check(arguments):
    findings = []
    met, problems = read_met(arguments.met)
    findings += problems
    pending, problems = read_pending(arguments.pending)
    findings += problems

    for where, row in pending:
        for key in met:
            if covers(row, key):
                findings.append(f"{where}: {row} covers the met row {key}")

    primitive_rows = [(where, row) for where, row in pending if row.split(":")[0] == "primitive"]
    if primitive_rows:
        exports, problem = library_exports(arguments.library)
        if problem:
            findings.append(problem)
            primitive_rows = []
        for where, row in primitive_rows:
            wanted = row.split(":", 1)[1]
            for name in exports:
                if fnmatchcase(name, wanted):
                    findings.append(f"{where}: {row} names {name}, which {arguments.library} exports")

    faults, problems = configured_faults(arguments.configs)
    findings += problems
    for where, row in pending:
        if row.split(":")[0] != "fault":
            continue
        wanted = row.split(":", 1)[1]
        for name, path in faults.items():
            if fnmatchcase(name, wanted):
                findings.append(f"{where}: {row} names the [[fault]] {name} of {path}")

    for line in findings:
        print(line)
    print(f"{arguments.pending}: {len(findings)} findings against {arguments.met} "
          f"({len(pending)} pending rows, {len(met)} met rows)")
    return 1 if findings else 0


def main(argv):
    parser = argparse.ArgumentParser(prog="met_rows.py")
    commands = parser.add_subparsers(dest="command", required=True)

    writer = commands.add_parser("write", help="print the met list of whole runs")
    writer.add_argument("reports", nargs="+", metavar="report.json")
    writer.add_argument("--keep", metavar="MET", help="met list whose rows stay in")

    checker = commands.add_parser("check", help="hold the pending list against the met list")
    checker.add_argument("--pending", required=True)
    checker.add_argument("--met", required=True)
    checker.add_argument("--configs", required=True, action="append", metavar="GLOB")
    checker.add_argument("--library", default="sg13analog.layout")

    arguments = parser.parse_args(argv[1:])
    return write(arguments) if arguments.command == "write" else check(arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
