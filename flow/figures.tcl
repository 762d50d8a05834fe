# Figures of the routed logic on the flow's OpenRCX extraction
set platform $::env(PLATFORM_DIR)
set results $::env(RESULTS)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(BELFRY_SDC)
set_propagated_clock [all_clocks]

# Constraints
check_setup -verbose

# Timing
report_checks -path_delay max -corner slow -group_path_count 5 -digits 3 -fields {slew cap fanout}
report_checks -path_delay min -corner fast -group_path_count 5 -digits 3 -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
set setup [worst_slack -max -corner slow]
set hold [worst_slack -min -corner fast]

# Electrical rules, at both corners
set slew_count [sta::max_slew_violation_count]
set cap_count [sta::max_capacitance_violation_count]
set fanout_count [sta::max_fanout_violation_count]
puts "max slew $slew_count, max capacitance $cap_count, max fanout $fanout_count"

# Cells without fill
set area 0.0
set cells 0
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_SPACER"} continue
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  incr cells
}

set out [open $::env(FIGURES) w]
puts $out [format "setup_slack_ns = %.4f" $setup]
puts $out [format "hold_slack_ns = %.4f" $hold]
puts $out "electrical_violations = [expr {$slew_count + $cap_count + $fanout_count}]"
puts $out [format "area_um2 = %.1f" $area]
puts $out "cells = $cells"
close $out
