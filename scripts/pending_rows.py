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


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream), None
    except (OSError, tomllib.TOMLDecodeError) as error:
        return None, f"{path}: cannot be read as TOML ({error})"


def read_configs(patterns):
    configs, problems, paths = [], [], []
    for pattern in patterns:
        found = sorted(glob.glob(pattern))
        if not found:
            problems.append(f"{pattern}: no configuration matches")
        paths += found

    for path in paths:
        config, problem = read_toml(path)
        if problem:
            problems.append(problem)
        else:
            configs.append((path, config))
    return configs, problems


def table_list(config, key, path, problems):
    entries = config.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        problems.append(f"{path}: '{key}' is not a list of [[{key}]] tables")
        return []
    return entries


def configured_faults(configs):
    faults, problems = {}, []
    for path, config in configs:
        for entry in table_list(config, "fault", path, problems):
            # a fault without a name goes by its patch's name
            names = [entry.get("name")]
            if isinstance(entry.get("patch"), str):
                names.append(Path(entry["patch"]).stem)
            for name in filter(None, names):
                faults.setdefault(str(name), path)
    return faults, problems


def signoff_names(configs):
    named, problems = [], []
    for path, config in configs:
        name = config.get("name", Path(path).stem)
        if isinstance(name, str):
            named.append((path, name, config))
        else:
            problems.append(f"{path}: 'name' is not a string")
    return named, problems


def gather(path, config, tables, problems, chain, seen):
    for key in ("spec", "bench", "cell"):
        tables[key] += [(entry, path) for entry in table_list(config, key, path, problems)]
    library = config.get("library", {})
    if isinstance(library, dict):
        tables["library"].append((library, path))
    else:
        problems.append(f"{path}: 'library' is not a table")

    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    if not isinstance(includes, list) or not all(isinstance(include, str) for include in includes):
        problems.append(f"{path}: 'include' is not a path or a list of paths")
        return
    for include in includes:
        target = Path(include).resolve()
        if target in chain:
            problems.append(f"{path}: the include {include} forms a cycle")
            continue
        if target in seen:
            continue
        seen.add(target)
        if not target.is_file():
            problems.append(f"{path}: the include {include} does not exist")
            continue
        included, problem = read_toml(include)
        if problem:
            problems.append(problem)
            continue
        gather(include, included, tables, problems, chain + [target], seen)


def resolved_tables(path, config):
    tables = {"spec": [], "bench": [], "cell": [], "library": []}
    problems = []
    root = Path(path).resolve()
    gather(path, config, tables, problems, [root], {root})
    return tables, problems


def cell_layout(tables, cell):
    # a [[cell]] table's own layout wins over the library's
    listed = False
    for entry, path in tables["cell"]:
        if entry.get("name") == cell:
            if "layout" in entry:
                return entry["layout"], path
            listed = True

    for library, path in tables["library"]:
        cells = library.get("cells", [])
        listed = listed or (isinstance(cells, list) and cell in cells)
    for library, path in tables["library"]:
        if listed and "layout" in library:
            layout = library["layout"]
            return (layout.replace("{cell}", cell) if isinstance(layout, str) else layout), path
    return "", None


def stretch_findings(where, row, named, resolve):
    parts = row.split(":")
    if len(parts) != 3:
        return [f"{where}: {row} names no row (stretch:NAME:ROW)"]
    name, wanted = parts[1:]
    matches = [(path, config) for path, config_name, config in named if fnmatchcase(config_name, name)]
    if not matches:
        return [f"{where}: {row}: no configuration named {name}"]

    specs, unread = [], False
    for path, config in matches:
        tables = resolve(path, config)
        if tables is None:
            unread = True
            continue
        specs += [(entry, spec_path, tables) for entry, spec_path in tables["spec"]
                  if isinstance(entry.get("name"), str) and fnmatchcase(entry["name"], wanted)]

    # an unread configuration is a finding of its own, and may hold the row
    if not specs:
        if unread:
            return []
        paths = ", ".join(path for path, config in matches)
        return [f"{where}: {row}: no [[spec]] named {wanted} is configured for {name} ({paths})"]

    stretch = [spec for spec in specs if spec[0].get("stretch") is True]
    if not stretch:
        return [f"{where}: {row} names the row {entry['name']} of {path}, which is not a stretch row"
                for entry, path, tables in specs]

    findings = []
    for entry, path, tables in stretch:
        figure = entry.get("figure")
        if not isinstance(figure, str):
            findings.append(f"{where}: {row} names the row {entry['name']} of {path}, which has no figure")
            continue
        first = figure.split(".")[0]
        benches = [bench_path for bench, bench_path in tables["bench"] if bench.get("name") == first]
        layout, layout_path = cell_layout(tables, first)
        if benches:
            findings.append(f"{where}: {row} names the row {entry['name']}, whose bench {first} is configured "
                            f"in {benches[0]}")
        elif isinstance(layout, str) and layout:
            findings.append(f"{where}: {row} names the row {entry['name']}, whose cell {first} has the layout "
                            f"{layout} set in {layout_path}")
    return findings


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
    configs, problems = read_configs(arguments.configs)
    findings += problems
    faults, problems = configured_faults(configs)
    findings += problems
    for where, row in pending:
        if row.split(":")[0] != "fault":
            continue
        wanted = row.split(":", 1)[1]
        for name, path in faults.items():
            if fnmatchcase(name, wanted):
                findings.append(f"{where}: {row} names the [[fault]] {name} of {path}")

    # stretch rows against the benches and layouts of their configuration
    stretch_rows = [(where, row) for where, row in pending if row.split(":")[0] == "stretch"]
    if stretch_rows:
        named, problems = signoff_names(configs)
        findings += problems
        resolved = {}

        # each configuration is resolved once, and its problems are reported once
        def resolve(path, config):
            if path not in resolved:
                tables, problems = resolved_tables(path, config)
                findings.extend(problems)
                resolved[path] = None if problems else tables
            return resolved[path]

        for where, row in stretch_rows:
            findings += stretch_findings(where, row, named, resolve)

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
