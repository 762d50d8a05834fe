# The routed netlist as CDL over the kit's cell netlists, for LVS
read_db $::env(RESULTS)/6_final.odb
write_cdl -masters $::env(STDCELL_CDL) $::env(CDL_OUT)
