#!/usr/bin/env bash
# tests/rtl/faults.sh: each planted fault of tests/faults/ applied to a copy of the project, and
# tests/rtl/run.sh run on the copy; the fault is caught when the bench prints "FAIL <case>" for
# each case named below. One line a case, then exactly "N passed, N failed" (passed = caught).
# The repository itself is never patched. Builds go to $RTL_WORK/faults.
set -u
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
WORK=${RTL_WORK:-/tmp/work_rtl/run}/faults
# patch name : the cases that must fail on it (comma-separated); one run of run.sh a patch
FAULTS="slip_sign_reversed:detector_sign,step_10mhz count_on_rising_edge:slips
slip_count_wraps:step_25mhz dtc_code_one_edge_late:dtc_timing align_step_no_wait:start_phase_ch26
regs_chan_unchecked:regs,logic_chan_range seq_sat_no_search:logic_sat_search
band_search_no_wraps:band_search gear_no_shift:logic_gear_shift lms_sign_reversed:logic_lms
lock_det_no_run_rule:lock_det"
passed=0; failed=0
for entry in $FAULTS; do
  name=${entry%%:*}; cases=${entry#*:}
  copy="$WORK/$name/src"
  rm -rf "$WORK/$name"; mkdir -p "$copy"
  cp -r "$ROOT/rtl" "$ROOT/tests" "$ROOT/benches" "$copy/"
  if ! (cd "$copy" && git apply "$ROOT/tests/faults/$name.patch") >"$WORK/$name/apply.log" 2>&1; then
    echo "FAIL $name: the patch does not apply, see $WORK/$name/apply.log"; failed=$((failed + 1))
    continue
  fi
  RTL_WORK="$WORK/$name/build" bash "$copy/tests/rtl/run.sh" >"$WORK/$name/run.log" 2>&1
  for want in ${cases//,/ }; do
    line=$(grep -E "^FAIL +$want " "$WORK/$name/run.log")
    if [ -n "$line" ]; then
      echo "PASS $name caught: $line"; passed=$((passed + 1))
    else
      echo "FAIL $name not caught by $want: $(grep -E "^[A-Z]+ +$want " "$WORK/$name/run.log")"
      failed=$((failed + 1))
    fi
  done
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
