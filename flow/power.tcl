# Power of the routed logic at the typical Liberty, extracted wires, activity of the locked run
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $::env(POWER_NETLIST)
link_design belfry_logic
if {$::env(POWER_SPEF) ne "none"} { read_spef $::env(POWER_SPEF) }

# In lock both clocks run at 100 MHz
create_clock -name ckref -period 10.0 [get_ports ckref]
create_clock -name ckdiv -period 10.0 [get_ports ckdiv]
set_clock_groups -asynchronous -group ckref -group ckdiv
set_propagated_clock [all_clocks]
set_load 0.010 [all_outputs]

read_vcd -scope tb_closed_loop/dut/dut $::env(POWER_VCD)
report_activity_annotation
report_power
