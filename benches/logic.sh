#!/usr/bin/env bash
# ==============================================================================
# logic.sh   Logic bench, reset test and model CPU per gate
# ==============================================================================

set -euo pipefail

BENCH=build/logic/Vlogic_bench
MODEL=build/model/Vmodel_bench
TABLE=benches/logic_model.par
OUT=${SIGNOFF_DIR:-build/logic_reset}
GATE_NS=2560
GATE_RUNS=101

mkdir -p "$OUT"

for file in "$BENCH" "$MODEL" "$TABLE"; do
    if [[ ! -e $file ]]; then
        echo "logic.sh: $file is missing" >&2
        exit 1
    fi
done

# Figure and failure lines of a log
figures() {
    grep -E '^(# FAIL: |[a-z0-9_]+ = )' "$1" || true
}

# A missing figure line stops the run
require() {
    if ! grep -qE "^$1 = [0-9.]+\$" "$2"; then
        echo "logic.sh: no '$1' line in $2" >&2
        exit 1
    fi
}

run() {
    local log=$1
    shift
    if ! "$@" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "logic.sh: $1 failed" >&2
        exit 1
    fi
}

# ------------------------------------------------------------------------------
# Logic bench on the model
# ------------------------------------------------------------------------------

run "$OUT/logic_bench.log" "$BENCH" +model_parameters="$TABLE"
require failures "$OUT/logic_bench.log"
figures "$OUT/logic_bench.log"

# ------------------------------------------------------------------------------
# Reset test in Icarus
# ------------------------------------------------------------------------------

run "$OUT/logic_reset.compile.log" iverilog -g2012 -Wall -Wno-timescale -o "$OUT/logic_reset.vvp" \
    benches/logic_reset.sv rtl/*.sv
run "$OUT/logic_reset.log" vvp -n "$OUT/logic_reset.vvp"
require unknown_outputs "$OUT/logic_reset.log"
grep -E '^# unknown' "$OUT/logic_reset.log" || true
grep -E '^unknown_outputs = ' "$OUT/logic_reset.log"

# ------------------------------------------------------------------------------
# Model CPU for one gate
# ------------------------------------------------------------------------------

# The difference of two repeat counts leaves out start-up and file reading
cpu_seconds() {
    local log=$1
    local TIMEFORMAT='%3U %3S'
    local timing
    shift
    timing=$({ time "$@" > "$log" 2>&1; } 2>&1) || {
        tail -n 20 "$log" >&2
        echo "logic.sh: $1 failed" >&2
        exit 1
    }
    require model_run_locked "$log"
    awk '{ printf "%.3f\n", $1 + $2 }' <<< "$timing"
}

gate_run() {
    cpu_seconds "$OUT/model_gate_$1.log" "$MODEL" +mode=run +model_parameters="$TABLE" \
        +code=21 +freq=3.2e9 +amplitude=0.3 +stop_ns="$GATE_NS" +repeat="$1"
}

once=$(gate_run 1)
many=$(gate_run "$GATE_RUNS")
awk -v once="$once" -v many="$many" -v runs="$GATE_RUNS" \
    'BEGIN { printf "model_gate_cpu_s = %.6f\n", (many - once) / (runs - 1) }'
