import pytest

from sg13analog.sizing import mirror_check


def test_extracted_mirror_agrees_with_the_model_in_1um_fingers(tmp_path):
    figures = mirror_check.run_op(mirror_check.extract(), runs=tmp_path)
    rows = mirror_check.compare(figures)
    assert mirror_check.failures(rows) == []
    fingers, reference = rows
    assert abs(fingers[3]) <= mirror_check.LIMIT
    # the 10 um finger misses the narrow-width rise of VTH
    assert reference[0] == mirror_check.REFERENCE
    assert abs(reference[1] / fingers[1] - 1) > 0.1
    assert any(line.startswith("reference fit") for line in mirror_check.report(figures, rows))


@pytest.mark.parametrize("difference, failing", [(0.029, 0), (-0.029, 0), (0.031, 1), (-0.031, 1)])
def test_limit_in_both_senses(difference, failing):
    rows = [("1 um fingers", 1.0, 1.0 + difference, difference),
            (mirror_check.REFERENCE, 1.5, 1.0 + difference, -0.3)]
    assert len(mirror_check.failures(rows)) == failing


def test_garbled_or_missing_figure_fails():
    with pytest.raises(mirror_check.CheckError, match="ngspice printed no i_out2"):
        mirror_check.parse("v_in = 4.2e-01\n", "run")
    with pytest.raises(mirror_check.CheckError, match="not a number"):
        mirror_check.parse("v_in = 4.2e-01\ni_out2 = 1.2e-5x\n", "run")


@pytest.mark.parametrize("current", [-8.5e-5, 0.0])
def test_reversed_or_missing_current_fails(current):
    with pytest.raises(mirror_check.CheckError, match="not a positive current"):
        mirror_check.compare({"v_in": 0.42, "i_out2": current})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(mirror_check.CheckError, match="no extracted netlist"):
        mirror_check.run_op(tmp_path / "mirror_nmos.spice", runs=tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "mirror_nmos.spice"
    netlist.write_text(".subckt mirror_nmos IN OUT1 OUT2 S B\n.ends\n")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(mirror_check.CheckError, match="ngspice is not on PATH"):
        mirror_check.run_op(netlist, runs=tmp_path / "run")


def test_missing_layout_or_signoff_fails(tmp_path, monkeypatch):
    with pytest.raises(mirror_check.CheckError, match="make gallery builds it"):
        mirror_check.extract(root=tmp_path)
    layout = tmp_path / mirror_check.LAYOUT
    layout.parent.mkdir(parents=True)
    layout.write_bytes(b"")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mirror_check.CheckError, match="signoff is not on PATH"):
        mirror_check.extract(root=tmp_path)
