#!/usr/bin/env python3
"""Types out complete.rst, the complete review table case, and bad_underline.rst, the same table under a
title with a short underline. Run from this folder; the two files are committed."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
IDS = [f"R{number}" for number in range(1, 16)] + ["S1", "S2"]
SEVERITY = {"R3": "medium", "R10": "low"}


def table():
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - id", "     - failing case", "     - severity", "     - fix or reason for none",
             "     - covered by", "     - state"]
    for ident in IDS:
        lines += [f"   * - {ident}", f"     - case {ident}", f"     - {SEVERITY.get(ident, 'high')}",
                  f"     - fix {ident}", f"     - test {ident}", "     - not built"]
    return "\n".join(lines) + "\n"


def main():
    (HERE / "complete.rst").write_text(
        "Review table, complete case\n===========================\n\n"
        "A test input, typed out by make_complete.py: every id of the review with all six columns filled.\n\n"
        + table())
    (HERE / "bad_underline.rst").write_text(
        "Review table, warning case\n==========\n\n"
        "A test input, typed out by make_complete.py: the complete table under a title whose underline is shorter"
        " than the title, which docutils reports as a warning.\n\n" + table())


if __name__ == "__main__":
    main()
