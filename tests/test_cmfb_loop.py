import re
from pathlib import Path

import pytest

from sg13analog import cmfb_loop
from sg13analog.cmfb_loop import Pair, StudyError

CASES = Path(__file__).parent / "cases" / "cmfb_loop"
LIMITS = CASES / "limits.toml"
CORNERS = ["tt", "ss_hot", "ff_cold"]


def read(name):
    return (CASES / name).read_text()


def margins(name):
    return cmfb_loop.read_margins(read(name), name)


def study(derived, broken, limits=LIMITS):
    return cmfb_loop.main(["--logs", str(CASES / derived), str(CASES / broken), "--limits", str(limits)])


# the broken copy of the netlist

def test_break_loop_cuts_the_gates_on_sense():
    broken = cmfb_loop.break_loop(read("amp.spice"))
    # notes written by break_loop start with "* ", the netlist's own comments with "**" or "*."
    kept = [line for line in broken.splitlines() if not line.startswith("* ")]
    assert kept == read("amp_broken.spice").splitlines()


@pytest.mark.parametrize("case, message", [
    ("no_sense.spice", "no transistor of ota has its gate on sense"),
    ("no_cell.spice", "the netlist defines no subcircuit ota"),
    ("unclosed.spice", "the subcircuit ota is not closed by .ends"),
    ("unclosed_before_other.spice", "the subcircuit ota is not closed by .ends before the next .subckt"),
    ("cut_used.spice", "the subcircuit ota uses the node sense_cut already"),
    ("three_nodes.spice", "transistor XM9 has 3 nodes"),
    ("name_used.spice", "the subcircuit ota uses cmfb_inject already, which the broken loop adds"),
])
def test_break_loop_refusals(case, message):
    with pytest.raises(StudyError, match=re.escape(message)):
        cmfb_loop.break_loop(read(case))


def test_break_loop_cuts_a_high_voltage_gate():
    broken = cmfb_loop.break_loop(read("high_voltage.spice")).splitlines()
    assert "XM21 guard sense_cut VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1" in broken


# the study deck

def test_study_deck_holds_vcm_and_swaps_the_control():
    deck = read("deck.spice").splitlines()
    changed = cmfb_loop.study_deck(read("deck.spice")).splitlines()
    expected = [line.replace(" ac 1", "").replace("ota_cmfb.control", "ota_cmfb_broken.control") for line in deck]
    assert "VREF VCM GND dc {vcm_of_vdd*vdd}" in changed
    assert ".include benches/ota_cmfb_broken.control" in changed
    assert changed[0].startswith(deck[0] + " (broken CMFB loop")
    assert changed[1:] == expected[1:]


@pytest.mark.parametrize("case, message", [
    ("deck_no_ac.spice", "no single VREF line with an AC value"),
    ("deck_no_include.spice", "does not include benches/ota_cmfb.control once"),
    ("deck_two_includes.spice", "does not include benches/ota_cmfb.control once"),
])
def test_study_deck_refusals(case, message):
    with pytest.raises(StudyError, match=re.escape(message)):
        cmfb_loop.study_deck(read(case))


# margins and the bound

def test_read_margins_skips_other_lines():
    assert margins("derived.txt") == {"tt": 68.06, "ss_hot": 70.609, "ff_cold": 63.847}


def test_limit_corners_keep_their_order():
    assert cmfb_loop.limit_corners(LIMITS) == CORNERS


# swapping the logs flips the sign of every difference
@pytest.mark.parametrize("swapped", [False, True])
@pytest.mark.parametrize("broken, largest, held", [
    ("inside.txt", 2.99, True),
    ("past.txt", 3.01, False),
])
def test_bound_of_three_degrees(broken, largest, held, swapped, capsys):
    logs = [broken, "derived.txt"] if swapped else ["derived.txt", broken]
    pairs = cmfb_loop.compare(margins(logs[0]), margins(logs[1]), CORNERS)
    assert [pair.corner for pair in pairs] == CORNERS
    assert [pair.held for pair in pairs] == [True, held, True]
    assert cmfb_loop.worst(pairs).difference == pytest.approx(-largest if swapped else largest)

    assert study(*logs) == (0 if held else 1)
    printed = capsys.readouterr().out
    assert f"largest difference: {'-' if swapped else '+'}{largest:.2f} degrees at ss_hot" in printed
    assert f"{0 if held else 1} of 3 corners differ by more than 3 degrees" in printed
    assert ("PAST 3 degrees" in printed) != held


@pytest.mark.parametrize("order", [1, -1])
def test_worst_names_the_same_corner_in_either_order(order):
    pairs = [Pair("ss_hot", 70.609, 68.5), Pair("ff_cold", 62.0, 64.25)][::order]
    assert cmfb_loop.worst(pairs).corner == "ff_cold"


def test_worst_of_equal_differences_is_the_first():
    pairs = [Pair("tt", 66.5, 65.0), Pair("sf", 66.0, 67.5)]
    assert cmfb_loop.worst(pairs).corner == "tt"
    assert cmfb_loop.worst(pairs[::-1]).corner == "sf"
    with pytest.raises(StudyError, match="no corners to compare"):
        cmfb_loop.worst([])


# failing inputs

def test_missing_log_fails(tmp_path, capsys):
    assert study("derived.txt", tmp_path / "broken.txt") == 1
    assert "broken.txt is missing" in capsys.readouterr().err


@pytest.mark.parametrize("log, message", [
    ("empty.txt", "no cmfb figures were printed"),
    ("garbled.txt", "cmfb at ss_hot printed no figures: ngspice: Error: no such vector loop_db"),
    ("twice.txt", "cmfb at tt is printed twice"),
    ("no_margin.txt", "cmfb at ss_hot printed no phase_margin_deg (loop_crossings=2, loop_low=94.6)"),
])
def test_unreadable_margins_fail(log, message, capsys):
    with pytest.raises(StudyError, match=re.escape(f"{log}: {message}")):
        margins(log)
    assert study("derived.txt", log) == 1
    assert study(log, "inside.txt") == 1
    assert capsys.readouterr().err.count(message) == 2


@pytest.mark.parametrize("label", ["derived", "broken"])
@pytest.mark.parametrize("log, message", [
    ("short.txt", "loop has no margin at ss_hot"),
    ("extra.txt", "loop has margins at corners outside the limits: sf"),
])
def test_corners_other_than_the_limits_fail(log, message, label, capsys):
    logs = [log, "inside.txt"] if label == "derived" else ["derived.txt", log]
    with pytest.raises(StudyError, match=f"the {label} {message}"):
        cmfb_loop.compare(margins(logs[0]), margins(logs[1]), CORNERS)
    assert study(*logs) == 1
    assert f"the {label} {message}" in capsys.readouterr().err


def test_limits_without_corners_fail(tmp_path, capsys):
    with pytest.raises(StudyError, match="name no corners"):
        cmfb_loop.limit_corners(CASES / "limits_no_corners.toml")
    with pytest.raises(StudyError, match="cannot be read"):
        cmfb_loop.limit_corners(tmp_path / "limits.toml")
    assert study("derived.txt", "inside.txt", limits=CASES / "limits_no_corners.toml") == 1
    assert "name no corners" in capsys.readouterr().err


def test_limits_with_bare_corner_names_fail():
    assert study("derived.txt", "inside.txt", limits=CASES / "limits_corner_names.toml") == 1


def test_limits_with_a_corner_twice_fail():
    with pytest.raises(StudyError, match="name a corner twice"):
        cmfb_loop.limit_corners(CASES / "limits_twice.toml")
