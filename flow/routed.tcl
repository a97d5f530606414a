# Routed phase_update at both flow corners, for flow/phase_update.sh

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(PHASE_UPDATE_SDC)

# wire parasitics as in the flow's final report
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef $::env(RESULTS_DIR)/7_routed.spef
write_spef $spef
read_spef $spef

proc fail {message} {
    puts stderr "routed.tcl: $message"
    exit 1
}

proc slack_ns {side} {
    set slack [sta::worst_slack_cmd $side]
    if {abs($slack) > 1e-6} { fail "no constrained $side path" }
    return [format %.4f [expr {$slack * 1e9}]]
}

# Final count of the detailed router's report, which must agree with its log
proc route_violations {} {
    set report $::env(REPORTS_DIR)/5_route_drc.rpt
    set log $::env(LOG_DIR)/5_2_route.log
    foreach file [list $report $log] {
        if {![file exists $file]} { fail "$file is missing" }
    }
    set channel [open $report]
    set count [regexp -all -line {^\s*violation type:} [read $channel]]
    close $channel
    set channel [open $log]
    set logged [regexp -all -inline -line {Number of violations = (\d+)} [read $channel]]
    close $channel
    if {![llength $logged]} { fail "$log has no violation count" }
    if {[lindex $logged end] != $count} {
        fail "$report lists $count violations and $log ends at [lindex $logged end]"
    }
    return $count
}

# Flags of a written set_timing_derate among options, or all options if none
proc listed {flags options} {
    set chosen [lmap option $options { expr {"-$option" in $flags ? $option : [continue]} }]
    return [expr {[llength $chosen] ? $chosen : $options}]
}

# Smallest early or late derate on cell and net delays, as the timer writes
# its constraints back out
proc derate_pct {} {
    set written $::env(OBJECTS_DIR)/7_routed_readback.sdc
    write_sdc -no_timestamp $written
    set channel [open $written]
    set lines [regexp -all -inline -line {^set_timing_derate .*$} [read $channel]]
    close $channel
    set found {}
    foreach line $lines {
        set flags [lrange $line 1 end-1]
        set value [lindex $line end]
        if {![string is double -strict $value]} continue
        if {"-cell_check" in $flags && "-cell_delay" ni $flags && "-net_delay" ni $flags} continue
        foreach side [listed $flags {early late}] {
            set pct [expr {($side eq "early" ? 1 - $value : $value - 1) * 100}]
            foreach type [listed $flags {cell_delay net_delay}] {
                foreach path [listed $flags {clock data}] {
                    foreach edge [listed $flags {rise fall}] {
                        dict lappend found "$type $side $path $edge" $pct
                    }
                }
            }
        }
    }
    set smallest {}
    foreach type {cell_delay net_delay} {
        foreach side {early late} {
            foreach path {clock data} {
                foreach edge {rise fall} {
                    set key "$type $side $path $edge"
                    if {![dict exists $found $key]} { fail "no $key derate in the design" }
                    lappend smallest [tcl::mathfunc::min {*}[dict get $found $key]]
                }
            }
        }
    }
    return [format %.2f [tcl::mathfunc::min {*}$smallest]]
}

# Clock-to-output arrival of a port's rising or falling edge at the slow
# corner, late (max) or early (min) derated
proc arrival_ps {port edge delay} {
    set ends [find_timing_paths -${edge}_to [get_ports $port] -path_delay $delay -corner slow]
    if {![llength $ends]} { fail "no $edge path to $port" }
    return [expr {[[lindex $ends 0] data_arrival_time] * 1e12}]
}

# Both edges of one element's 24 steering bits, keyed by the deck's bit names
proc element_arrivals {element delay} {
    set arrivals {}
    foreach axis {i q} {
        for {set bit 0} {$bit < 12} {incr bit} {
            set port "steer_$axis\[[expr {12 * $element + $bit}]\]"
            foreach edge {rise fall} {
                dict set arrivals $edge s$axis$bit [arrival_ps $port $edge $delay]
            }
        }
    }
    return $arrivals
}

proc edges {arrivals} {
    return [concat [dict values [dict get $arrivals rise]] [dict values [dict get $arrivals fall]]]
}

set out [open $::env(ROUTED_OUT) w]
switch $::env(ROUTED_MODE) {
    report {
        # latest late edge against earliest early edge, so the spread carries the derate
        set widest 0.0
        for {set element 0} {$element < 4} {incr element} {
            set latest [tcl::mathfunc::max {*}[edges [element_arrivals $element max]]]
            set earliest [tcl::mathfunc::min {*}[edges [element_arrivals $element min]]]
            set widest [expr {max($widest, $latest - $earliest)}]
        }
        puts $out "setup_slack_ns = [slack_ns max]"
        puts $out "hold_slack_ns = [slack_ns min]"
        puts $out "route_violations = [route_violations]"
        puts $out "derate_pct = [derate_pct]"
        puts $out "steer_skew_ps = [format %.1f $widest]"
    }
    skew {
        set arrivals [element_arrivals 0 max]
        set earliest [tcl::mathfunc::min {*}[edges $arrivals]]
        puts $out "* Generated by flow/phase_update.sh (flow/routed.tcl) from build/flow's routed phase_update. Do not edit."
        puts $out "* Element 0's clock-to-output arrivals at the slow corner, each edge after the earliest edge ([format %.1f $earliest] ps)"
        foreach edge {rise fall} {
            dict for {bit arrival} [dict get $arrivals $edge] {
                puts $out [format ".param %s_%s = %.2fp" $edge $bit [expr {$arrival - $earliest}]]
            }
        }
    }
    default { fail "ROUTED_MODE must be report or skew" }
}
close $out
