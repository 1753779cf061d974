import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sg13analog.sizing import ota

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ota.toml"
CM_WINDOW_V = 0.030
DIFFERENTIAL_WINDOW_V = 0.005
LINE = re.compile(r"^(\w+) (\w+): (.*)$")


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
