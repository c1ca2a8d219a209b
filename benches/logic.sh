#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
mkdir -p "$SIGNOFF_DIR"

# BUILD AND RUN ONE BENCH
# Prints the bench's one figure line, and fails when Icarus fails, warns, or
# the line is missing, repeated or not a count.
run_bench() {
    local top="$1" figure="$2"
    local image="$SIGNOFF_DIR/$top.vvp" log="$SIGNOFF_DIR/$top.log"

    if ! iverilog -g2012 -Wall -o "$image" -s "$top" \
            "$root/tests/logic/$top.sv" "$root/rtl/test_ctrl.sv" > "$SIGNOFF_DIR/$top.compile.log" 2>&1; then
        cat "$SIGNOFF_DIR/$top.compile.log" >&2
        echo "logic: $top does not compile" >&2
        return 1
    fi
    if [ -s "$SIGNOFF_DIR/$top.compile.log" ]; then
        cat "$SIGNOFF_DIR/$top.compile.log" >&2
        echo "logic: $top compiles with warnings" >&2
        return 1
    fi

    if ! vvp -n "$image" > "$log" 2>&1; then
        cat "$log" >&2
        echo "logic: $top stopped with an error" >&2
        return 1
    fi
    grep '^FAIL ' "$log" >&2 || true

    local lines
    lines="$(grep -E "^$figure = " "$log" || true)"
    if ! [[ "$lines" =~ ^$figure\ =\ [0-9]+$ ]]; then
        echo "logic: $top printed no single '$figure = N' line" >&2
        return 1
    fi
    echo "$lines"
}

status=0
run_bench test_ctrl_tb failures || status=1
run_bench test_ctrl_reset_tb unknown_outputs || status=1
exit "$status"
