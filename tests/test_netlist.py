import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sg13analog import netlist
from sg13analog.sizing import xschem_sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
DESIGN = ROOT / "blocks" / "ota" / "design.toml"


def sizes(tmp_path, design_text, name="design.toml"):
    design = tmp_path / name
    design.write_text(design_text)
    tcl, params = tmp_path / "sizes.tcl", tmp_path / "design.spice"
    status = xschem_sizes.main(["--design", str(design), "--tcl", str(tcl), "--params", str(params)])
    return status, tcl, params


def block_netlist(tmp_path, tcl, name="ota.spice"):
    out = tmp_path / name
    status = netlist.main([str(ROOT / "blocks" / "ota" / "ota.sch"), "--sizes", str(tcl), "--out", str(out)])
    return status, out


def half_width(text):
    """The design point with the pair's finger width halved, finger count unchanged."""
    for name in ("M1", "M2"):
        text, count = re.subn(rf"(\[device\.{name}\]\n(?:[^\[].*\n)*?finger_um = )(\S+)",
                              lambda match: f"{match[1]}{float(match[2]) / 2:g}", text)
        assert count == 1
    return text


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# the sizes from the design point

def test_sizes_of_the_design_point():
    values = xschem_sizes.read(DESIGN)
    assert values["M1_w"] == pytest.approx(values["M1_ng"] * 2.0)
    assert values["cc_units"] == 2 and values["sense_bends"] == 3
    text = xschem_sizes.tcl_text(values, "design.toml")
    assert "set ::ota(M1_l) 0.3u" in text
    assert "vicm" not in text


@pytest.mark.parametrize("edit, named", [
    (lambda text: re.sub(r"(\[device\.M7\]\n(?:[^\[].*\n)*?)length_um = \S+\n", r"\1", text), "device.M7.length_um"),
    (lambda text: re.sub(r"(\[device\.M1\]\n(?:[^\[].*\n)*?fingers = )\d+", r'\1"many"', text), "device.M1.fingers"),
    (lambda text: re.sub(r"(\[device\.M1\]\n(?:[^\[].*\n)*?fingers = )\d+", r"\g<1>0", text), "device.M1.fingers"),
    (lambda text: text.replace("[rz]", "[resistor]"), "[rz]"),
    (lambda text: re.sub(r"(\[cc\]\n(?:[^\[].*\n)*?width_um = )\S+", r"\g<1>-8.9", text), "cc.width_um"),
    (lambda text: re.sub(r"vicm = \S+", "vicm = nan", text), "common_mode.vicm"),
])
def test_a_missing_or_garbled_value_is_named(tmp_path, capsys, edit, named):
    text = DESIGN.read_text()
    changed = edit(text)
    assert changed != text
    status, tcl, params = sizes(tmp_path, changed)
    assert status == 1
    assert named in capsys.readouterr().err
    assert not tcl.exists() and not params.exists()


def test_a_stale_sizes_file_is_removed(tmp_path):
    (tmp_path / "sizes.tcl").write_text("set ::ota(M1_l) 0.5u\n")
    status, tcl, _ = sizes(tmp_path, "garbled = [")
    assert status == 1 and not tcl.exists()


def test_a_design_point_without_the_first_line_is_refused(tmp_path, capsys):
    status, _, _ = sizes(tmp_path, DESIGN.read_text().split("\n", 1)[1])
    assert status == 1
    assert "does not start with the line" in capsys.readouterr().err


# netlists from the schematic

def test_the_netlist_carries_numbers(tmp_path, at_root):
    status, tcl, _ = sizes(tmp_path, DESIGN.read_text())
    assert status == 0
    status, out = block_netlist(tmp_path, tcl)
    assert status == 0
    text = out.read_text()
    for mark in ("tcleval", "$::", "=?"):
        assert mark not in text
    assert re.search(r"(?m)^XM1 first_p INP tail tail sg13_lv_pmos w=\S+u l=0\.3u ng=\d+ m=1$", text)
    assert len(re.findall(r"(?m)^X", text)) == 25 + 8


def test_a_half_width_pair_changes_the_pair_lines_alone(tmp_path, at_root):
    whole, half = tmp_path / "whole", tmp_path / "half"
    whole.mkdir()
    half.mkdir()
    _, tcl, _ = sizes(whole, DESIGN.read_text())
    assert block_netlist(whole, tcl)[0] == 0
    _, tcl, _ = sizes(half, half_width(DESIGN.read_text()))
    assert block_netlist(half, tcl)[0] == 0
    before = (whole / "ota.spice").read_text().splitlines()
    after = (half / "ota.spice").read_text().splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert [old.split()[0] for old, _ in changed] == ["XM1", "XM2"]
    for old, new in changed:
        width = float(re.search(r" w=(\S+)u ", old)[1])
        assert new == old.replace(f" w={width:g}u ", f" w={width / 2:g}u ")


def test_a_size_missing_from_the_array_stops_the_netlist(tmp_path, at_root, capsys):
    _, tcl, _ = sizes(tmp_path, DESIGN.read_text())
    tcl.write_text("".join(line for line in tcl.read_text().splitlines(keepends=True)
                           if not line.startswith("set ::ota(M5_l) ")))
    status, out = block_netlist(tmp_path, tcl)
    assert status == 1
    assert "=?" in capsys.readouterr().err
    assert not out.exists()


def test_a_bench_wrapped_in_a_subcircuit_is_refused(tmp_path, at_root):
    _, tcl, _ = sizes(tmp_path, DESIGN.read_text())
    text = netlist.run_xschem(ROOT / "benches" / "ota_ac.sch", tcl, tmp_path, subckt=True)
    assert re.search(r"(?m)^\.subckt ota_ac\b", text)
    with pytest.raises(netlist.NetlistError, match="inside a .subckt|no top-level instance"):
        netlist.check_bench(text, "ota")


def test_the_benches_netlist_with_the_cell_at_their_top(tmp_path, at_root):
    _, tcl, _ = sizes(tmp_path, DESIGN.read_text())
    for bench in ("op", "ac", "noise"):
        out = tmp_path / f"{bench}.spice"
        assert netlist.main([f"benches/ota_{bench}.sch", "--sizes", str(tcl), "--bench", "ota",
                             "--out", str(out)]) == 0
        assert ".include benches/ota_" + bench + ".control" in out.read_text()


# the rules on decks

def test_a_whole_bench_passes():
    netlist.check_bench((CASES / "bench_ok.spice").read_text(), "ota")
    netlist.check_bench((CASES / "bench_continued.spice").read_text(), "ota")


@pytest.mark.parametrize("case, message", [
    ("bench_no_instance", "no top-level instance of ota"),
    ("bench_wrapped", "inside a .subckt"),
    ("bench_unresolved", "holds '=\\?'"),
])
def test_a_broken_bench_is_refused(case, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.check_bench((CASES / f"{case}.spice").read_text(), "ota")


def test_a_block_netlist_must_define_its_cell():
    with pytest.raises(netlist.NetlistError, match="no subcircuit ota"):
        netlist.check_block((CASES / "block_other.spice").read_text(), "ota")
    netlist.check_block((CASES / "block_other.spice").read_text(), "ota_core")


def test_an_unclosed_subcircuit_is_refused():
    with pytest.raises(netlist.NetlistError, match="not closed"):
        netlist.check_bench("* deck\nxdut a b ota\n.subckt x a\nr1 a 0 1k\n", "ota")


# make and CI without the tools

def tree(tmp_path, design_text):
    """A copy of the files that the OTA's netlist rules read, with the library itself linked."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "blocks" / "ota").mkdir(parents=True)
    for name in ("ota.sch", "ota.sym"):
        shutil.copy(ROOT / "blocks" / "ota" / name, tmp_path / "blocks" / "ota" / name)
    (tmp_path / "blocks" / "ota" / "design.toml").write_text(design_text)
    os.symlink(ROOT / "sg13analog", tmp_path / "sg13analog")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in ("make", "sh", "rm", "mkdir"):
        os.symlink(shutil.which(tool), bin_dir / tool)
    return bin_dir


def make(tmp_path, bin_dir, target, path=None):
    python = ROOT / "build" / "venv" / "bin" / "python"
    assert python.exists(), "the project's virtual environment is missing; make venv creates it"
    environment = dict(os.environ, PATH=path or str(bin_dir), HOME=str(tmp_path))
    return subprocess.run([str(bin_dir / "make"), f"PYTHON={python}", target], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)


def test_make_stops_on_a_garbled_design_point(tmp_path):
    text = re.sub(r"(\[device\.M1\]\n(?:[^\[].*\n)*?fingers = )\d+", r'\1"many"', DESIGN.read_text())
    bin_dir = tree(tmp_path, text)
    done = make(tmp_path, bin_dir, "build/ota/ota.spice", path=f"{bin_dir}:{os.path.dirname(shutil.which('xschem'))}")
    assert done.returncode != 0
    assert "device.M1.fingers" in done.stderr
    assert not (tmp_path / "build" / "ota" / "ota.spice").exists()


def test_make_without_xschem_says_so(tmp_path):
    bin_dir = tree(tmp_path, DESIGN.read_text())
    done = make(tmp_path, bin_dir, "build/ota/ota.spice")
    assert done.returncode != 0
    assert "xschem is not on PATH" in done.stderr
    assert not (tmp_path / "build" / "ota" / "ota.spice").exists()


def test_ci_without_xschem_says_so(tmp_path):
    (tmp_path / ".ci").mkdir()
    shutil.copy(ROOT / ".ci" / "run", tmp_path / ".ci" / "run")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in ("bash", "dirname", "signoff"):
        found = shutil.which(tool)
        assert found, f"{tool} is not on PATH"
        os.symlink(found, bin_dir / tool)
    environment = dict(os.environ, PATH=str(bin_dir), HOME=str(tmp_path))
    done = subprocess.run([str(bin_dir / "bash"), str(tmp_path / ".ci" / "run")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "xschem is not on PATH" in done.stderr
    assert not (tmp_path / "build").exists()


def test_an_end_without_a_subcircuit_is_refused():
    with pytest.raises(netlist.NetlistError, match=".ends without .subckt"):
        netlist.check_bench("* deck\nxdut a b ota\n.ends\n", "ota")
