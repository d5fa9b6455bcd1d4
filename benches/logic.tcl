#!/usr/bin/env tclsh
# logic bench: run by signoff once, in the project's root

set root [pwd]
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "logic: SIGNOFF_DIR is not set"
    exit 1
}
set dir $env(SIGNOFF_DIR)
file mkdir $dir

set model benches/rtl/alrim_cal_analog.sv
set logic src/rtl/alrim_cal.sv

# testbench, sources, and the totals that it must print
set runs [list \
    alrim_cal_bench [list benches/rtl/alrim_cal_bench.sv $model $logic] {checks failures} \
    alrim_cal_reset [list benches/rtl/alrim_cal_reset.sv $model $logic] {sampled_edges unknown_outputs}]

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

source [file join $root scripts logic.tcl]

proc simulate {name sources} {
    global root dir
    set image [compile $root $dir $name $sources]
    set status [catch {exec vvp -n $image 2>@1} log]
    spit [file join $dir $name.log] $log
    if {$status} {
        puts stderr "logic: vvp failed on $name\n$log"
        exit 1
    }
    return $log
}

set figures {}
foreach {name sources totals} $runs {
    set log [simulate $name $sources]

    # failure lines go to stderr, so that only totals reach the figures
    foreach line [split $log \n] {
        if {[string match FAIL* $line]} {
            puts stderr "$name: $line"
        }
    }
    foreach total $totals {
        set found [regexp -all -line -inline "^$total = (\\d+)\$" $log]
        if {[llength $found] != 2} {
            puts stderr "logic: $name printed [expr {[llength $found] / 2}] lines of $total, not one"
            exit 1
        }
        dict set figures $total [lindex $found 1]
    }
}

foreach name {checks sampled_edges} {
    if {[dict get $figures $name] == 0} {
        puts stderr "logic: $name is 0, so nothing was checked"
        exit 1
    }
}

foreach name {failures unknown_outputs checks sampled_edges} {
    puts "$name = [dict get $figures $name]"
}
