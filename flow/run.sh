#!/usr/bin/env bash
# usage: flow/run.sh [OUT]   (default build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

for tool in openroad yosys; do
    command -v "$tool" > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
[ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || { echo "flow: no sky130hd Liberty under PDK_ROOT" >&2; exit 1; }

# the tools keep no state outside the run folder
mkdir -p "$out/home"
export HOME=$out/home

# flow, with results under the run folder
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" ARLEM_ROOT="$root" \
    WORK_HOME="$out" NUM_CORES=2 > "$out/flow.log" 2>&1 \
    || { tail -n 40 "$out/flow.log" >&2; echo "flow: ORFS failed, see $out/flow.log" >&2; exit 1; }

# sign-off view, one corner loaded at a time
results=$out/results/sky130hd/arlem_sequencer/base
for corner in slow fast; do
    CORNER=$corner ARLEM_ROOT="$root" RESULTS="$results" \
        LIBERTY_DIR="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" \
        openroad -no_init -exit -threads 2 "$root/flow/judge.tcl" > "$out/judge_$corner.log" 2>&1 \
        || { tail -n 40 "$out/judge_$corner.log" >&2; echo "flow: judging $corner failed, see $out/judge_$corner.log" >&2; exit 1; }
done

# worst of both corners; every figure must be found at both
awk '/^FIGURE (setup_slack_ns|hold_slack_ns|route_violations|bit_in_flops) = -?[0-9.]+$/ {
        name = $2; value = $4 + 0; seen[name]++
        if (!(name in worst) || value < worst[name]) worst[name] = value
        if ((name == "route_violations" || name == "bit_in_flops") && value > worst[name]) worst[name] = value
     }
     END {
        if (seen["setup_slack_ns"] != 2 || seen["hold_slack_ns"] != 2 || seen["route_violations"] != 2 \
            || seen["bit_in_flops"] != 2) exit 1
        printf "setup_slack_ns = %.3f\nhold_slack_ns = %.3f\nroute_violations = %d\nbit_in_flops = %d\n",
            worst["setup_slack_ns"], worst["hold_slack_ns"], worst["route_violations"], worst["bit_in_flops"]
     }' "$out/judge_slow.log" "$out/judge_fast.log" \
    || { echo "flow: a figure is missing from $out/judge_slow.log or $out/judge_fast.log" >&2; exit 1; }
