#!/usr/bin/env bash
# ctrl through the stock OpenROAD-flow-scripts flow on sky130hd, then OpenSTA on the routed layout at
# the slow and the fast corner, one Liberty at a time. Prints setup_slack_ns, hold_slack_ns and
# route_violations. Starts in the project's root; writes only into $SIGNOFF_DIR.
set -euo pipefail

root=$(pwd)
if [[ ! -f $root/rtl/ctrl.sv || ! -f $root/flow/ctrl/config.mk ]]; then
    echo "ctrl.sh: run it from the project's root (rtl/ctrl.sv, flow/ctrl/config.mk)" >&2
    exit 1
fi
: "${FLOW_HOME:?ctrl.sh: FLOW_HOME is not set}"
: "${PDK_ROOT:?ctrl.sh: PDK_ROOT is not set}"
for tool in openroad yosys make python3; do
    command -v "$tool" >/dev/null || { echo "ctrl.sh: $tool is not on PATH" >&2; exit 1; }
done

work=${SIGNOFF_DIR:-build/ctrl_flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results,sta,home} "$work"/flow.log
mkdir -p "$work/sta" "$work/home/runtime"
chmod 700 "$work/home/runtime"

# Tools that keep state in HOME (or Qt's runtime folder, for the flow's pictures) or write byte
# code keep it in the work folder.
export HOME=$work/home XDG_RUNTIME_DIR=$work/home/runtime PYTHONDONTWRITEBYTECODE=1
export OPENROAD_EXE=$(command -v openroad) YOSYS_EXE=$(command -v yosys)
flow_vars=(DESIGN_CONFIG="$root/flow/ctrl/config.mk" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2)
results=$work/results/sky130hd/ctrl/base
logs=$work/logs/sky130hd/ctrl/base

start=$SECONDS
# make runs in the work folder, so that files a tool drops in its current folder stay there
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" "${flow_vars[@]}" finish) >"$work/flow.log" 2>&1; then
    echo "ctrl.sh: the flow failed; the end of $work/flow.log:" >&2
    tail -n 30 "$work/flow.log" >&2
    exit 1
fi
flow_s=$((SECONDS - start))

# each of the flow's corners with its own Liberty alone, as config.mk names them
flow_var() {
    local out
    if ! out=$(cd "$work" && make -s -f "$FLOW_HOME/Makefile" "${flow_vars[@]}" "print-$1" 2>&1); then
        echo "ctrl.sh: make print-$1 failed: $out" >&2
        return 1
    fi
    sed -n "s/^$1: //p" <<<"$out"
}
corners=$(flow_var CORNERS) || exit 1
[[ -n $corners ]] || { echo "ctrl.sh: config.mk gives the flow no CORNERS" >&2; exit 1; }
export CTRL_SDC_FILE=$root/flow/ctrl/constraint.sdc CTRL_STA_ODB=$results/6_final.odb CTRL_STA_SPEF=$results/6_final.spef
reports=()
for corner in $corners; do
    libs=$(flow_var "${corner^^}_LIB_FILES") || exit 1
    [[ -n $libs ]] || { echo "ctrl.sh: config.mk gives corner $corner no ${corner^^}_LIB_FILES" >&2; exit 1; }
    if ! (cd "$work/sta" && CTRL_STA_CORNER=$corner CTRL_STA_LIB=$libs \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/ctrl/sta_corner.tcl") >"$work/sta/$corner.rpt" 2>&1; then
        echo "ctrl.sh: OpenSTA failed at the $corner corner; see $work/sta/$corner.rpt" >&2
        tail -n 20 "$work/sta/$corner.rpt" >&2
        exit 1
    fi
    reports+=("$work/sta/$corner.rpt")
done

echo "ctrl.sh: flow ${flow_s} s, all $((SECONDS - start)) s" >&2
python3 "$root/scripts/flow_figures.py" --sta "${reports[@]}" \
    --route-log "$logs/5_2_route.log" --route-metrics "$logs/5_2_route.json" \
    --drc-report "$work/reports/sky130hd/ctrl/base/5_route_drc.rpt"
