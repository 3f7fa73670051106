# Soard decoder corner timing

# Load the routed block at one corner
read_liberty $::env(SOARD_LIB)
read_db $::env(SOARD_ODB)
read_spef $::env(SOARD_SPEF)

# Read the constraints on the built tree
set ::clock_tree_built 1
read_sdc $::env(SOARD_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

# Refuse a corner with nothing timed
# OpenSTA gives an infinite slack when no path is constrained, which would read as a pass.
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
    if {abs($slack) > 1e6} {
        puts "sta: no constrained path at this corner"
        exit 1
    }
}
puts [format "sta: setup slack %.4f ns" $setup]
puts [format "sta: hold slack %.4f ns" $hold]

# Count unrouted signal nets
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "sta: unrouted nets $unrouted"
