#!/usr/bin/env bash
# Power of the routed logic in the locked closed loop. Usage: flow/power.sh NETLIST SPEF WORK
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
NETLIST=$1
SPEF=$2
WORK=$3
: "${PDK_ROOT:?PDK_ROOT is not set}"
LIBDIR=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)
NETLIST=$(cd "$(dirname "$NETLIST")" && pwd)/$(basename "$NETLIST")

# The flops' outputs 0.1 ps late: in a zero-delay run the clock tree's buffers would otherwise
# let a register see its neighbour's new value on the same edge. The plant reads p and f 1 ps
# after ckdiv's rise, so the delay stays well below that.
sed -E -e 's/buf \((Q|Q_N), int_fwire_IQ/buf #0.0001 (\1, int_fwire_IQ/' \
  -e 's|^`timescale 1ns/10ps|`timescale 1ns/1fs|' "$LIBDIR/verilog/sg13g2_stdcell.v" > "$WORK/cells.v"
{ echo '`timescale 1ps/1fs'; cat "$NETLIST"; } > "$WORK/net.v"

iverilog -g2012 -DGATE -DVCD="\"$WORK/closed.vcd\"" -DVCD_START_PS=30000000 \
  -DCSV="\"$WORK/closed_gate.csv\"" -s tb_closed_loop -o "$WORK/gate.vvp" \
  "$ROOT/flow/power_cosim.sv" "$WORK/net.v" "$WORK/cells.v" "$LIBDIR/verilog/sg13g2_udp.v" \
  "$ROOT/tests/rtl/plant.sv" "$ROOT/tests/rtl/tb_closed_loop.sv" > "$WORK/gate_build.log" 2>&1
(cd "$WORK" && vvp -n gate.vvp) > "$WORK/gate_run.log" 2>&1
grep -q '^RESULT PASS' "$WORK/gate_run.log" || {
  echo "power: the routed netlist's closed loop did not lock, see $WORK/gate_run.log" >&2; exit 1; }

RESULTS=$(dirname "$NETLIST") POWER_VCD=$WORK/closed.vcd POWER_SPEF=$SPEF POWER_NETLIST=$NETLIST \
  sta -no_init -exit "$ROOT/flow/power.tcl" > "$WORK/power.log" 2>&1
total_w=$(awk '$1 == "Total" && NF >= 5 {print $5; exit}' "$WORK/power.log")
[ -n "$total_w" ] || { echo "power: no power report, see $WORK/power.log" >&2; exit 1; }
grep -m1 '^RESULT PASS' "$WORK/gate_run.log" >&2
awk -v w="$total_w" 'BEGIN { printf "power_mw = %.4f\n", w * 1000 }'
