#!/usr/bin/env tclsh
# .noise dumps of the technique bench, summed by element group
# Core devices are grouped by the nets that they touch in the run's netlist, because extraction renumbers them.

proc fail {message} {
    puts stderr "technique_noise: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# name = value lines of an ngspice print; names of sub-contributions may hold spaces
proc read_noise {path} {
    set values [dict create]
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S.*?)\s+=\s+(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            fail "unparsed line in $path: $line"
        }
        if {$value != $value || abs($value) == Inf} {
            fail "not a finite number in $path: $line"
        }
        dict set values [string tolower $name] $value
    }
    if {![dict exists $values onoise_spectrum]} {
        fail "$path has no onoise_spectrum"
    }
    return $values
}

# devices of the core subcircuit, by lower-case instance name
proc core_groups {path} {
    set lines {}
    foreach line [split [read_text $path] "\n"] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set groups [dict create]
    foreach line $lines {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "alrim_core"} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            return $groups
        }
        if {![regexp {^[a-z]} [lindex $words 0]]} {
            continue
        }
        set terminals {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                lappend terminals $word
            }
        }
        set model [lindex $terminals end]
        set nets [lrange $terminals 0 end-1]
        dict set groups [lindex $words 0] [core_group $model $nets]
    }
    fail "no complete alrim_core subcircuit in $path"
}

proc core_group {model nets} {
    lassign $nets drain gate source
    set channel [lsort [list $drain $source]]
    if {$model eq "sg13_lv_nmos" && $gate eq "gate" && $channel eq {out vss}} {
        return nmos
    }
    if {$model eq "sg13_lv_pmos" && $gate eq "gp" && $channel eq {out vdd}} {
        return pmos
    }
    # the drawn feedback resistor is segments in series, and it is the core's only rppd
    if {$model eq "rppd"} {
        return feedback
    }
    foreach net $nets {
        if {$net in {gp vbp fast fast_b}} {
            return pmos_bias
        }
    }
    foreach net $nets {
        if {[regexp {^(rf_in|[bg][0-3]|mid[0-3])$} $net] || ($model eq "cap_cmim" && $net eq "gate")} {
            return input_network
        }
    }
    return core_other
}

proc element_group {name core} {
    set element [string range $name [string length onoise_] end]
    set path [split $element .]
    if {[llength $path] == 1} {
        if {$element eq "rext"} {
            return coil
        }
        return other
    }
    set instance [lindex $path 1]
    switch -glob -- $instance {
        xcore {
            set device [lindex $path 2]
            if {![dict exists $core $device]} {
                fail "noise of $element but no device $device in the core netlist"
            }
            return [dict get $core $device]
        }
        xbuffer {
            if {[lindex $path 2] eq "xrl"} {
                return buffer_load
            }
            return buffer_follower
        }
        xbias {return bias}
        xdetector {return detector}
        xbuf* {return drivers}
        default {return other}
    }
}

# sums of squares by group, over device totals only
proc group_power {values core} {
    set names [lsearch -all -inline -glob [dict keys $values] onoise_*]
    set power [dict create]
    foreach group {coil feedback nmos pmos pmos_bias input_network core_other buffer_load buffer_follower bias drivers detector other} {
        dict set power $group 0.0
    }
    foreach name $names {
        if {$name eq "onoise_spectrum" || [string first " " $name] >= 0} {
            continue
        }
        set part 0
        foreach other $names {
            if {$other ne $name && [string match "${other}_*" $name]} {
                set part 1
                break
            }
        }
        if {$part} {
            continue
        }
        set group [element_group $name $core]
        dict set power $group [expr {[dict get $power $group] + [dict get $values $name]**2}]
    }

    set sum 0.0
    dict for {group value} $power {
        set sum [expr {$sum + $value}]
    }
    set total [expr {[dict get $values onoise_spectrum]**2}]
    if {abs($sum/$total - 1) > 1e-3} {
        fail [format "groups sum to %.4g of the total output noise" [expr {$sum/$total}]]
    }
    return $power
}

if {$argc == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    fail "no run folder: give one or set SIGNOFF_DIR"
}
set core [core_groups [file join $folder cells.spice]]

# in use, against the 290 K antenna's noise through the gain, and with gate and output held
set values [read_noise [file join $folder technique_noise.txt]]
set held [read_noise [file join $folder technique_noise_held.txt]]
if {![dict exists $values noise_ref]} {
    fail "technique_noise.txt has no noise_ref"
}
if {![dict exists $held rsense_ohm]} {
    fail "technique_noise_held.txt has no rsense_ohm"
}
set power [group_power $values $core]
set held_power [group_power $held $core]

# each group's share of the noise factor, then each channel's short-circuit drain noise in pA per root hertz
set reference [dict get $values noise_ref]
dict for {group value} $power {
    puts [format "f_%s = %.6g" $group [expr {$value/$reference}]]
}
foreach group {nmos pmos} {
    puts [format "in_%s_pa = %.6g" $group [expr {sqrt([dict get $held_power $group])/[dict get $held rsense_ohm]*1e12}]]
}
