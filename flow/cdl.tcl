# The routed netlist for LVS: the kit's cell subcircuits, then the top as CDL
read_db $::env(RESULTS)/6_final.odb
write_cdl -masters $::env(STDCELL_CDL) $::env(CDL_OUT).top

set out [open $::env(CDL_OUT) w]
foreach part [list $::env(STDCELL_CDL) $::env(CDL_OUT).top] {
  set in [open $part]
  puts $out [read $in]
  close $in
}
close $out
