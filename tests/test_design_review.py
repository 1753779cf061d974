import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "review"
SCRIPT = ROOT / "scripts" / "review_table.py"

sys.path.insert(0, str(ROOT / "scripts"))
from review_table import problems  # noqa: E402

COMPLETE = (CASES / "complete.rst").read_text()


def edited(old, new, count=1):
    # each broken case is the complete case with one exact edit, asserted to apply
    assert COMPLETE.count(old) == count, old
    return COMPLETE.replace(old, new)


def drop_column(name):
    # the table's rows are read back as lists of cells, the column is removed and the rows are typed out again
    head, table = COMPLETE.split("   * - id\n", 1)
    rows = [["id"] + [line[len("     - "):] for line in table.split("   * - ")[0].splitlines()]]
    for block in table.split("   * - ")[1:]:
        lines = block.splitlines()
        rows.append([lines[0]] + [line[len("     - "):] for line in lines[1:]])
    assert all(len(row) == 6 for row in rows)
    position = rows[0].index(name)
    out = []
    for row in rows:
        cells = row[:position] + row[position + 1:]
        out.append(f"   * - {cells[0]}\n" + "".join(f"     - {cell}\n" for cell in cells[1:]))
    return head + "".join(out)


def check(tmp_path, text, name="case.rst"):
    path = tmp_path / name
    path.write_text(text)
    return problems(path)


def test_the_review_table_has_no_problems():
    assert problems(ROOT / "doc" / "design_review.rst") == []


def test_complete_case_has_no_problems():
    assert problems(CASES / "complete.rst") == []


@pytest.mark.parametrize("column", ["id", "failing case", "severity", "fix or reason for none", "covered by",
                                    "state"])
def test_a_missing_column_fails(tmp_path, column):
    text = drop_column(column)
    # one line fewer per row, header included
    assert text.count("\n") == COMPLETE.count("\n") - COMPLETE.count("   * - ")
    found = check(tmp_path, text)
    if column == "id":
        # without its id column the table is no longer the review table
        assert found == [f"{tmp_path / 'case.rst'}: 0 tables with an id column, where one is expected"]
    else:
        assert found == [f"{tmp_path / 'case.rst'}: no column '{column}'"]


@pytest.mark.parametrize("ident", ["R1", "R7", "R15", "S1", "S2", "P1", "P3", "P4", "P5", "Q1", "Q3", "F1",
                                   "F6", "T1", "T3", "T5"])
def test_a_missing_id_fails(tmp_path, ident):
    block = (f"   * - {ident}\n     - case {ident}\n     - high\n     - fix {ident}\n"
             f"     - test {ident}\n     - not built\n")
    found = check(tmp_path, edited(block, ""))
    assert found == [f"{tmp_path / 'case.rst'}: {ident} is missing"]


@pytest.mark.parametrize("ident", ["P6", "Q4", "F7", "T6"])
def test_a_further_review_id_is_taken(tmp_path, ident):
    block = (f"   * - {ident}\n     - case {ident}\n     - high\n     - fix {ident}\n"
             f"     - test {ident}\n     - not built\n")
    assert check(tmp_path, COMPLETE + block) == []


@pytest.mark.parametrize("ident", ["U1", "P", "r1"])
def test_an_id_of_another_form_fails(tmp_path, ident):
    block = (f"   * - {ident}\n     - case\n     - high\n     - fix\n"
             f"     - test\n     - not built\n")
    assert check(tmp_path, COMPLETE + block) == [
        f"{tmp_path / 'case.rst'}: row id '{ident}' is not of the form R1, S1, P1, Q1, F1 or T1"]


def test_a_bad_severity_fails(tmp_path):
    found = check(tmp_path, edited("     - case R7\n     - high\n", "     - case R7\n     - severe\n"))
    assert found == [f"{tmp_path / 'case.rst'}: R7 has severity 'severe', not high, medium or low"]


def test_a_duplicate_id_fails(tmp_path):
    found = check(tmp_path, edited("   * - R8\n", "   * - R7\n"))
    assert found == [f"{tmp_path / 'case.rst'}: R7 appears twice", f"{tmp_path / 'case.rst'}: R8 is missing"]


def test_an_empty_cell_fails(tmp_path):
    found = check(tmp_path, edited("     - fix R4\n", "     -\n"))
    assert found == [f"{tmp_path / 'case.rst'}: R4 has no 'fix or reason for none'"]


def test_an_unknown_column_fails(tmp_path):
    found = check(tmp_path, edited("     - state\n", "     - status\n"))
    assert f"{tmp_path / 'case.rst'}: no column 'state'" in found
    assert f"{tmp_path / 'case.rst'}: unknown column 'status'" in found


# the complete case under a title whose underline is shorter than the title, which docutils warns of
SHORT_UNDERLINE = ("Review table, complete case\n===========================\n",
                   "Review table, complete case\n==========\n")


def test_a_docutils_warning_fails(tmp_path):
    found = check(tmp_path, edited(*SHORT_UNDERLINE))
    assert len(found) == 1
    assert "(WARNING/2) Title underline too short." in found[0]


def test_a_malformed_list_table_fails(tmp_path):
    # a row with five cells instead of six: docutils reports an error and drops the table
    found = check(tmp_path, edited("     - test R5\n", ""))
    assert any("(ERROR/3)" in line and "list-table" in line for line in found)
    assert found[-1] == f"{tmp_path / 'case.rst'}: 0 tables with an id column, where one is expected"


def test_a_missing_file_fails(tmp_path):
    assert problems(tmp_path / "absent.rst") == [f"{tmp_path / 'absent.rst'}: no such file"]


def test_a_garbled_file_fails():
    found = problems(CASES / "garbled.rst")
    assert len(found) == 1 and "not UTF-8" in found[0]


def test_an_empty_file_fails(tmp_path):
    assert check(tmp_path, "") == [f"{tmp_path / 'case.rst'}: empty file"]


@pytest.mark.parametrize("case, code", [("complete.rst", 0), ("short_underline", 1), ("garbled.rst", 1),
                                        ("absent.rst", 1)])
def test_command_line_exit_status(tmp_path, case, code):
    path = CASES / case
    if case == "short_underline":
        path = tmp_path / "case.rst"
        path.write_text(edited(*SHORT_UNDERLINE))
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    assert result.returncode == code
    assert result.stdout.splitlines()[-1].endswith(" problems")


def test_command_line_needs_one_file():
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True)
    assert result.returncode == 2
