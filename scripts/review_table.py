#!/usr/bin/env python3
import io
import re
import sys
from pathlib import Path

from docutils import nodes
from docutils.core import publish_doctree

COLUMNS = ("id", "failing case", "severity", "fix or reason for none", "covered by", "state")
IDS = (tuple(f"R{number}" for number in range(1, 16))
       + ("S1", "S2", "P1", "P2", "P3", "P4", "P5", "Q1", "Q2", "Q3")
       + tuple(f"F{number}" for number in range(1, 7))
       + tuple(f"T{number}" for number in range(1, 6)))
SEVERITIES = ("high", "medium", "low")


def cell_text(entry):
    return " ".join(entry.astext().split())


def rows_of(table):
    header = [[cell_text(entry) for entry in row.findall(nodes.entry)] for row in table.findall(nodes.row)
              if isinstance(row.parent, nodes.thead)]
    body = [[cell_text(entry) for entry in row.findall(nodes.entry)] for row in table.findall(nodes.row)
            if isinstance(row.parent, nodes.tbody)]
    return (header[0] if header else []), body


# a message starts with "source:line: (LEVEL/n)" and may go on with the quoted source lines
MESSAGE_START = re.compile(r"^.*?:(\d+)?:? ?\((DEBUG|INFO|WARNING|ERROR|SEVERE)/\d\) ")


def docutils_messages(stream):
    found = []
    for line in stream.splitlines():
        if not line.strip():
            continue
        if MESSAGE_START.match(line) or not found:
            found.append(f"docutils: {line.strip()}")
        else:
            found[-1] += f" | {line.strip()}"
    return found


def problems(path):
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        return [f"{path}: no such file"]
    except UnicodeDecodeError as error:
        return [f"{path}: not UTF-8 text ({error.reason} at byte {error.start})"]
    if not text.strip():
        return [f"{path}: empty file"]

    # every docutils message of warning level or above is a problem
    messages = io.StringIO()
    settings = {"warning_stream": messages, "report_level": 2, "halt_level": 5,
                "file_insertion_enabled": False, "raw_enabled": False}
    doctree = publish_doctree(text, source_path=str(path), settings_overrides=settings)
    found = docutils_messages(messages.getvalue())

    tables = [rows_of(table) for table in doctree.findall(nodes.table)]
    tables = [(header, body) for header, body in tables if header and header[0].lower() == "id"]
    if len(tables) != 1:
        found.append(f"{path}: {len(tables)} tables with an id column, where one is expected")
        return found
    header, body = tables[0]

    names = [name.lower() for name in header]
    for column in COLUMNS:
        if column not in names:
            found.append(f"{path}: no column '{column}'")
    for name in names:
        if name not in COLUMNS:
            found.append(f"{path}: unknown column '{name}'")
    if any(column not in names for column in COLUMNS):
        return found

    seen = []
    for row in body:
        entry = dict(zip(names, row))
        ident = entry.get("id", "")
        if not re.fullmatch(r"[RSPQFT][0-9]+", ident):
            found.append(f"{path}: row id '{ident}' is not of the form R1, S1, P1, Q1, F1 or T1")
        if ident in seen:
            found.append(f"{path}: {ident} appears twice")
        seen.append(ident)
        for column in COLUMNS:
            if not entry.get(column):
                found.append(f"{path}: {ident} has no '{column}'")
        severity = entry.get("severity", "")
        if severity and severity.lower() not in SEVERITIES:
            found.append(f"{path}: {ident} has severity '{severity}', not high, medium or low")

    for ident in IDS:
        if ident not in seen:
            found.append(f"{path}: {ident} is missing")
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: review_table.py FILE.rst", file=sys.stderr)
        return 2
    found = problems(argv[1])
    for line in found:
        print(line)
    print(f"{argv[1]}: {len(found)} problems")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
