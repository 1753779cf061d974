#!/usr/bin/env python3
import re
import sys
from pathlib import Path

SIGNED = ("PASS", "OPEN")
VERDICT = re.compile(r"SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)(?=[ :]|$)")


def judge(text, exit_code):
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    last = lines[-1] if lines else ""
    match = VERDICT.match(last)

    status = f"exit {exit_code}" + (f", signal {exit_code - 128}" if exit_code > 128 else "")

    if not match:
        where = f"the log stops before its verdict, at '{last}'" if lines else "the log is empty"
        return False, f"{where} ({status})"
    if match.group(1) not in SIGNED:
        return False, f"{last} ({status})"
    if exit_code != 0:
        return False, f"{last}, but signoff ended with {status}"
    return True, last


def main(argv):
    if len(argv) != 3:
        print("usage: verdict.py LOGFILE EXITCODE", file=sys.stderr)
        return 2
    log, code = Path(argv[1]), argv[2]

    try:
        exit_code = int(code)
    except ValueError:
        ok, reason = False, f"exit code '{code}' is not a number"
    else:
        if log.is_file():
            ok, reason = judge(log.read_text(errors="replace"), exit_code)
        else:
            ok, reason = False, "no such log"

    if not ok:
        print(f"{log}: {reason}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
