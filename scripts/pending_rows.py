#!/usr/bin/env python3
import argparse
import glob
import importlib
import re
import sys
import tomllib
from fnmatch import fnmatchcase
from pathlib import Path

KEY = re.compile(r"[A-Za-z0-9_.*-]+:[A-Za-z0-9_.*-]+(:[A-Za-z0-9_.*/-]+)?")


def read_pending(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        return [], [f"{path}: no such file"]
    except (OSError, UnicodeDecodeError) as error:
        return [], [f"{path}: cannot be read ({error})"]

    rows, problems = [], []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        where = f"{path}:{number}"
        if line[0].isspace():
            problems.append(f"{where}: the row does not start with its key")
        elif not KEY.fullmatch(fields[0]):
            problems.append(f"{where}: {fields[0]!r} is not a key")
        elif len(fields) < 2:
            problems.append(f"{where}: {fields[0]} has no reason")
        else:
            rows.append((where, fields[0]))
    return rows, problems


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
    pending, problems = read_pending(arguments.pending)
    findings += problems

    # primitive rows against the library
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

    # fault rows against the configurations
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
    print(f"{arguments.pending}: {len(findings)} findings in {len(pending)} pending rows")
    return 1 if findings else 0


def main(argv):
    parser = argparse.ArgumentParser(prog="pending_rows.py")
    parser.add_argument("--pending", required=True)
    parser.add_argument("--configs", required=True, action="append", metavar="GLOB")
    parser.add_argument("--library", default="sg13analog.layout")
    return check(parser.parse_args(argv[1:]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
