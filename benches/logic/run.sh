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

# the kit's cell models, for the clock gate
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for model in sg13g2_stdcell.v sg13g2_udp.v; do
    if [[ ! -f $cells/$model ]]; then
        echo "logic: $cells/$model is missing" >&2
        exit 1
    fi
done

run() {
    local top=$1
    shift
    # the kit's models carry timing paths that Icarus declines with a 'sorry', and
    # those lines alone are dropped from the compiler's output
    local status=0
    iverilog -g2012 -s "$top" -o "$work/$top.vvp" rtl/lna_ctrl.sv "$@" \
        -l "$cells/sg13g2_stdcell.v" -l "$cells/sg13g2_udp.v" 2>"$work/$top.compile" || status=$?
    grep -v "^$cells/sg13g2_stdcell.v:[0-9]*: sorry: ifnone with an edge-sensitive path is not supported\.$" \
        "$work/$top.compile" >&2 || true
    if [[ $status -ne 0 ]]; then
        exit 1
    fi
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
