#!/usr/bin/env bash
# Reset test and self-checking bench of sas_ctrl around the real-number model, in Icarus
set -euo pipefail
log="${SIGNOFF_DIR:-.}/tb_sas_ctrl.log"
make -s build/rtl/tb_sas_ctrl >&2
vvp -n build/rtl/tb_sas_ctrl > "$log"
output=$(cat "$log")
failures=$(sed -n 's/^failures = \([0-9]\+\)$/\1/p' <<<"$output")
unknowns=$(sed -n 's/^unknown_outputs = \([0-9]\+\)$/\1/p' <<<"$output")
[ -n "$failures" ] && [ -n "$unknowns" ] || { echo "the bench did not finish" >&2; exit 1; }
echo "failures = $failures"
echo "unknown_outputs = $unknowns"
