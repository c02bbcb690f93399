# Routed timing at one corner: its Liberty alone, the routed parasitics, 5% derates
read_liberty $::env(GLACOL_LIBERTY)
read_db $::env(GLACOL_ODB)
read_spef $::env(GLACOL_SPEF)

set ::clock_tree_built 1
read_sdc $::env(GLACOL_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 4

# nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted nets: $unrouted"
