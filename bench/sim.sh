#!/bin/sh
# Usage: sim.sh CONFIG BENCH CORNER
[ $# -eq 3 ] || { echo "usage: sim.sh CONFIG BENCH CORNER" >&2; exit 2; }

output=$(signoff sim "$1" "$2" --corner "$3" 2>&1)
status=$?
printf '%s\n' "$output" | grep -v '^Not a sign-off'

if [ "$status" -ne 0 ]; then
    echo "error: bench $2 at $3 failed (signoff exit $status)" >&2
    exit 1
fi
if printf '%s\n' "$output" | grep -q 'gave no value\|not measured'; then
    echo "error: bench $2 at $3 gave no value" >&2
    exit 1
fi
