import dataclasses
import math
import re
from pathlib import Path

import pytest

from sg13analog.sizing import ota

HEADROOM = "headroom of the pair and its tail"
TAIL = "tail VSD over its saturation voltage"
CMFB_TAIL = "CMFB tail VDS over its saturation voltage"
CASCODE = "bias cascode VDS over its saturation voltage"
FIRST_STAGE = "first-stage output over the load's saturation voltage"
GAIN = "DC gain, else low-voltage cascode loads"
P2 = "p2/fu"
CASES = Path(__file__).parent / "cases" / "ota"


@pytest.fixture(scope="module")
def design():
    return ota.from_toml(ota.DESIGN)


@pytest.fixture(scope="module")
def corners():
    return ota.limit_corners()


@pytest.fixture(scope="module")
def figures(design, corners):
    return [ota.evaluate(design, corner, with_noise=False) for corner in corners]


def by_name(corners, name):
    return next(corner for corner in corners if corner.name == name)


# the design file

def test_design_file_is_what_the_synthesis_writes():
    design, _ = ota.synthesize()
    text = ota.DESIGN.read_text()
    assert text == ota.to_toml(design)
    assert text.splitlines()[0] == "# written by python -m sg13analog.sizing.ota; do not edit"


def edited(tmp_path, old, new):
    text = ota.DESIGN.read_text()
    assert text.count(old) == 1
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new))
    return path


def test_copy_reads_back(tmp_path, design):
    path = tmp_path / "design.toml"
    path.write_text(ota.DESIGN.read_text())
    assert ota.from_toml(path) == design


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(ota.DesignError, match="the design point is missing"):
        ota.from_toml(tmp_path / "design.toml")


def test_garbled_design_file_fails():
    with pytest.raises(ota.DesignError, match="the design point cannot be read"):
        ota.from_toml(CASES / "garbled.toml")


@pytest.mark.parametrize("old, new, message", [
    (ota.FIRST_LINE, "# sized by hand", "does not start with the line that the synthesis writes"),
    ("[device.M9]\n", "[unused.M9]\n", "lacks or garbles 'M9'"),
    ('role = "tail"\ntype = "pmos"\nfinger_um = 4\nlength_um = 1\n', 'role = "tail"\ntype = "pmos"\nfinger_um = 4\n',
     "lacks or garbles 'length_um'"),
    ("fingers = 26\ncurrent_ua = 86.6667", "fingers = 26.5\ncurrent_ua = 86.6667",
     "M0: 26.5 is not a whole number of fingers"),
])
def test_broken_design_file_fails(tmp_path, old, new, message):
    with pytest.raises(ota.DesignError, match=re.escape(message)):
        ota.from_toml(edited(tmp_path, old, new))


# budgets at their limits

def vicm_raised(step):
    return lambda design: dataclasses.replace(design, vicm=design.vicm + step)


def fingers(design, **counts):
    return design.replaced(**{name: dataclasses.replace(design[name], fingers=count) for name, count in counts.items()})


def dense_pmos_bias(vicm):
    # MB3 in two fingers triples the density of every PMOS mirror, and the mirrors are cut to keep their
    # currents. M0's saturation voltage then lies above the 0.2 V floor of the VDS window, below which
    # the operating point refuses M0 before the budget is reached.
    def change(design):
        dense = fingers(design, MB3=2, M0=8, M7=32, M8=32, M16=4)
        return dataclasses.replace(dense, vicm=vicm)
    return change


def vcm_at(vcm_of_vdd):
    # the error amplifier's tail is followed below the VDS window, so VCM alone moves it across its budget
    return lambda design: dataclasses.replace(design, vcm_of_vdd=vcm_of_vdd)


def dense_loads(driver_fingers):
    # the first-stage output cannot fall below the window's 0.2 V, so the loads are made dense enough
    # for their saturation voltage to reach it
    return lambda design: fingers(design, M3=2, M4=2, M15=2, M5=driver_fingers, M6=driver_fingers)


def load_length(length_um):
    # the loads and M15, which mirrors them, at another length
    return lambda design: design.replaced(**{name: dataclasses.replace(design[name], length_um=length_um)
                                             for name in ("M3", "M4", "M15")})


def budget(design, corners, name, corner):
    evaluated = [ota.evaluate(design, limit, with_noise=False) for limit in corners if limit.name == corner]
    result = ota.budgets(design, corners, evaluated)
    return result, next(record for record in result if (record.name, record.corner) == (name, corner))


@pytest.mark.parametrize("name, corner, change, met", [
    pytest.param(HEADROOM, "ss_cold", vicm_raised(0.0), True, id="headroom-committed"),
    pytest.param(HEADROOM, "ss_cold", vicm_raised(0.001), True, id="headroom-vicm+1mV"),
    pytest.param(HEADROOM, "ss_cold", vicm_raised(0.0015), True, id="headroom-vicm+1.5mV"),
    pytest.param(HEADROOM, "ss_cold", vicm_raised(0.002), False, id="headroom-vicm+2mV"),
    pytest.param(TAIL, "ss_cold", dense_pmos_bias(0.397), True, id="tail-vicm0.397"),
    pytest.param(TAIL, "ss_cold", dense_pmos_bias(0.398), False, id="tail-vicm0.398"),
    pytest.param(CMFB_TAIL, "ss_cold", vcm_at(0.522), True, id="cmfb-tail-vcm0.522"),
    pytest.param(CMFB_TAIL, "ss_cold", vcm_at(0.521), False, id="cmfb-tail-vcm0.521"),
    pytest.param(CASCODE, "ss_cold", lambda design: fingers(design, MB5=4), True, id="cascode-MB5x4"),
    pytest.param(CASCODE, "ss_cold", lambda design: fingers(design, MB5=3), False, id="cascode-MB5x3"),
    pytest.param(FIRST_STAGE, "ff_cold", dense_loads(280), True, id="first-stage-M5x280"),
    pytest.param(FIRST_STAGE, "ff_cold", dense_loads(282), False, id="first-stage-M5x282"),
    pytest.param(GAIN, "ss_hot", load_length(1.0), True, id="gain-loads-L1"),
    pytest.param(GAIN, "ss_hot", load_length(0.5), False, id="gain-loads-L0.5"),
])
def test_budget_at_its_limit(design, corners, name, corner, change, met):
    changed = change(design)
    ota.check_design(changed)
    result, record = budget(changed, corners, name, corner)
    assert record.met == met
    if met:
        ota.refuse_broken([record])
    else:
        with pytest.raises(ota.DesignError, match=re.escape(record.line())):
            ota.refuse_broken(result, changed.misses)


@pytest.mark.parametrize("step, met", [(0.047, True), (0.048, False)])
def test_headroom_at_ss_hot(design, corners, step, met):
    # ss_cold is past the VDS window at these VICMs, and the budget is taken at ss_hot alone
    hot = by_name(corners, "ss_hot")
    value, _ = ota.headroom(vicm_raised(step)(design), hot)
    record = ota.Budget(HEADROOM, hot.name, value, 0.0, "V", "min")
    assert record.met == met
    if met:
        ota.refuse_broken([record])
    else:
        with pytest.raises(ota.DesignError, match=re.escape(f"{HEADROOM} at ss_hot: {value:.3f} V")):
            ota.refuse_broken([record])


# p2/fu, the recorded misses

def p2_record(design, corners, figures, corner="tt"):
    result = ota.budgets(design, corners, figures)
    return result, next(record for record in result if (record.name, record.corner) == (P2, corner))


def recorded_as(design, corner, value):
    return tuple((name, where, value if where == corner else number) for name, where, number in design.misses)


def test_committed_misses_are_accepted(design, corners, figures):
    result, _ = p2_record(design, corners, figures)
    assert not all(record.met for record in result)
    ota.refuse_broken(result, design.misses)


@pytest.mark.parametrize("scale", [1 / 1.019, 1 / 0.981])
def test_miss_within_tolerance_is_accepted(design, corners, figures, scale):
    result, record = p2_record(design, corners, figures)
    ota.refuse_broken(result, recorded_as(design, "tt", record.value * scale))


@pytest.mark.parametrize("scale", [1 / 1.021, 1 / 0.979])
def test_miss_past_tolerance_is_refused(design, corners, figures, scale):
    result, record = p2_record(design, corners, figures)
    recorded = record.value * scale
    with pytest.raises(ota.DesignError) as error:
        ota.refuse_broken(result, recorded_as(design, "tt", recorded))
    assert str(error.value) == f"{record.line()}, recorded as {recorded:.3f}"


def test_unrecorded_p2_miss_is_refused(design, corners, figures):
    result, record = p2_record(design, corners, figures, "ff_cold")
    misses = tuple(miss for miss in design.misses if miss[1] != "ff_cold")
    with pytest.raises(ota.DesignError) as error:
        ota.refuse_broken(result, misses)
    assert str(error.value) == record.line()
    recorded = next(value for name, corner, value in design.misses if corner == "ff_cold")
    assert record.value == pytest.approx(recorded, rel=ota.MISS_TOLERANCE)


@pytest.mark.parametrize("ratio, met", [(2.2, True), (2.199, False)])
def test_p2_ratio_limit(ratio, met):
    record = ota.Budget(P2, "tt", ratio, ota.P2_RATIO, "", "min")
    assert record.met == met


# the model's coverage

def test_pair_in_1um_fingers_is_refused(design):
    narrow = {name: dataclasses.replace(design[name], finger_um=1.0, fingers=48) for name in ("M1", "M2")}
    with pytest.raises(ota.DesignError, match=re.escape("M1: the input pair's half finger width 0.5 um")):
        ota.check_pair(narrow["M1"])
    with pytest.raises(ota.DesignError, match=re.escape("half finger width 0.5 um is not covered")):
        ota.check_design(design.replaced(**narrow))


def test_length_that_is_not_swept_is_refused(design):
    long = {name: dataclasses.replace(design[name], length_um=0.7) for name in ("M7", "M8")}
    with pytest.raises(ota.DesignError, match=re.escape("M7: pmos of L = 0.7 um in 4 um fingers is not covered")):
        ota.check_device(long["M7"])
    with pytest.raises(ota.DesignError, match="is not covered by the device model"):
        ota.check_design(design.replaced(**long))


def test_committed_pair_and_its_half_are_covered(design):
    pair = design["M1"]
    assert pair.finger_um == 2.0
    ota.check_pair(pair)
    ota.check_device(dataclasses.replace(pair, finger_um=pair.finger_um / 2))
    ota.check_design(design)


# hand checks

def test_mirror_error_against_the_gallery(corners):
    # extracted mirror_nmos OUT2 at tt, output at 0.6 V and input at 0.424 V: +6.08 %
    tt = by_name(corners, "tt")
    device = ota.Device("mirror", "load", "nmos", 1.0, 1.0, 4, 20e-6)
    gm_id = ota.bias(device, tt).gm_id
    assert ota.mirror_error(device, tt, gm_id, 0.6, 0.424) == pytest.approx(0.0608, rel=0.15)


def test_gallery_pair_offset_by_hand():
    # 2.2 mV um over the 8 x 2.5 um x 0.5 um of one half
    hand = math.sqrt(2) * 2.2e-3 / math.sqrt(8 * 2.5 * 0.5)
    assert ota.gallery_pair_offset() == pytest.approx(hand, rel=1e-12)
    assert round(hand * 1e3, 4) == 0.9839


@pytest.mark.parametrize("per_finger", [False, True])
def test_offset_of_the_design_point(design, corners, per_finger):
    op = ota.operating_point(design, by_name(corners, "tt"))
    assert 0 < ota.offset_sigma(design, op, per_finger) <= 2e-3


def test_supply_current_is_the_sum_of_the_drawn_branches(design, corners):
    op = ota.operating_point(design, by_name(corners, "tt"))
    drawn = design.ibias + sum(design[name].current for name in ("MB2", "M0", "M7", "M8", "M16", "M14", "M11"))
    assert op.supply == pytest.approx(drawn, rel=0.05)


# the pair's width for the gain, and M15 for the common mode

def test_the_pair_is_widened_until_the_gain_target(design, corners):
    narrow = fingers(design, M1=design["M1"].fingers - 2 * ota.PAIR_GROUP, M2=design["M2"].fingers - 2 * ota.PAIR_GROUP)
    narrow = dataclasses.replace(narrow, vicm=0.25)
    widened = ota.widen_pair(narrow, corners)
    hot = by_name(corners, ota.GAIN_CORNER)
    assert ota.evaluate(widened, hot, with_noise=False).dc_gain_db >= ota.GAIN_TARGET_DB
    less = fingers(widened, M1=widened["M1"].fingers - ota.PAIR_GROUP, M2=widened["M2"].fingers - ota.PAIR_GROUP)
    less = dataclasses.replace(less, vicm=0.25)
    less = dataclasses.replace(less, vicm=ota.set_vicm(less, corners))
    assert ota.evaluate(less, hot, with_noise=False).dc_gain_db < ota.GAIN_TARGET_DB


def test_a_pair_that_cannot_reach_the_gain_is_refused(design, corners, monkeypatch):
    monkeypatch.setattr(ota, "GAIN_TARGET_DB", 70.0)
    with pytest.raises(ota.DesignError, match="below the 70 dB that sizing asks"):
        ota.widen_pair(design, corners)


@pytest.mark.parametrize("errors, chosen", [
    ({30: 0.020, 31: 0.004, 32: 0.012}, 31),
    ({30: 0.004, 31: 0.020, 32: 0.012}, 30),
    ({30: 0.012, 31: 0.020, 32: 0.004}, 32),
])
def test_m15_is_chosen_for_the_least_worst_common_mode_error(design, corners, monkeypatch, errors, chosen):
    # stand-in operating points: the output common mode sits the given error above VCM at tt and below it
    # by half as much at the other corners, for M15 of 30 to 32 fingers, and cannot balance otherwise
    real = {corner.name: ota.operating_point(design, corner) for corner in corners[:2]}

    def operating_point(trial, corner):
        count = trial["M15"].fingers
        if count not in errors:
            raise ota.DesignError("no balance")
        shift = errors[count] if corner.name == "tt" else -errors[count] / 2
        return dataclasses.replace(real[corner.name], vs=design.vcm_of_vdd * corner.vdd + shift)

    monkeypatch.setattr(ota, "operating_point", operating_point)
    start = design.replaced(M15=dataclasses.replace(design["M15"], fingers=31))
    assert ota.center_common_mode(start, corners[:2])["M15"].fingers == chosen


def test_no_balance_within_reach_is_refused(design, corners, monkeypatch):
    def operating_point(trial, corner):
        raise ota.DesignError("no balance")

    monkeypatch.setattr(ota, "operating_point", operating_point)
    with pytest.raises(ota.DesignError, match="balances the common-mode loop"):
        ota.center_common_mode(design, corners)


# the error amplifier's tail below its saturation voltage

def test_channel_fraction_of_the_error_tail(design, corners):
    tt = by_name(corners, "tt")
    tail, vgs = design["M11"], ota.bias(design["MB1"], tt).vgs
    assert ota.channel_fraction(tail, tt, vgs, 0.0) == pytest.approx(0.0, abs=1e-12)
    assert ota.channel_fraction(tail, tt, vgs, 0.3) > 0.999
    low, high = (ota.channel_fraction(tail, tt, vgs, vds) for vds in (0.02, 0.06))
    assert 0 < low < high < 1


def test_an_error_tail_without_drain_voltage_fails(design, corners):
    cold = ota.budget_corners(corners)[1]
    with pytest.raises(ota.DesignError, match="the error amplifier's tail has no drain voltage"):
        ota.operating_point(dataclasses.replace(design, vcm_of_vdd=0.3), cold)
