#!/usr/bin/env python3
"""Types out complete.rst, the complete review table case; the file is committed. The broken cases are
made from it by exact edits in tests/test_design_review.py."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
IDS = ([f"R{number}" for number in range(1, 16)]
       + ["S1", "S2", "P1", "P2", "P3", "P4", "P5", "Q1", "Q2", "Q3"]
       + [f"F{number}" for number in range(1, 7)]
       + [f"T{number}" for number in range(1, 6)])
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


if __name__ == "__main__":
    main()
