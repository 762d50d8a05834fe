#!/usr/bin/env bash
# flow/logic_power.sh: power of belfry-synth's logic at 100 MHz, from gate-level activity.
#
# Method:
#  1. Yosys (read_slang) synthesises belfry_cosim (belfry_logic inside) with the closed-loop case's parameters
#     (channel 18, FINE 24, KP 9830, KI 617) onto the kit's standard cells
#     (sg13g2_stdcell_typ_1p20V_25C.lib: dfflibmap, abc, tie cells) and writes a netlist.
#  2. Icarus runs the closed-loop case (tests/rtl/tb_closed_loop.sv, behavioural DCO, divider,
#     DTC and sampler) on that netlist with the kit's Verilog cell models, zero delay (no
#     glitches counted), and dumps a VCD of the netlist over the locked part of the run, 30 to
#     40 us: tracking at 2.44 GHz with ckref and ckdiv at 100 MHz. The run must still lock.
#  3. OpenSTA reads the liberty and the netlist, declares ckref (din[0]) and ckdiv (din[1]) as
#     10 ns clocks, annotates every net's activity from the VCD (read_vcd) and reports power:
#     internal + switching (the netlist's pin loads, no wires: pre-layout) + leakage, at tt.
# Prints logic_power_mw = X. Usage: flow/logic_power.sh [WORK_FOLDER] (default $LOGIC_POWER_WORK,
# else /tmp/work_rtl/power); nothing is written inside the repository.
set -eu
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${1:-${LOGIC_POWER_WORK:-/tmp/work_rtl/power}}
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)
export TMPDIR=${TMPDIR:-/tmp}
: "${PDK_ROOT:?PDK_ROOT is not set}"
LIBDIR=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB=$LIBDIR/lib/sg13g2_stdcell_typ_1p20V_25C.lib
for t in yosys iverilog vvp sta; do
  command -v $t >/dev/null || { echo "logic_power: $t missing" >&2; exit 1; }
done
[ -f "$LIB" ] || { echo "logic_power: $LIB missing" >&2; exit 1; }

# 1. synthesis
yosys -q -l "$WORK/synth.log" -p "
  read_slang -G FINE=24 -G FRAC=26214 -G KP=9830 -G KI=617 $ROOT/rtl/*.sv $ROOT/benches/belfry_cosim.sv --top belfry_cosim
  synth -top belfry_cosim -flatten
  dfflibmap -liberty $LIB
  abc -liberty $LIB
  opt_clean
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  setundef -zero
  opt_clean -purge
  stat -liberty $LIB
  write_verilog -noattr -noexpr $WORK/belfry_cosim_net.v
"
{ echo '`timescale 1ps/1fs'; cat "$WORK/belfry_cosim_net.v"; } > "$WORK/net.v"
area=$(grep -E 'Chip area' "$WORK/synth.log" | tail -1 | awk '{print $NF}')

# 2. gate-level closed loop with a VCD of the locked part
iverilog -g2012 -DGATE -DVCD="\"$WORK/closed.vcd\"" -DVCD_START_PS=30000000 \
  -DCSV="\"$WORK/closed_gate.csv\"" -s tb_closed_loop -o "$WORK/gate.vvp" \
  "$WORK/net.v" "$LIBDIR/verilog/sg13g2_stdcell.v" "$LIBDIR/verilog/sg13g2_udp.v" \
  "$ROOT/tests/rtl/plant.sv" "$ROOT/tests/rtl/tb_closed_loop.sv" > "$WORK/gate_build.log" 2>&1
(cd "$WORK" && vvp -n gate.vvp) > "$WORK/gate_run.log" 2>&1
grep -q '^RESULT PASS' "$WORK/gate_run.log" || {
  echo "logic_power: the gate-level closed loop did not lock, see $WORK/gate_run.log" >&2; exit 1; }

# 3. power from the VCD's activity
cat > "$WORK/power.tcl" <<TCL
read_liberty $LIB
read_verilog $WORK/belfry_cosim_net.v
link_design belfry_cosim
create_clock -name ckref -period 10 [get_ports {din[0]}]
create_clock -name ckdiv -period 10 [get_ports {din[1]}]
set_clock_groups -asynchronous -group ckref -group ckdiv
read_vcd -scope tb_closed_loop/dut $WORK/closed.vcd
report_power
exit
TCL
sta -no_init -exit "$WORK/power.tcl" > "$WORK/power.log" 2>&1 || true
total_w=$(awk '$1 == "Total" && NF >= 5 {print $5; exit}' "$WORK/power.log")
[ -n "$total_w" ] || { echo "logic_power: no power report, see $WORK/power.log" >&2; exit 1; }
lock=$(grep -m1 '^RESULT PASS' "$WORK/gate_run.log" | sed 's/.*lock_time_us=\([0-9.]*\).*/\1/')
echo "gate_level_lock_time_us = $lock"
echo "cell_area_um2 = $area"
awk -v w="$total_w" 'BEGIN { printf "logic_power_mw = %.4f\n", w * 1000 }'
