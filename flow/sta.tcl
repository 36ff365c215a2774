source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
report_parasitic_annotation

set report [open $::env(REPORTS_DIR)/7_flow_sta.rpt w]

# slack per library
foreach corner $::env(CORNERS) {
    puts $report "setup $corner [sta::worst_slack -corner $corner -max]"
    puts $report "hold $corner [sta::worst_slack -corner $corner -min]"
}
puts $report "period [get_property [get_clocks clk] period]"

# the worst path of a check, as its corner, edges, pins and delay from its startpoint
proc worst_path {min_max args} {
    set path_end [lindex [find_timing_paths -path_delay $min_max -group_path_count 1 -sort_by_slack {*}$args] 0]
    if {$path_end eq ""} { error "no $min_max path" }
    set path [$path_end path]
    set start [$path start_path]
    if {![regexp {^\S+ (\S+) ([v^])} [$path tag] -> corner end_edge]
        || ![regexp {^\S+ \S+ ([v^])} [$start tag] -> start_edge]} {
        error "unread path tag [$path tag]"
    }
    set pins {}
    foreach pin [lreverse [$path pins]] { lappend pins [get_full_name $pin] }
    return [list $corner $start_edge $end_edge $pins [expr {([$path arrival] - [$start arrival]) * 1e9}]]
}

# the same pins and edges, timed again
proc same_path {min_max corner start_edge end_edge pins} {
    set from [expr {$start_edge eq "^" ? "-rise_from" : "-fall_from"}]
    set to [expr {$end_edge eq "^" ? "-rise_to" : "-fall_to"}]
    set through {}
    foreach pin [lrange $pins 1 end-1] { lappend through -through [get_pins $pin] }
    set first [lindex $pins 0]
    set last [lindex $pins end]
    set from_object [expr {[llength [get_ports -quiet $first]] ? [get_ports $first] : [get_pins $first]}]
    set to_object [expr {[llength [get_ports -quiet $last]] ? [get_ports $last] : [get_pins $last]}]
    set found [worst_path $min_max -scenes $corner $from $from_object {*}$through $to $to_object]
    if {[lindex $found 3] ne $pins} { error "path through [join $pins] not found again" }
    return [lindex $found 4]
}

# derate, with and without
set late [worst_path max]
set early [worst_path min]
unset_timing_derate
foreach {side min_max record} [list late max $late early min $early] {
    lassign $record corner start_edge end_edge pins delay
    set plain [same_path $min_max $corner $start_edge $end_edge $pins]
    puts $report "$side $corner $delay $plain [lindex $pins 0] [lindex $pins end]"
}
close $report
