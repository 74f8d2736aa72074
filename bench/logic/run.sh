#!/bin/sh
# usage: bench/logic/run.sh [rtl file]
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${1:-$root/rtl/cuatick_test.sv}
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work" || exit 1

status=0
for bench in cuatick_test_tb:failures cuatick_test_reset_tb:unknown_outputs; do
    name=${bench%%:*}
    figure=${bench#*:}
    rm -f "$work/$name.vvp" "$work/$name.log"

    if ! iverilog -g2012 -Wall -o "$work/$name.vvp" "$rtl" "$root/bench/logic/$name.sv"; then
        echo "$name: compile failed" >&2
        status=1
        continue
    fi
    if ! vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1; then
        cat "$work/$name.log"
        echo "$name: run failed" >&2
        status=1
        continue
    fi
    cat "$work/$name.log"

    # exactly one figure line, or the run counts as broken
    if [ "$(grep -c -E "^$figure = [0-9]+\$" "$work/$name.log")" -ne 1 ]; then
        echo "$name: no '$figure' line" >&2
        status=1
    fi
done

exit $status
