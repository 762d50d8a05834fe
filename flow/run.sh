#!/usr/bin/env bash
# The logic's layout on ihp-sg13g2 with its sign-off figures (bench flow)
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
BUILD=${FLOW_BUILD:-$ROOT/build/flow}
CORES=${FLOW_CORES:-4}
: "${PDK_ROOT:?PDK_ROOT is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set}"

export PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2
export RESULTS=$BUILD/results/ihp-sg13g2/belfry_logic/base
export BELFRY_SDC=$ROOT/flow/belfry_logic.sdc
KLAYOUT_TECH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech
STAGES=$BUILD/stages
FIGURES=$BUILD/figures.txt

if [ "${FLOW_KEEP:-0}" != 1 ]; then
  rm -rf "$BUILD"
fi
mkdir -p "$STAGES"
rm -f "$FIGURES" "$STAGES"/*.time
start_all=$(date +%s)

# One stage: name, time-out in minutes, command. Its output goes to stages/NAME.log.
stage() {
  local name=$1 minutes=$2
  shift 2
  local t0=$(date +%s) rc=0
  echo "flow: $name ..." >&2
  timeout --kill-after=30 "${minutes}m" "$@" > "$STAGES/$name.log" 2>&1 || rc=$?
  local took=$(( $(date +%s) - t0 ))
  echo "$took" > "$STAGES/$name.time"
  if [ "$rc" -ne 0 ]; then
    [ "$rc" -eq 124 ] && echo "flow: $name timed out after $minutes min" >&2
    echo "flow: $name failed (exit $rc) after ${took}s, see $STAGES/$name.log" >&2
    exit 1
  fi
  echo "flow: $name done in ${took}s" >&2
}

ORFS=(make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$BUILD" NUM_CORES="$CORES")

# The stock flow
stage synth     15 "${ORFS[@]}" synth
stage floorplan 10 "${ORFS[@]}" floorplan
stage place     20 "${ORFS[@]}" place
stage cts       20 "${ORFS[@]}" cts
stage route     40 "${ORFS[@]}" route
stage finish    20 "${ORFS[@]}" finish

# Timing on the flow's extraction, electrical rules, area
stage figures 10 env FIGURES="$FIGURES" openroad -no_init -threads "$CORES" -exit "$ROOT/flow/figures.tcl"

# LVS netlist from the routed design
export STDCELL_CDL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
export CDL_OUT=$BUILD/belfry_logic.cdl
stage cdl 5 openroad -no_init -exit "$ROOT/flow/cdl.tcl"

# DRC, LVS and power side by side: the DRC's extra rules run on one thread for about 20 minutes
DRC_DIR=$BUILD/drc
LVS_DIR=$BUILD/lvs
stage drc 40 python3 "$KLAYOUT_TECH/drc/run_drc.py" --path="$RESULTS/6_final.gds" \
  --topcell=belfry_logic --run_dir="$DRC_DIR" --mp=2 --density_thr=2 --no_density &
drc_job=$!
stage lvs 40 python3 "$KLAYOUT_TECH/lvs/run_lvs.py" --layout="$RESULTS/6_final.gds" \
  --netlist="$CDL_OUT" --topcell=belfry_logic --run_dir="$LVS_DIR" --run_mode=deep &
lvs_job=$!
stage power 40 bash "$ROOT/flow/power.sh" "$RESULTS/6_final.v" "$RESULTS/6_final.spef" "$BUILD/power" &
power_job=$!
failed=0
for job in $drc_job $lvs_job $power_job; do
  wait "$job" || failed=1
done
[ "$failed" -eq 0 ] || exit 1

# DRC: main and extra rules; density belongs to the chip's fill
grep -q 'Total DRC Run time' "$STAGES/drc.log" || { echo "flow: drc did not finish" >&2; exit 1; }
ls "$DRC_DIR"/*.lyrdb > /dev/null 2>&1 || { echo "flow: drc wrote no report" >&2; exit 1; }
drc_count=$(cat "$DRC_DIR"/*.lyrdb | { grep -o '<item>' || true; } | wc -l)

# LVS
lvsdb=$(ls "$LVS_DIR"/*.lvsdb 2>/dev/null | head -1)
[ -n "$lvsdb" ] || { echo "flow: lvs wrote no database" >&2; exit 1; }
if grep -q 'Congratulations! Netlists match' "$STAGES/lvs.log"; then
  lvs_count=0
elif grep -q "Netlists don't match" "$STAGES/lvs.log"; then
  lvs_count=$(python3 "$ROOT/flow/lvs_count.py" "$lvsdb")
  [ "$lvs_count" -gt 0 ] || lvs_count=1
else
  echo "flow: lvs gave no verdict" >&2
  exit 1
fi

# Power
power_line=$(grep -E '^power_mw = [0-9]+(\.[0-9]+)?$' "$STAGES/power.log" || true)
[ -n "$power_line" ] || { echo "flow: power printed no figure" >&2; exit 1; }

# Figures, each checked before it is printed
[ -s "$FIGURES" ] || { echo "flow: no figures from OpenROAD" >&2; exit 1; }
for name in setup_slack_ns hold_slack_ns electrical_violations area_um2 cells; do
  grep -qE "^$name = -?[0-9]+(\.[0-9]+)?$" "$FIGURES" || {
    echo "flow: $name missing or unreadable in $FIGURES" >&2; exit 1; }
done
cat "$FIGURES"
echo "drc_violations = $drc_count"
echo "lvs_mismatches = $lvs_count"
echo "$power_line"

# Stage times
for f in "$STAGES"/*.time; do
  echo "flow: $(basename "$f" .time) took $(cat "$f")s" >&2
done
echo "flow: all stages $(( $(date +%s) - start_all ))s" >&2
