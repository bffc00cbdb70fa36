#!/usr/bin/env bash
# Bench seq_flow: the sequencer through the stock OpenROAD flow (sky130hd) to routing, then timed at three corners.
set -euo pipefail

: "${SIGNOFF_DIR:?seq_flow: SIGNOFF_DIR is not set}"
: "${FLOW_HOME:?seq_flow: FLOW_HOME is not set (the stock OpenROAD flow)}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
root=$(pwd)
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
rcx="$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules"
for t in make yosys openroad; do
  command -v "$t" >/dev/null || { echo "seq_flow: missing tool $t" >&2; exit 1; }
done
for f in "$FLOW_HOME/Makefile" "$rcx" rtl/baum_seq.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl \
         flow/timing.tcl \
         "$cells/sky130_fd_sc_hd__ss_100C_1v60.lib" "$cells/sky130_fd_sc_hd__ss_n40C_1v28.lib" \
         "$cells/sky130_fd_sc_hd__ff_n40C_1v95.lib"; do
  [ -f "$f" ] || { echo "seq_flow: missing file $f" >&2; exit 1; }
done

# The flow's own folder, emptied first: nothing is reused from an earlier run. Yosys keeps a history under HOME, so
# the flow gets a HOME of its own there.
work="$SIGNOFF_DIR/orfs"
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
HOME="$work/home" make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
  NUM_CORES=2 route > "$work/flow.log" 2>&1 \
  || { tail -40 "$work/flow.log" >&2; echo "seq_flow: the flow failed (log: $work/flow.log)" >&2; exit 1; }
echo "seq_flow: synthesis to routing took $(( $(date +%s) - start )) s"

results="$work/results/sky130hd/baum_seq/base"
reports="$work/reports/sky130hd/baum_seq/base"
[ -f "$results/5_route.odb" ] || { echo "seq_flow: no routed design $results/5_route.odb" >&2; exit 1; }
[ -f "$reports/5_route_drc.rpt" ] \
  || { echo "seq_flow: no report of the detailed router $reports/5_route_drc.rpt" >&2; exit 1; }
violations=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)

# The router's own count in its metrics must agree with its report
metrics="$work/logs/sky130hd/baum_seq/base/5_2_route.json"
counted=$(grep -o '"detailedroute__route__drc_errors": *[0-9]*' "$metrics" 2>/dev/null | grep -o '[0-9]*$' || true)
[ -n "$counted" ] || { echo "seq_flow: no count of violations in $metrics" >&2; exit 1; }
[ "$counted" = "$violations" ] \
  || { echo "seq_flow: the router counts $counted violations and its report lists $violations" >&2; exit 1; }

# Each corner in a session of its own: FAST mode at ss_100C_1v60 and ff_n40C_1v95, LOW mode at ss_n40C_1v28
declare -A slack
for run in slow:ss_100C_1v60:10 low:ss_n40C_1v28:20 fast:ff_n40C_1v95:10; do
  IFS=: read -r corner lib period <<< "$run"
  mkdir -p "$SIGNOFF_DIR/timing_$corner"
  ( cd "$SIGNOFF_DIR/timing_$corner" && \
    SEQ_ODB="$results/5_route.odb" SEQ_LIB="$cells/sky130_fd_sc_hd__$lib.lib" SEQ_RCX="$rcx" \
    SEQ_SDC="$root/flow/constraint.sdc" SEQ_PERIOD_NS="$period" \
    openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > timing.log 2>&1 ) \
    || { tail -20 "$SIGNOFF_DIR/timing_$corner/timing.log" >&2; echo "seq_flow: timing at $lib failed" >&2; exit 1; }
  setup=$(sed -n 's/^setup_slack_ns = \([-0-9.]*\)$/\1/p' "$SIGNOFF_DIR/timing_$corner/timing.log")
  hold=$(sed -n 's/^hold_slack_ns = \([-0-9.]*\)$/\1/p' "$SIGNOFF_DIR/timing_$corner/timing.log")
  [ -n "$setup" ] && [ -n "$hold" ] || { echo "seq_flow: no slack in the timing at $lib" >&2; exit 1; }
  echo "seq_flow: $lib at $period ns: setup slack $setup ns, hold slack $hold ns"
  slack[$corner]=$(awk -v s="$setup" -v h="$hold" 'BEGIN { print (s < h) ? s : h }')
done

echo "route_violations = $violations"
echo "slack_slow_ns = $(awk -v a="${slack[slow]}" -v b="${slack[low]}" 'BEGIN { print (a < b) ? a : b }')"
echo "slack_fast_ns = ${slack[fast]}"
