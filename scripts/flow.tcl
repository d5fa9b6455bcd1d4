# usage: tclsh scripts/flow.tcl ; works in $SIGNOFF_DIR under signoff, else in build/flow
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set config [file join $root flow alrim_cal config.mk]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# last integer that a pattern captures in a text
proc last_count {text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} {
        fail "no line gives $what"
    }
    set count [lindex $matches end]
    if {![string is integer -strict $count]} {
        fail "$what reads '$count'"
    }
    return $count
}

proc metric {metrics key} {
    if {![dict exists $metrics $key]} {
        fail "the flow's metrics have no $key"
    }
    set value [dict get $metrics $key]
    if {![string is integer -strict $value]} {
        fail "$key reads '$value'"
    }
    return $value
}

if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not name the OpenROAD flow"
}
file mkdir $work
cd $work
set make [list make -s -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$work]

# flow folders
if {[catch {exec {*}$make print-RESULTS_DIR print-LOG_DIR print-REPORTS_DIR print-OBJECTS_DIR \
        print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} printed]} {
    fail "the flow did not read its configuration\n$printed"
}
foreach name {RESULTS_DIR LOG_DIR REPORTS_DIR OBJECTS_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![regexp -line "^$name: *(\\S.*?)\\s*$" $printed -> value]} {
        fail "the flow printed no $name"
    }
    set flow($name) $value
}

# the flow, from an empty work folder
foreach name {RESULTS_DIR LOG_DIR REPORTS_DIR OBJECTS_DIR} {
    file delete -force $flow($name)
}
set started [clock seconds]
if {[catch {exec {*}$make >& [file join $work flow.log]}]} {
    fail "the flow failed, see [file join $work flow.log]"
}
puts "flow: ran in [expr {[clock seconds] - $started}] s, log in [file join $work flow.log]"

# routing violations
# The route log and 5_2_route.json must agree on both counts. The flow runs
# no KLayout DRC on a lone block, so none is counted.
set route_log [read_text [file join $flow(LOG_DIR) 5_2_route.log]]
set route_metrics [json::json2dict [read_text [file join $flow(LOG_DIR) 5_2_route.json]]]
set drc [last_count $route_log {Number of violations = (\d+)\.} "the router's DRC count"]
set antenna [last_count $route_log {ANT-0002\] Found (\d+) net violations} "the antenna check"]
if {$drc != [metric $route_metrics detailedroute__route__drc_errors]} {
    fail "the route log and 5_2_route.json disagree on the DRC count"
}
if {$antenna != [metric $route_metrics detailedroute__antenna__violating__nets]} {
    fail "the route log and 5_2_route.json disagree on the antenna count"
}

# timing, one corner a run
# The flow's own reports hold both Liberty corners in one session and give
# only the worst of them, so each corner is timed alone on the routed design
# and the flow's SPEF (one nominal RC, the only extraction that it writes).
set odb [file join $flow(RESULTS_DIR) 6_final.odb]
set sdc [file join $flow(RESULTS_DIR) 6_final.sdc]
set spef [file join $flow(RESULTS_DIR) 6_final.spef]
foreach path [list $odb $sdc $spef] {
    if {![file isfile $path]} {
        fail "the flow wrote no $path"
    }
}

set sta_template {
foreach library {%LIBRARIES%} {
    read_liberty $library
}
read_db {%ODB%}
read_sdc {%SDC%}
read_spef {%SPEF%}
set_propagated_clock [all_clocks]

report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# rst_n is a false path and has no input delay
if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops \
        -generated_clocks -no_output_delay]} {
    error "constraints incomplete"
}
puts "corner setup [sta::worst_slack -max]"
puts "corner hold [sta::worst_slack -min]"
puts "corner limits [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
        + [sta::max_fanout_violation_count]}]"
}

set setup Inf
set hold Inf
set limit_total 0
foreach corner {slow fast} libraries [list $flow(SLOW_LIB_FILES) $flow(FAST_LIB_FILES)] {
    set script [file join $work sta_$corner.tcl]
    set log [file join $work sta_$corner.log]
    set channel [open $script w]
    puts $channel [string map [list %LIBRARIES% $libraries %ODB% $odb %SDC% $sdc %SPEF% $spef] $sta_template]
    close $channel

    if {[catch {exec openroad -no_init -exit -threads 2 $script >& $log}]} {
        fail "timing at the $corner corner failed, see $log"
    }
    set text [read_text $log]
    foreach check {setup hold} {
        if {![regexp -line "^corner $check (\\S+)\\s*$" $text -> value]
                || ![string is double -strict $value] || abs($value) > 1e6} {
            fail "no finite $check slack at the $corner corner in $log"
        }
        set slack($corner,$check) $value
    }
    set limits [last_count $text {^corner limits (\d+)\s*$} "the $corner corner's limit checks"]
    puts [format "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns, %d slew, capacitance or fanout violations" \
        $corner $slack($corner,setup) $slack($corner,hold) $limits]

    set setup [expr {min($setup, $slack($corner,setup))}]
    set hold [expr {min($hold, $slack($corner,hold))}]
    incr limit_total $limits
}

# Violations are the detailed router's DRC count after its last iteration,
# the nets that break the antenna rule after the last repair, and the slew,
# capacitance and fanout limits broken at each corner.
puts [format "flow: %d router DRC violations, %d antenna nets" $drc $antenna]
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "violations = [expr {$drc + $antenna + $limit_total}]"
