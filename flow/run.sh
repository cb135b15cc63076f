#!/usr/bin/env bash
# tolrow_seq through the kit's stock OpenROAD flow, then its timing judged one Liberty corner at a time
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/tolrow_seq/base

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow} PDK_ROOT=${PDK_ROOT:-/opt/pdk}
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
test -f "$FLOW_HOME/Makefile" || { echo "error: no OpenROAD-flow-scripts under FLOW_HOME=$FLOW_HOME" >&2; exit 1; }
test -d "$lib" || { echo "error: no sky130_fd_sc_hd Liberty under PDK_ROOT=$PDK_ROOT" >&2; exit 1; }

# a fresh run every time, so that every figure comes from this one
rm -rf "$work"
mkdir -p "$work/judge"
export TOLROW_ROOT=$root
# Yosys's abc can hang on a long TMPDIR
export TMPDIR=/tmp
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow_wall_s = $(( $(date +%s) - start ))"

# judged corners
export RESULTS_DIR=$results SDC_FILE=$root/flow/tolrow_seq.sdc LOOP_DELAYS=$root/flow/loop_delays.tcl
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95 typical:tt_025C_1v80; do
  name=${corner%%:*}
  if ! JUDGE_CORNER=$name JUDGE_LIB=$lib/sky130_fd_sc_hd__${corner#*:}.lib JUDGE_REPORT=$work/judge/$name.rpt \
      openroad -exit -no_init -threads 1 flow/judge.tcl > "$work/judge/$name.log" 2>&1; then
    echo "error: timing at the $name corner failed, see $work/judge/$name.log" >&2
    exit 1
  fi
done

reports=$work/reports/sky130hd/tolrow_seq/base
logs=$work/logs/sky130hd/tolrow_seq/base
python3 flow/figures.py --timing "$work/judge/slow.rpt" --timing "$work/judge/fast.rpt" \
  --drc "$reports/5_route_drc.rpt" --route-metrics "$logs/5_2_route.json"
