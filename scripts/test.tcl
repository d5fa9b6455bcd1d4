#!/usr/bin/env tclsh
# unit tests, then signoff on every configuration, then the open items

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0

# unit tests
foreach test [lsort [glob -directory tests *.test]] {
    set status [catch {exec tclsh $test 2>@1} log]
    puts $log
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $log -> total pass skip fail]} {
        puts "test: [file tail $test] printed no summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
        puts "test: [file tail $test] skipped $skip"
        incr failed $skip
    }
}

# logic self-test in Icarus
if {[catch {exec tclsh scripts/logic.tcl test 2>@1} log]} {
    puts $log
    incr failed
} else {
    puts $log
    incr passed
}

# the specification's own two layout rules on the drawn core
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
if {[catch {exec $python scripts/layout_rules.py build/layout/alrim_core.gds 2>@1} log]} {
    puts $log
    puts "test: layout rules on alrim_core failed"
    incr failed
} else {
    puts $log
    incr passed
}

# the kit's antenna rules on the drawn core, which signoff leaves out
if {[catch {exec make -s antenna 2>@1} log]} {
    puts $log
    puts "test: antenna rules on alrim_core failed"
    incr failed
} else {
    puts $log
    incr passed
}

# signoff, each configuration whole, side by side
proc collect {channel} {
    append ::run_output($channel) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set ::run_status($channel) [catch {close $channel}]
        incr ::running -1
    }
}

set running 0
set channels {}
foreach config [lsort [glob -directory signoff *.toml]] {
    if {[string match *.limits.toml $config]} {
        continue
    }
    set channel [open "|signoff run $config -j 8 2>@1" r]
    fconfigure $channel -blocking 0
    set run_output($channel) ""
    fileevent $channel readable [list collect $channel]
    lappend channels $config $channel
    incr running
}
while {$running > 0} {
    vwait running
}

foreach {config channel} $channels {
    puts $run_output($channel)
    set verdict [lindex [split [string trim $run_output($channel)] \n] end]
    if {$run_status($channel) || ![regexp {^SIGNOFF (PASS|OPEN)\M} $verdict]} {
        puts "test: [file tail $config] ended with '$verdict'"
        incr failed
    } else {
        incr passed
    }
}

# open items
puts "\nsignoff/pending:"
puts [string trim [read [set handle [open signoff/pending]]][close $handle]]

puts "\n$passed passed, $failed failed"
exit [expr {$failed > 0}]
