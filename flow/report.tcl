# Routed design figures
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
# Load the routed design with its extraction, or the globally routed one with estimated wires
if {$::env(JDQ_STAGE) eq "route"} {
    read_db $::env(JDQ_RESULTS)/6_final.odb
    read_spef $::env(JDQ_RESULTS)/6_final.spef
} else {
    read_db $::env(JDQ_RESULTS)/5_1_grt.odb
    source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
}

# Read the SDC as the repair did, with the tree built
set ::clock_tree_built 1
source $::env(JDQ_SDC)
set_propagated_clock [all_clocks]
if {$::env(JDQ_STAGE) ne "route"} {
    estimate_parasitics -global_routing
}

# Report the worst slack at each corner
foreach corner {slow fast} {
    puts "setup_$corner = [format %.4f [worst_slack -max -corner $corner]]"
    puts "hold_$corner = [format %.4f [worst_slack -min -corner $corner]]"
}
foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}
check_setup -verbose

# Count antenna violations of the routed design
if {$::env(JDQ_STAGE) eq "route"} {
    puts "antennas = [check_antennas]"
}

# Count cells and their area, fill, decap and well taps aside
set block [ord::get_db_block]
set micron [[$block getDb] getDbuPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP" || [string match *__decap_* [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts "cells = $cells"
puts "area = [format %.1f $area]"
