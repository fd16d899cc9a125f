#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# one figure line, exactly once, or the run fails
figure() {
    local values
    values=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2")
    if [[ $(wc -w <<<"$values") -ne 1 ]]; then
        echo "logic: no single '$1' line in $2" >&2
        exit 1
    fi
    echo "$values"
}

run() {
    local top=$1
    shift
    iverilog -g2012 -s "$top" -o "$work/$top.vvp" rtl/lna_ctrl.sv "$@"
    vvp -n "$work/$top.vvp" >"$work/$top.log"
    grep -E '^(FAIL|UNKNOWN) ' "$work/$top.log" >&2 || true
}

run logic_tb benches/logic/mode_model.sv benches/logic/logic_tb.sv
run reset_tb benches/logic/reset_tb.sv

bench_failures=$(figure failures "$work/logic_tb.log")
reset_failures=$(figure failures "$work/reset_tb.log")
unknown_outputs=$(figure unknown_outputs "$work/reset_tb.log")

echo "failures = $((bench_failures + reset_failures))"
echo "unknown_outputs = $unknown_outputs"
