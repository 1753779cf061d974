#!/usr/bin/env bash
set -euo pipefail

if [[ $# -ne 1 ]]; then
    echo "usage: run_signoff.sh signoff/NAME.toml" >&2
    exit 2
fi

config=$1
name=$(basename "$config" .toml)
log=build/logs/signoff-$name.out
mkdir -p build/logs

# signoff's status is taken from PIPESTATUS, because a killed run must not pass as tee's 0
set +e
signoff run "$config" 2>&1 | tee "$log"
statuses=("${PIPESTATUS[@]}")
set -e

if [[ ${statuses[1]} -ne 0 ]]; then
    echo "$log: tee exited with ${statuses[1]}, so the log is not whole" >&2
    exit 1
fi

exec python3 "$(dirname "$0")/verdict.py" "$log" "${statuses[0]}"
