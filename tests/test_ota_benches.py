import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sg13analog import cmfb_loop
from sg13analog.sizing import closedloop, ota

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ota.toml"
CM_WINDOW_V = 0.030
DIFFERENTIAL_WINDOW_V = 0.005
LINE = re.compile(r"^(\w+) (\w+): (.*)$")
MARGIN_LINE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def printed(text, bench):
    """The figures that signoff sim prints for each corner of a bench, as {corner: {name: value}}."""
    result = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] != bench:
            continue
        figures = {}
        for item in match[3].split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                raise BenchError(f"{bench} {match[2]}: {item!r} is not a figure") from None
        result[match[2]] = figures
    return result


def off_balance(corner_figures, vdd, vcm_of_vdd):
    """(output, distance) of the outputs' worst distance from VCM and of their difference from zero, in V."""
    vcm = vcm_of_vdd * vdd
    try:
        p, n = corner_figures["vout_p_v"], corner_figures["vout_n_v"]
    except KeyError as missing:
        raise BenchError(f"no figure {missing}") from None
    common = max((abs(p - vcm), "OUTP"), (abs(n - vcm), "OUTN"))
    return common, abs(p - n)


def test_the_parser_reads_each_corner():
    text = "ac tt: vout_p_v=0.59, vout_n_v=0.59, dc_gain_db=54.8\nrow dc_gain, met\nac ss_hot: vout_p_v=0.52, vout_n_v=0.53\n"
    figures = printed(text, "ac")
    assert figures == {"tt": {"vout_p_v": 0.59, "vout_n_v": 0.59, "dc_gain_db": 54.8},
                       "ss_hot": {"vout_p_v": 0.52, "vout_n_v": 0.53}}
    with pytest.raises(BenchError, match="not a figure"):
        printed("ac tt: vout_p_v=0.59, vout_n_v=ngspice error", "ac")


@pytest.mark.parametrize("p, n, worst", [(0.62, 0.60, "OUTP"), (0.60, 0.62, "OUTN")])
def test_the_worst_output_is_named_in_both_orders(p, n, worst):
    (distance, output), difference = off_balance({"vout_p_v": p, "vout_n_v": n}, 1.2, 0.5)
    assert output == worst
    assert distance == pytest.approx(0.02) and difference == pytest.approx(0.02)


def test_a_missing_output_fails():
    with pytest.raises(BenchError, match="vout_n_v"):
        off_balance({"vout_p_v": 0.6}, 1.2, 0.5)


def test_the_ac_bench_holds_both_outputs_at_vcm():
    """The differential DC loop must hold the outputs at VCM at every corner. A loop that also fed the common
    mode back latched both outputs at VDD in a probe."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    assert (ROOT / "build" / "ota" / "benches" / "ac.spice").is_file(), "make ota-netlists writes the bench"
    done = subprocess.run(["signoff", "sim", CONFIG, "ac"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = printed(done.stdout, "ac")
    design = ota.from_toml()
    corners = ota.limit_corners()
    assert sorted(figures) == sorted(corner.name for corner in corners), done.stdout
    for corner in corners:
        (distance, output), difference = off_balance(figures[corner.name], corner.vdd, design.vcm_of_vdd)
        assert distance <= CM_WINDOW_V, f"{output} lies {distance * 1e3:.1f} mV from VCM at {corner.name}"
        assert difference <= DIFFERENTIAL_WINDOW_V, f"the outputs differ by {difference * 1e3:.1f} mV at {corner.name}"


# scratch configurations for benches that a test changes

def scratch_sim(name, deck_text, bench, corner="tt"):
    """signoff sim of one bench from a changed deck at one corner without mismatch; {name: value} of its figures."""
    folder = ROOT / "build" / "tests"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    deck.write_text(deck_text)
    config = folder / f"{name}.toml"
    config.write_text(cmfb_loop.config_text(cmfb_loop.LIMITS, cmfb_loop.SCHEMATIC, deck.relative_to(ROOT),
                                            ["build/ota/design.spice"], bench))
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
                           "--samples", "0"], cwd=ROOT, capture_output=True, text=True)
    figures = printed(done.stdout, bench)
    assert corner in figures, done.stdout + done.stderr
    return figures[corner]


def bench_deck(bench):
    path = ROOT / "build" / "ota" / "benches" / f"{bench}.spice"
    assert path.is_file(), "make ota-netlists writes the bench"
    return path.read_text()


def with_series_source(deck, pin):
    """The deck with an ideal 2 mV source between the loop's drive and the OTA's pin, positive at the pin."""
    top = "xdut VDD GND INP INN OUTP OUTN VCM IBIAS ota"
    assert deck.count(top) == 1
    moved = top.replace(f" {pin} ", f" {pin}_DUT ")
    return deck.replace(top, f"{moved}\nVOFFSET {pin}_DUT {pin} dc 2m")


# offset: the signed figure of the unity-gain loop against a source of known sign and size

@pytest.mark.parametrize("pin, expected", [("INP", 2.0), ("INN", -2.0)])
def test_the_offset_bench_reads_a_series_source(pin, expected):
    assert shutil.which("signoff"), "signoff is not on PATH"
    figures = scratch_sim(f"offset_{pin.lower()}", with_series_source(bench_deck("offset"), pin), "offset")
    assert figures["vos_mv"] == pytest.approx(expected, rel=0.05)


def test_the_offset_bench_reads_zero_without_mismatch():
    assert shutil.which("signoff"), "signoff is not on PATH"
    figures = scratch_sim("offset_none", bench_deck("offset"), "offset")
    assert abs(figures["vos_mv"]) < 0.1
    # the gain that scales the figure is the ac bench's open-loop gain
    gain = scratch_sim("offset_ac", bench_deck("ac"), "ac")["dc_gain_db"]
    assert figures["offset_gain_db"] == pytest.approx(gain, abs=0.1)


def test_a_series_source_needs_the_top_level_instance():
    with pytest.raises(AssertionError):
        with_series_source("xdut VDD GND INP INN OUTP OUTN VCM ota\n", "INP")


# the loop margin of the cmfb bench on loops of known shape

MARGIN_CONTROL = ROOT / "benches" / "ota_loop_margin.control"
ONE_POLE_HZ, TWO_POLE_HZ = 10.0, 1e3


def margin_deck(loop):
    """A loop vector made of RC sections with poles at 10 Hz (node a) and 1 kHz (node c) and a band at 1 MHz to
    100 MHz (node b), measured by the bench's margin lines."""
    return "\n".join([
        "loop margin of a known loop",
        "vin in 0 dc 0 ac 1",
        "ra in a 1k", f"ca a 0 {1 / (2 * math.pi * 1e3 * ONE_POLE_HZ):.9g}",
        "rc in c 1k", f"cc c 0 {1 / (2 * math.pi * 1e3 * TWO_POLE_HZ):.9g}",
        f"chigh in h {1 / (2 * math.pi * 1e3 * 1e6):.9g}", "rhigh h 0 1k",
        "ebuffer hb 0 h 0 1",
        "rband hb b 1k", f"cband b 0 {1 / (2 * math.pi * 1e3 * 1e8):.9g}",
        ".control",
        "set num_threads=1",
        "ac dec 40 1 10g",
        f"let loop = {loop}",
        f".include {MARGIN_CONTROL}",
        ".endc",
        ".end",
        "",
    ])


def run_margin(tmp_path, loop):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / "margin.sp").write_text(margin_deck(loop))
    done = subprocess.run([ngspice, "-b", "margin.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    return {name.lower(): float(value) for name, value in MARGIN_LINE.findall(done.stdout)}


def test_the_margin_of_a_two_pole_loop_matches_the_hand_value(tmp_path):
    figures = run_margin(tmp_path, "100 * v(a) * v(c)")

    def magnitude(frequency):
        return 100 / math.hypot(1, frequency / ONE_POLE_HZ) / math.hypot(1, frequency / TWO_POLE_HZ)

    low, high = ONE_POLE_HZ, 1e6
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / ONE_POLE_HZ) + math.atan(low / TWO_POLE_HZ))
    assert figures["loop_crossings"] == 1
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)


@pytest.mark.parametrize("loop, crossings", [
    ("0.5 * v(a)", 0),
    ("5 * v(a) + 3 * v(b)", 3),
    ("-100 * v(a) * v(c)", 1),
])
def test_a_loop_without_one_crossing_or_of_the_wrong_sign_has_no_margin(tmp_path, loop, crossings):
    figures = run_margin(tmp_path, loop)
    assert figures["loop_crossings"] == crossings
    assert "phase_margin_deg" not in figures


# closed-loop mapping against the gain-of-10 bench

STAGE_BOUND = 0.05


@pytest.mark.xfail(strict=True, reason="listed miss: the two-pole OTA set by the ac bench's gain, unity-gain "
                   "frequency and phase margin predicts 47.4 MHz against the bench's 40.0 MHz at tt (+18.6%), "
                   "because Rz's zero keeps |A| near its crossing above the two-pole line, so the OTA's gain at "
                   "the stage's crossover is about 10% below the model's")
def test_closed_loop_mapping_predicts_the_gain_of_10_bench():
    assert shutil.which("signoff"), "signoff is not on PATH"
    open_loop = scratch_sim("closedloop_ac", bench_deck("ac"), "ac")
    stage = scratch_sim("closedloop_stage", bench_deck("closedloop"), "closedloop")
    design = ota.from_toml()
    tt = next(corner for corner in ota.limit_corners() if corner.name == "tt")
    op = ota.operating_point(design, tt)
    cin, _ = ota.capacitance(design["M1"], tt, op.biases["M1"].vgs, op.vds["M1"])
    model = closedloop.Ota.from_figures(open_loop["dc_gain_db"], open_loop["ugbw_mhz"] * 1e6,
                                        phase_margin_deg=open_loop["phase_margin_deg"])
    predicted = closedloop.f3db(closedloop.Stage(closedloop.R2_OHM / closedloop.R1_OHM, cin_f=cin), model)
    assert predicted / 1e6 == pytest.approx(stage["bw_mhz"], rel=STAGE_BOUND)
