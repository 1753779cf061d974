import pytest

from sg13analog.sizing import early_check, sweep

LONG = early_check.BIASES[1]

# the Early voltage is interpolated linearly in gds/I_D between the VGS sweeps at |VDS| = 0.3 and 0.6 V, which
# reads it low between them; these biases of a long load and of an input-pair device are listed misses
BETWEEN_SWEEPS = [
    early_check.Bias(sweep.Device("nmos", "tt", 3.0, 1.0), 0.5, 0.45),
    early_check.Bias(sweep.Device("pmos", "tt", 0.3, 2.0), 0.555, 0.45),
]


@pytest.mark.parametrize("bias", early_check.BIASES, ids=lambda bias: bias.name)
def test_sweeps_agree_with_a_fresh_run(tmp_path, bias):
    row = early_check.compare(bias, early_check.run_op(bias, runs=tmp_path))
    assert not early_check.fails(row), row


@pytest.mark.xfail(strict=True, reason="listed miss: gds/I_D interpolated linearly between |VDS| = 0.3 and 0.6 V "
                                       "reads the Early voltage 14% (nmos, L = 3 um) and 18% (pmos, L = 0.3 um) low")
@pytest.mark.parametrize("bias", BETWEEN_SWEEPS, ids=lambda bias: bias.name)
def test_sweeps_agree_with_a_fresh_run_between_two_drain_voltages(tmp_path, bias):
    row = early_check.compare(bias, early_check.run_op(bias, runs=tmp_path))
    assert not early_check.fails(row), row


@pytest.mark.parametrize("difference, failing", [(0.099, False), (-0.099, False), (0.101, True), (-0.101, True)])
def test_long_load_run_moved_just_past_the_limit_fails(tmp_path, difference, failing):
    figures = early_check.run_op(LONG, runs=tmp_path)
    _, _, table, _ = early_check.compare(LONG, figures)

    # the slope of the run is set so that the sweeps' figure stands 1 + difference times the run's
    slope = figures["id"] * (1 + difference) / table
    figures["id_high"] = figures["id_low"] + 2 * early_check.STEP * slope
    row = early_check.compare(LONG, figures)
    assert row[3] == pytest.approx(difference, abs=1e-9)
    assert early_check.fails(row) is failing


def test_deck_drives_a_pmos_below_its_source_and_steps_the_drain():
    text = early_check.deck(early_check.Bias(sweep.Device("pmos", "tt", 0.3, 2.0), 0.555, 0.45))
    assert "vg g 0 -0.555" in text and "vd d 0 -0.45" in text
    assert "alter vd dc=-0.44" in text and "alter vd dc=-0.46" in text
    assert "sg13_lv_pmos w=8u l=0.3u ng=4" in text and "set num_threads=1" in text


def test_garbled_or_missing_figure_fails():
    with pytest.raises(early_check.CheckError, match="ngspice printed no id_high, id_low"):
        early_check.parse("id = 1e-6\ngm = 1e-5\n", "run")
    with pytest.raises(early_check.CheckError, match="not a number"):
        early_check.parse("id = 1e-6\ngm = 1e-5x\nid_low = 1e-6\nid_high = 1.1e-6\n", "run")


@pytest.mark.parametrize("figures, message", [
    ({"id": -1e-6, "gm": 1e-5, "id_low": 0.9e-6, "id_high": 1.1e-6}, "must both be positive"),
    ({"id": 1e-6, "gm": 0.0, "id_low": 0.9e-6, "id_high": 1.1e-6}, "must both be positive"),
    ({"id": 1e-6, "gm": 1e-5, "id_low": 1.1e-6, "id_high": 0.9e-6}, "does not rise"),
])
def test_reversed_or_missing_current_fails(figures, message):
    with pytest.raises(early_check.CheckError, match=message):
        early_check.compare(LONG, figures)


def test_missing_kit_or_sweep_fails(tmp_path, monkeypatch):
    with pytest.raises(sweep.SweepError, match="the sweep file is missing"):
        early_check.compare(LONG, {"id": 1e-6, "gm": 8e-6, "id_low": 0.99e-6, "id_high": 1.01e-6}, folder=tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(early_check.CheckError, match="PDK_ROOT is not set"):
        early_check.run_op(LONG, runs=tmp_path)
