#!/usr/bin/env bash
# tests/rtl/run.sh [CASE...]: build and run every RTL case of belfry-synth's logic, or only the cases
# named (the sign-off's planted faults each run the case that must catch them; a name that is no
# case fails).
# One line a case, PASS / FAIL / MISS with its figure, then exactly "N passed, N failed".
# A case listed in MISSES below is a known miss: reported as MISS, it does not fail the run.
# Tools: Icarus Verilog (iverilog -g2012, vvp), Yosys with read_slang, ngspice with d_cosim
# (ivlng) for the co-simulation port case, python3. Builds go to $RTL_WORK (not the repository).
set -u
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
WORK=${RTL_WORK:-$(mktemp -d /tmp/belfry_rtl.XXXXXX)}   # its own folder a run: the sign-off runs planted faults side by side
export TMPDIR=${TMPDIR:-/tmp}
mkdir -p "$WORK"

# known misses (case names), each added below with its reason
MISSES=""

passed=0; failed=0; missed=0
RTL=("$ROOT"/rtl/*.sv)
COSIM="$ROOT/benches/belfry_cosim.sv"    # the testbench top around belfry_logic
SELECT="$*"
[[ " $SELECT " == *" closed_loop_budget "* ]] && SELECT="$SELECT closed_loop"   # read from its log
REPORTED=" "
wanted() { [ -z "$SELECT" ] || [[ " $SELECT " == *" $1 "* ]]; }

report() {   # name status figure
  local name=$1 status=$2 figure=$3
  if [ "$status" = PASS ]; then
    passed=$((passed + 1))
  elif [[ " $MISSES " == *" $name "* ]]; then
    status=MISS; missed=$((missed + 1))
  else
    status=FAIL; failed=$((failed + 1))
  fi
  printf '%-4s %-20s %s\n' "$status" "$name" "$figure"
  REPORTED="$REPORTED$name "
}

# run_tb NAME TOP [extra sources or iverilog options...]: compile and run one testbench, read its
# RESULT line
run_tb() {
  local name=$1 top=$2; shift 2
  wanted "$name" || return 0
  local log="$WORK/$name.log"
  if ! command -v iverilog >/dev/null || ! command -v vvp >/dev/null; then
    report "$name" FAIL "iverilog/vvp missing"; return
  fi
  if ! iverilog -g2012 -s "$top" -o "$WORK/$name.vvp" "${RTL[@]}" "$COSIM" "$@" >"$log" 2>&1; then
    report "$name" FAIL "build failed, see $log"; return
  fi
  (cd "$WORK" && vvp -n "$WORK/$name.vvp") >>"$log" 2>&1
  local line
  line=$(grep -m1 '^RESULT ' "$log")
  case "$line" in
    "RESULT PASS"*) report "$name" PASS "${line#RESULT PASS }" ;;
    "RESULT FAIL"*) report "$name" FAIL "${line#RESULT FAIL }" ;;
    *)              report "$name" FAIL "no result (crash?), see $log" ;;
  esac
}

T="$ROOT/tests/rtl"
run_tb mash           tb_mash           "$T/tb_mash.sv"
run_tb detector_sign  tb_detector_sign  "$T/tb_detector_sign.sv"
run_tb slips          tb_slips          "$T/tb_slips.sv"
run_tb integrator     tb_integrator     "$T/plant.sv" "$T/tb_integrator.sv"
run_tb cancellation   tb_cancel         "$T/plant.sv" "$T/tb_cancel.sv"
run_tb closed_loop    tb_closed_loop    "$T/plant.sv" "$T/tb_closed_loop.sv"

# the lock time against the acquisition budget, from the same run
if wanted closed_loop_budget; then
line=$(grep -m1 '^BUDGET ' "$WORK/closed_loop.log" 2>/dev/null)
case "$line" in
  "BUDGET PASS"*) report closed_loop_budget PASS "${line#BUDGET PASS }" ;;
  "BUDGET FAIL"*) report closed_loop_budget FAIL "${line#BUDGET FAIL }" ;;
  *)              report closed_loop_budget FAIL "no BUDGET line" ;;
esac
fi

# RV-05: the ends of the MASH's range, channels 11 (N = 24.05) and 26 (N = 24.80), p within 7..10
run_tb closed_loop_ch11 tb_closed_loop  "$T/plant.sv" "$T/tb_closed_loop.sv" -Ptb_closed_loop.CH=11
run_tb closed_loop_ch26 tb_closed_loop  "$T/plant.sv" "$T/tb_closed_loop.sv" -Ptb_closed_loop.CH=26

# second review, cases 1 and 3: ten starting phases; ckdiv's falling edge near ref_d (45 / 55 % duty)
run_tb start_phase    tb_start_phase    "$T/plant.sv" "$T/tb_start_phase.sv"
run_tb start_phase_ch11 tb_start_phase  "$T/plant.sv" "$T/tb_start_phase.sv" -Ptb_start_phase.CH=11
run_tb start_phase_ch26 tb_start_phase  "$T/plant.sv" "$T/tb_start_phase.sv" -Ptb_start_phase.CH=26
run_tb half_cycle     tb_half_cycle     "$T/plant.sv" "$T/tb_half_cycle.sv"
run_tb half_cycle_lag tb_half_cycle     "$T/plant.sv" "$T/tb_half_cycle.sv" -Ptb_half_cycle.LAG=1

# RV-07 and RV-06: the DCO stepped after lock, 10 MHz (the loop relocks through the cycle counts)
# and 25 MHz (beyond the fine word's reach: s keeps its sign past a difference of 127)
run_tb step_10mhz     tb_step           "$T/plant.sv" "$T/tb_step.sv" -Ptb_step.STEP_MHZ=10
run_tb step_25mhz     tb_step           "$T/plant.sv" "$T/tb_step.sv" -Ptb_step.STEP_MHZ=25

# RV-15: d from a code registered on the rising edge, loaded on the falling edge, in the DTC's
# quiet window, following the divider edge by edge (channel 11, ckdiv high 12 periods of I)
run_tb dtc_timing     tb_dtc_timing     "$T/plant.sv" "$T/tb_dtc_timing.sv"

# RV-12: the settling run's start, 10 fine codes off, ckdiv within 0.2 ns of ref_d, at the gains
# of a fine LSB of 280 and of 400 kHz: within 40 ppm and 100 ps over the run's last 2 us of 6 us
run_tb pullin_280     tb_pullin         "$T/plant.sv" "$T/tb_pullin.sv" -Ptb_pullin.LSB_KHZ=280
run_tb pullin_400     tb_pullin         "$T/plant.sv" "$T/tb_pullin.sv" -Ptb_pullin.LSB_KHZ=400
# the same between those offsets: -150, -75, 0, +75, +150 ps
run_tb pullin_280_mid tb_pullin         "$T/plant.sv" "$T/tb_pullin.sv" -Ptb_pullin.LSB_KHZ=280 \
  -Ptb_pullin.OFF0=-150 -Ptb_pullin.OFF_STEP=75
run_tb pullin_400_mid tb_pullin         "$T/plant.sv" "$T/tb_pullin.sv" -Ptb_pullin.LSB_KHZ=400 \
  -Ptb_pullin.OFF0=-150 -Ptb_pullin.OFF_STEP=75
# the same at ff's DTC range (1.095 ns over 1023 codes: 1.07 ps a code, 383 codes a period)
run_tb pullin_280_ff  tb_pullin         "$T/plant.sv" "$T/tb_pullin.sv" -Ptb_pullin.LSB_KHZ=280 \
  -Ptb_pullin.DTC_LSB=1.0704
run_tb pullin_400_ff  tb_pullin         "$T/plant.sv" "$T/tb_pullin.sv" -Ptb_pullin.LSB_KHZ=400 \
  -Ptb_pullin.DTC_LSB=1.0704
# the same at the DTC gains that the loop bench measured at each corner (two codes, 256 and 768,
# in the whole decks before commit 90a673e): tt 1.143, ss 1.2586, ff 1.101 ps a
# code. tt's and ff's ranges leave the trim a window short of a period (the gap that phase_align
# slews the DCO's phase across)
for c in "tt 1.143" "ss 1.2586" "ffl 1.101"; do
  set -- $c
  for k in 280 400; do
    run_tb pullin_${k}_$1 tb_pullin "$T/plant.sv" "$T/tb_pullin.sv" -Ptb_pullin.LSB_KHZ=$k \
      -Ptb_pullin.DTC_LSB=$2
  done
done
# and at the gains the loop bench measures since it biases the DTC from the bias block (commit
# 90a673e and its whole decks): tt 1.1342, ss 1.2741, ff 1.0610 ps a code
for c in "ttb 1.1342" "ssb 1.2741" "ffb 1.0610"; do
  set -- $c
  for k in 280 400; do
    run_tb pullin_${k}_$1 tb_pullin "$T/plant.sv" "$T/tb_pullin.sv" -Ptb_pullin.LSB_KHZ=$k \
      -Ptb_pullin.DTC_LSB=$2
  done
done

# synth_case NAME TOP: every module through Yosys (read_slang) with TOP as the top; no latches
synth_case() {
  local name=$1 top=$2 log="$WORK/$1.log" rc cells latches
  wanted "$name" || return 0
  if ! command -v yosys >/dev/null; then
    report "$name" FAIL "yosys missing"; return
  fi
  yosys -p "read_slang ${RTL[*]}; synth -top $top; stat" >"$log" 2>&1
  rc=$?
  cells=$(grep -E '^ +[0-9]+ cells$' "$log" | tail -1 | awk '{print $1}')
  # latches would show as cells in the final statistics
  latches=$(sed -n '/^[0-9.]* *Printing statistics/,$p' "$log" | grep -cE '\$_DLATCH|\$dlatch|\$_SR_')
  if [ $rc -eq 0 ] && grep -q 'Found and reported 0 problems' "$log" && [ "$latches" -eq 0 ]; then
    report "$name" PASS "cells=$cells"
  else
    report "$name" FAIL "yosys rc=$rc, see $log"
  fi
}

# co-simulation ports: the top compiled as for the loop deck, run inside ngspice's d_cosim; band
# 44 (101100, not a bit palindrome, so a reversed bus shows), fine 21, channel 26 (frac 0.80, where
# y reaches 2 most often)
cdir="$WORK/cosim"; mkdir -p "$cdir"; log="$WORK/cosim_ports.log"
if ! wanted cosim_ports; then :
elif command -v ngspice >/dev/null && command -v python3 >/dev/null; then
  if iverilog -g2012 -s belfry_cosim -o "$cdir/belfry.vvp" \
       -P belfry_cosim.BAND=44 -P belfry_cosim.FINE=21 -P belfry_cosim.FRAC=52429 \
       "${RTL[@]}" "$COSIM" >"$log" 2>&1; then
    cp "$T/cosim_ports.cir" "$cdir/"
    rm -f "$cdir/cosim.vcd"
    (cd "$cdir" && ngspice -b cosim_ports.cir) >>"$log" 2>&1
    if [ -s "$cdir/cosim.vcd" ]; then
      line=$(python3 "$T/cosim_check.py" "$cdir/cosim.vcd" 44 21)
      case "$line" in
        "RESULT PASS"*) report cosim_ports PASS "${line#RESULT PASS }" ;;
        *)              report cosim_ports FAIL "${line#RESULT FAIL }" ;;
      esac
    else
      report cosim_ports FAIL "ngspice wrote no VCD, see $log"
    fi
  else
    report cosim_ports FAIL "build failed, see $log"
  fi
else
  report cosim_ports FAIL "ngspice or python3 missing"
fi

# the state deposit that starts the ten transistor cycles in lock (RV-20): a run with DUMP, then a
# run from its edge-600 row with DEPOSIT, equal to the first edge by edge
if wanted deposit; then
  ddir="$WORK/deposit"; mkdir -p "$ddir"; log="$WORK/deposit.log"
  if python3 "$ROOT/benches/state_list.py" "$ddir" >"$log" 2>&1 \
     && iverilog -g2012 -DBELFRY_STATE -I"$ddir" -s tb_deposit -o "$ddir/a.vvp" "${RTL[@]}" "$COSIM" \
          "$T/tb_deposit.sv" >>"$log" 2>&1 \
     && iverilog -g2012 -DBELFRY_STATE -I"$ddir" -s tb_deposit -Ptb_deposit.PHASE=1 -o "$ddir/b.vvp" \
          "${RTL[@]}" "$COSIM" "$T/tb_deposit.sv" >>"$log" 2>&1 \
     && (cd "$ddir" && vvp -n a.vvp && { head -n 1 state.log; sed -n 601p state.log; } > state.in \
          && vvp -n b.vvp) >>"$log" 2>&1; then
    line=$(grep '^RESULT ' "$log" | tail -n 1)
  else
    line="RESULT FAIL build or run failed, see $log"
  fi
  case "$line" in
    "RESULT PASS"*) report deposit PASS "${line#RESULT PASS }" ;;
    *)              report deposit FAIL "${line#RESULT FAIL }" ;;
  esac
fi

# logic: regs, seq, band_search, gear, lms_dtc, lock_det
# Unit cases, then the whole logic (belfry_logic) around plant_bands, one mode change a run
# (tests/rtl/tb_logic.sv names them), then belfry_logic through Yosys. logic_start_trap starts
# ckdiv with its falling edge near ref_d after the band search; it was a known miss while
# phase_align stopped its coarse steps there (early flipping with the MASH and DTC steps, not at
# the rising edge); phase_align now searches ref_d's phase with the DTC trim from early alone and
# it locks at once (also from T_DIV0 900 to 1700 ps).
# logic_lol_relock: its drift (+1 MHz a microsecond, 1 MHz steps) is still under way when the
# logic relocks on the new band, so the drift's last step arrives in tracking, whose gains do not
# hold it; lock_det's run rule (LOL_RUN, RV-27) sees it about 2 us later and the loop relocks.
# logic_cal_fail: a DTC whose range cannot span two periods of I (RV-25); logic_reg_cross: register
# words written mid-track reach the ckdiv domain whole.
run_tb regs           tb_regs           "$T/tb_regs.sv"
run_tb lock_det       tb_lock_det       "$T/tb_lock_det.sv"
run_tb lms_dtc        tb_lms            "$T/tb_lms.sv"
run_tb band_search    tb_band_search    "$T/plant.sv" "$T/plant_bands.sv" "$T/tb_band_search.sv"
run_tb band_search_s85  tb_band_search  "$T/plant.sv" "$T/plant_bands.sv" "$T/tb_band_search.sv" \
  -Ptb_band_search.CU_SCALE=0.85
run_tb band_search_s115 tb_band_search  "$T/plant.sv" "$T/plant_bands.sv" "$T/tb_band_search.sv" \
  -Ptb_band_search.CU_SCALE=1.15
LB=("$T/plant.sv" "$T/plant_bands.sv" "$T/tb_logic.sv")
run_tb logic_reset_lock   tb_logic "${LB[@]}" -DCASE=1
run_tb logic_hop_11_26    tb_logic "${LB[@]}" -DCASE=2
run_tb logic_gear_shift   tb_logic "${LB[@]}" -DCASE=3
run_tb logic_fixed_mode   tb_logic "${LB[@]}" -DCASE=4
run_tb logic_fixed_hop_11 tb_logic "${LB[@]}" -DCASE=4 -DCH_FROM=11
run_tb logic_lol_relock   tb_logic "${LB[@]}" -DCASE=5
run_tb logic_chan_mid_hop tb_logic "${LB[@]}" -DCASE=6
run_tb logic_chan_range   tb_logic "${LB[@]}" -DCASE=7
run_tb logic_lms          tb_logic "${LB[@]}" -DCASE=8
run_tb logic_overrides    tb_logic "${LB[@]}" -DCASE=9
run_tb logic_sat_search   tb_logic "${LB[@]}" -DCASE=10
run_tb logic_start_trap   tb_logic "${LB[@]}" -DCASE=1 -DT_DIV0=1100.0
run_tb logic_cal_fail     tb_logic "${LB[@]}" -DCASE=11
run_tb logic_reg_cross    tb_logic "${LB[@]}" -DCASE=12
# logic_cal_ss_*, logic_cal_ff_*: cold starts on a DTC whose LSB is a corner's (1.43 ps at ss and
# 0.914 ps at ff, the DTC bench's; the register's reset gain is 1.2 ps's), on channels 14, 19 and
# 21, at four first edges of ckdiv (1.1, 4.1, 6.1 and 7.1 ns), each run 1 ms past its first lock:
# the calibration must succeed and lock, once up, must hold (tb_logic case 13). The four runs of a
# case go side by side; the case passes when all four do, and names each run that does not.
run_times() {   # run_times NAME "T_DIV0 ..." [iverilog options...]
  local name=$1 times=$2; shift 2
  wanted "$name" || return 0
  local t line fig="" miss="" n=0
  if ! command -v iverilog >/dev/null || ! command -v vvp >/dev/null; then
    report "$name" FAIL "iverilog/vvp missing"; return
  fi
  for t in $times; do
    ( iverilog -g2012 -s tb_logic -o "$WORK/$name.$t.vvp" "${RTL[@]}" "$COSIM" "${LB[@]}" \
        -DT_DIV0="$t" "$@" && cd "$WORK" && vvp -n "$WORK/$name.$t.vvp" ) >"$WORK/$name.$t.log" 2>&1 &
  done
  wait
  for t in $times; do
    n=$((n + 1))
    line=$(grep -m1 '^RESULT ' "$WORK/$name.$t.log")
    case "$line" in
      "RESULT PASS"*) fig="$fig ${t%.*}ps:$(sed -n 's/.*\(lock_us=[0-9.]*\).*(\(-*[0-9.]* %\)).*/\1,g_err=\2/p' <<<"$line" | tr -d ' ')" ;;
      "RESULT FAIL"*) miss="$miss [T_DIV0 $t: ${line#RESULT FAIL }]" ;;
      *)              miss="$miss [T_DIV0 $t: no result (crash?), see $WORK/$name.$t.log]" ;;
    esac
  done
  if [ -z "$miss" ]; then report "$name" PASS "$n of $n first edges:$fig"
  else                    report "$name" FAIL "$miss"; fi
}
for c in "ss 1.43" "ff 0.914"; do
  set -- $c
  for ch in 14 19 21; do
    run_times logic_cal_$1_ch$ch "1100.0 4100.0 6100.0 7100.0" -DCASE=13 \
      -DDTC_LSB=$2 -DCH=$ch
  done
done
synth_case synth_logic belfry_logic

for name in $SELECT; do     # a case asked for by name and not run is a failure, never a skip
  [[ "$REPORTED" == *" $name "* ]] || report "$name" FAIL "no such case"
done
echo "misses: $missed"
echo "$passed passed, $failed failed"
# the build folder of a run that failed nothing goes (a failing run keeps it for its logs)
if [ "$failed" -eq 0 ] && [ -z "${RTL_WORK:-}" ]; then rm -rf "$WORK"; fi
[ "$failed" -eq 0 ]
