# final timing of the routed decoder, at both corners with the parasitics of the routed design

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(DECODER_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

proc worst_path {delay args} {
    set paths [find_timing_paths {*}$args -path_delay $delay -group_path_count 1 -sort_by_slack]
    if {[llength $paths] == 0} {
        error "no $delay path for $args"
    }
    return [lindex $paths 0]
}

proc arrival {path} {
    return [get_property [lindex [get_property $path points] end] arrival]
}

set figures [open $::env(DECODER_FIGURES) w]
proc figure {name value} {
    puts $::figures [format "%s = %.4f" $name $value]
}

# slack over both corners
figure setup_slack_ns [worst_slack -max]
figure hold_slack_ns [worst_slack -min]

# what code needs at clk: the datasheet figure less its slack
set code [get_ports {code[*]}]
figure code_setup_ns [expr {$code_setup - [get_property [worst_path max -from $code] slack]}]
figure code_hold_ns [expr {$code_hold - [get_property [worst_path min -from $code] slack]}]

# outputs after the ck edge at the clk port, so less the source latency that each path took
figure output_latest_ns [expr {[arrival [worst_path max -to [all_outputs]]] - $clock_delay_max}]
figure output_earliest_ns [expr {[arrival [worst_path min -to [all_outputs]]] - $clock_delay_min}]

# logic cells, and signal nets left without wires
set cells 0
set unrouted 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE" && ![string match *decap* [$master getName]]} {
        incr cells
    }
}
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] eq "SIGNAL" && [$net getITermCount] + [$net getBTermCount] > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts $figures "cells = $cells"
puts $figures "unrouted_nets = $unrouted"
close $figures

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -violators
