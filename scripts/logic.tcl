#!/usr/bin/env tclsh
# usage: tclsh scripts/logic.tcl [test] ; writes build/logic/*.vvp for d_cosim

set root [file dirname [file dirname [file normalize [info script]]]]
# ngspice lowers the case of sim_args paths, so every name here stays lower case
set builds {
    alrim_cal_cosim {src/rtl/alrim_cal_cosim.sv src/rtl/alrim_cal.sv}
    alrim_cal_sweep {benches/rtl/alrim_cal_sweep.sv src/rtl/alrim_cal.sv}
}
set tests {
    alrim_cal_tb {tests/alrim_cal_tb.sv src/rtl/alrim_cal.sv}
}

proc compile {root out name sources} {
    set target [file join $out $name.vvp]
    file delete -force $target
    set files {}
    foreach source $sources {
        lappend files [file join $root $source]
    }

    # the wrappers come first and lend their timescale to alrim_cal
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $target {*}$files 2>@1} message]} {
        puts stderr "logic: iverilog failed on $name\n$message"
        exit 1
    }
    if {$message ne ""} {
        puts stderr $message
    }
    if {![file exists $target]} {
        puts stderr "logic: iverilog wrote no $target"
        exit 1
    }
    puts "logic: $name"
    return $target
}

# run as a script, not when a bench sources it for compile
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [file join $root build logic]
    file mkdir $out

    foreach {name sources} $builds {
        compile $root $out $name $sources
    }

    if {[lindex $argv 0] eq "test"} {
        foreach {name sources} $tests {
            set image [compile $root $out $name $sources]
            if {[catch {exec vvp -n $image 2>@1} log]} {
                puts stderr "logic: $name did not run\n$log"
                exit 1
            }
            puts $log
            if {![regexp -line {^PASS$} $log]} {
                puts stderr "logic: $name failed"
                exit 1
            }
        }
    }
}
