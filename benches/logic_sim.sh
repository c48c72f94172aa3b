#!/usr/bin/env bash
# ==============================================================================
# logic_sim.sh    Icarus testbenches of the correction logic
# ==============================================================================
# Prints the sum of the testbenches' failures. A testbench that cannot be
# built, cannot run or prints no count makes the script exit non-zero without
# printing a figure.
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work="$SIGNOFF_DIR/logic_sim"
    mkdir -p "$work" || exit 2
else
    work=$(mktemp -d /tmp/logic_sim.XXXXXX) || exit 2
fi

# ------------------------------------------------------------------------------
# Model decisions of a ramp and a sine
# ------------------------------------------------------------------------------
if ! python3 "$root/benches/logic_model.py" "$work/model" > "$work/model.log" 2>&1; then
    cat "$work/model.log" >&2
    echo "logic_model: the model did not run" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Testbenches
# ------------------------------------------------------------------------------
# Each run is a testbench and its plusargs; the self-checking bench runs
# once on its own patterns and once on each record of the model.
runs=("correction_tb" "correction_reset_tb"
      "correction_tb +decisions=$work/model/ramp/model_codes.txt"
      "correction_tb +decisions=$work/model/sine/model_codes.txt")

total=0
for run in "${runs[@]}"; do
    read -r bench arguments <<< "$run"
    name=$bench${arguments:+_$(basename "$(dirname "${arguments#*=}")")}
    log="$work/$name.log"

    if ! iverilog -g2012 -Wall -o "$work/$bench.vvp" \
            "$root/rtl/correction.sv" \
            "$root/tests/logic/latch_source.sv" \
            "$root/tests/logic/$bench.sv" > "$log" 2>&1; then
        cat "$log" >&2
        echo "$bench: build failed" >&2
        exit 1
    fi

    # shellcheck disable=SC2086
    if ! timeout 300 vvp -n "$work/$bench.vvp" $arguments >> "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "$name: run failed" >&2
        exit 1
    fi

    count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" | tail -n 1)
    if [ -z "$count" ]; then
        tail -n 20 "$log" >&2
        echo "$name: no failures line" >&2
        exit 1
    fi
    echo "$name: failures $count (log $log)" >&2
    total=$((total + count))
done

echo "failures = $total"
