#!/usr/bin/env bash
# sas_ctrl through the stock OpenROAD flow, then timed at each corner alone
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run_dir="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
work="$run_dir/work"

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp
export PROJECT_ROOT="$root"
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

rm -rf "$work"
"${flow[@]}" > "$run_dir/flow.log" 2>&1 || {
  tail -30 "$run_dir/flow.log" >&2
  echo "the flow failed, see $run_dir/flow.log" >&2
  exit 1
}

# Final timing, one corner loaded at a time
results="$work/results/sky130hd/sas_ctrl/base"
for corner in SLOW FAST; do
  liberty=$("${flow[@]}" -s print-${corner}_LIB_FILES | sed -n "s/^${corner}_LIB_FILES: //p")
  [ -f "$liberty" ] || { echo "no Liberty file for the $corner corner" >&2; exit 1; }
  log="$run_dir/sta_${corner,,}.log"
  LIBERTY="$liberty" RESULTS="$results" SDC="$root/flow/sas_ctrl.sdc" \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$log" 2>&1 || {
    tail -20 "$log" >&2
    echo "timing at the ${corner,,} corner failed" >&2
    exit 1
  }
done

python3 "$root/tools/flow_report.py" "$work/reports/sky130hd/sas_ctrl/base" "$work/logs/sky130hd/sas_ctrl/base" \
  "$run_dir/sta_slow.log" "$run_dir/sta_fast.log"
