set results $::env(RESULTS)
set logs [string map {/results/ /logs/} $results]
set corners {slow sky130_fd_sc_hd__ss_n40C_1v60.lib fast sky130_fd_sc_hd__ff_100C_1v95.lib}

proc figure {name value} {
    if {![string is double -strict $value]} { error "$name: no number in '$value'" }
    puts "FIGURE $name = $value"
}

# timing at the one corner named by CORNER, as sign-off reads it
# The SPEF is the flow's own OpenRCX extraction at nominal RC, taken at both corners.
set corner $::env(CORNER)
puts "=== corner $corner"
read_db $results/6_final.odb
read_liberty $::env(LIBERTY_DIR)/[dict get $corners $corner]
set ::clock_tree_built 1
read_sdc $::env(ARLEM_ROOT)/flow/arlem_sequencer.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_design_area
puts "cells [llength [get_cells *]]"
puts "slew violations [sta::max_slew_violation_count] capacitance violations [sta::max_capacitance_violation_count]"

# detailed router's final count
set log [open $logs/5_2_route.log]
set routed ""
foreach line [split [read $log] "\n"] {
    if {[regexp {DRT-0199\]\s+Number of violations = (\d+)} $line -> count]} { set routed $count }
}
close $log
if {$routed eq ""} { error "no violation count in $logs/5_2_route.log" }

# flops that take BIT, through any buffers the flow put in front of them
set takers {}
foreach path_end [find_timing_paths -from [get_ports bit_in] -path_delay max \
        -group_path_count 1000 -endpoint_path_count 1 -unique_paths_to_endpoint] {
    set pin [$path_end pin]
    if {[$pin is_top_level_port]} { error "bit_in reaches the port [get_full_name $pin]" }
    lappend takers [get_full_name [$pin instance]]
}
set takers [lsort -unique $takers]
puts "bit_in is taken by: $takers"

figure setup_slack_ns [format %.3f [worst_slack -max]]
figure hold_slack_ns [format %.3f [worst_slack -min]]
figure route_violations $routed
figure bit_in_flops [llength $takers]
