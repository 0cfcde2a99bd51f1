#!/usr/bin/env bash
# Stock ORFS flow on ocarina_ctrl for sky130hd, run in the folder given, then its figures
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 WORK_FOLDER" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

for tool in openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "flow_ctrl: $tool is not installed" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "flow_ctrl: no ORFS flow at $flow_home" >&2; exit 1; }

# The flow's make must not join a parent make's job server: under make -j it lost a floorplan rule.
unset MAKEFLAGS MFLAGS MAKELEVEL

# Every run starts from synthesis
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

start=$(date +%s)
if ! make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" WORK_HOME="$work" \
        DESIGN_CONFIG="$root/flow/ocarina_ctrl/config.mk" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow_ctrl: the flow failed, see $work/flow.log" >&2
    exit 1
fi
seconds=$(( $(date +%s) - start ))

cd "$root"
python3 -m ocarina.measure.flow "$work" --seconds "$seconds"
