#!/usr/bin/env bash
# SHRAM controller's flow: rtl/shram_ctrl.sv and rtl/shram_sclk.sv, as they are now, through the stock
# OpenROAD-flow-scripts flow ($FLOW_HOME, sky130hd, flow/config.mk), then the routed layout's figures:
# detailed-routing violations, and the worst setup and hold slack at the slow and at the fast Liberty
# corner, each on the flow's extracted parasitics with a 5 % derate, one corner loaded at a time
# (flow/corner_sta.tcl).  Outputs go to $SIGNOFF_DIR/flow when set, else build/flow; any failure,
# missing report or unreadable figure exits non-zero.
set -euo pipefail
fail() { echo "ctrl_flow: $*" >&2; exit 1; }
: "${FLOW_HOME:?}" "${PDK_ROOT:?}"
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
run=${run:-$root/build/flow}
export TMPDIR=/tmp                      # Yosys's ABC needs a place for its temporary files
rm -rf "$run" && mkdir -p "$run"
cd "$root"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$run" NUM_CORES=2 \
    > "$run/flow.log" 2>&1 || { tail -n 20 "$run/flow.log" >&2; fail "the flow failed: $run/flow.log"; }

res=$run/results/sky130hd/shram_ctrl/base
metrics=$run/logs/sky130hd/shram_ctrl/base/5_2_route.json
for f in "$res/6_final.odb" "$res/6_final.spef" "$metrics"; do [ -s "$f" ] || fail "missing $f"; done

number='^-?[0-9]+(\.[0-9]+)?$'
drc=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9-]*\).*/\1/p' "$metrics")
[[ $drc =~ ^[0-9]+$ ]] || fail "no detailed-routing violation count in $metrics"
echo "drc_violations = $drc"

lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*} pvt=${corner#*:}
    log=$run/sta_$name.log
    CTRL_ODB=$res/6_final.odb CTRL_SPEF=$res/6_final.spef CTRL_LIB=$lib$pvt.lib \
        CTRL_SDC=$root/flow/constraint.sdc CTRL_REPORT=$run/sta_$name \
        openroad -no_init -no_splash -threads 2 -exit flow/corner_sta.tcl > "$log" 2>&1 \
        || { tail -n 20 "$log" >&2; fail "timing at the $name corner failed: $log"; }
    setup=$(awk '$1 == "slack" && $2 == "setup" { print $3 }' "$log")
    hold=$(awk '$1 == "slack" && $2 == "hold" { print $3 }' "$log")
    [[ $setup =~ $number && $hold =~ $number ]] || fail "no slack at the $name corner in $log"
    awk -v s="$setup" -v h="$hold" 'BEGIN { exit !(s < 1e6 && h < 1e6) }' \
        || fail "no constrained path at the $name corner: $log"
    echo "# $name corner, sky130_fd_sc_hd__$pvt"
    echo "setup_slack_ns = $setup"
    echo "hold_slack_ns = $hold"
done
