import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "verdict"
VERDICT = ROOT / "scripts" / "verdict.py"
RUN_SIGNOFF = ROOT / "scripts" / "run_signoff.sh"


def verdict(log, exit_code):
    return subprocess.run([sys.executable, VERDICT, log, str(exit_code)], capture_output=True, text=True)


@pytest.mark.parametrize("log, exit_code, ok", [
    ("pass.out", 0, True),
    ("open.out", 0, True),
    ("partial.out", 0, False),
    ("cut.out", 0, False),
    ("cut.out", 137, False),
    ("fail.out", 1, False),
    ("fail.out", 0, False),
    ("error.out", 2, False),
    ("empty.out", 0, False),
    ("missing.out", 0, False),
    ("pass.out", 1, False),
    ("pass.out", 143, False),
    ("pass.out", "zero", False),
])
def test_verdict(log, exit_code, ok):
    result = verdict(CASES / log, exit_code)
    assert result.returncode == (0 if ok else 1)
    assert len(result.stderr.splitlines()) == (0 if ok else 1)


# a stand-in for signoff on PATH, so that the wrapper's exit status is tried without a real run
@pytest.mark.parametrize("ending, ok", [
    ("exit 0", True),
    ("kill -9 $$", False),
])
def test_run_signoff(tmp_path, ending, ok):
    tools = tmp_path / "bin"
    tools.mkdir()
    stand_in = tools / "signoff"
    stand_in.write_text(f"#!/bin/sh\ncat {CASES / 'pass.out'}\n{ending}\n")
    stand_in.chmod(0o755)

    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    result = subprocess.run([RUN_SIGNOFF, "signoff/primitives.toml"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)

    assert result.returncode == (0 if ok else 1)
    assert (tmp_path / "build" / "logs" / "signoff-primitives.out").read_text() == (CASES / "pass.out").read_text()
