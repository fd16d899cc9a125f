#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow/orfs

# the stock makefile misses edits of the SDC and of config.mk, so any changed input
# starts the run afresh
inputs=$(cat "$root/rtl/lna_ctrl.sv" "$root/flow/config.mk" "$root/flow/lna_ctrl.sdc" | sha256sum)
if [[ -d $work && $(cat "$work/inputs" 2>/dev/null) != "$inputs" ]]; then
    rm -rf "$work"
fi
mkdir -p "$work"

make -C "${FLOW_HOME:-/opt/orfs/flow}" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" "$@"
echo "$inputs" >"$work/inputs"
