# figures printed by ngspice as "name = value", and the calibration arithmetic on them

namespace eval measure {}

proc measure::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            dict lappend found [string tolower $name] $value
        }
    }
    return $found
}

proc measure::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$what is not a finite number: '$value'"
    }
    return [expr {double($value)}]
}

# the last value printed under a name
proc measure::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure '$name' was printed"
    }
    return [number [lindex [dict get $figures $name] end] $name]
}

# gain of the best code less the gain of the chosen one
proc measure::shortfall {gains chosen} {
    if {[llength $gains] != 16} {
        error "a sweep has 16 gains, not [llength $gains]"
    }
    if {![string is integer -strict $chosen] || $chosen < 0 || $chosen > 15} {
        error "the chosen code '$chosen' is not 0 to 15"
    }
    set best -Inf
    foreach gain $gains {
        set best [expr {max($best, [number $gain "a swept gain"])}]
    }
    return [expr {$best - [lindex $gains $chosen]}]
}

# least-squares slope of y on x
proc measure::slope {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "a slope needs two or more pairs"
    }
    set n [llength $xs]
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + [number $x x]}]
        set sum_y [expr {$sum_y + [number $y y]}]
    }
    set mean_x [expr {$sum_x / $n}]
    set mean_y [expr {$sum_y / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "x does not vary, so the slope is undefined"
    }
    return [expr {$sxy / $sxx}]
}

# a code from four logic levels, most significant first
proc measure::code {levels threshold} {
    if {[llength $levels] != 4} {
        error "a code has four bits, not [llength $levels]"
    }
    set code 0
    foreach level $levels {
        set code [expr {2 * $code + ([number $level "a code bit"] > $threshold)}]
    }
    return $code
}

# amplitude of a tone of known frequency, by least squares on the simulator's own time points,
# with an offset and a linear drift fitted beside it, so that uneven steps and a settling level do not bias it
proc measure::tone_amplitude {times values frequency} {
    if {[llength $times] != [llength $values] || [llength $times] < 8} {
        error "a tone fit needs eight or more pairs of time and value"
    }
    set omega [expr {2 * acos(-1) * [number $frequency frequency]}]
    set origin [number [lindex $times 0] time]
    set normal [lrepeat 4 [lrepeat 5 0.0]]
    foreach time $times value $values {
        set t [expr {[number $time time] - $origin}]
        set v [number $value value]
        set basis [list 1.0 $t [expr {cos($omega * $t)}] [expr {sin($omega * $t)}]]
        for {set i 0} {$i < 4} {incr i} {
            for {set j 0} {$j < 4} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
            lset normal $i 4 [expr {[lindex $normal $i 4] + [lindex $basis $i] * $v}]
        }
    }
    set solution [solve $normal]
    return [expr {hypot([lindex $solution 2], [lindex $solution 3])}]
}

# gaussian elimination with partial pivoting on an augmented matrix
proc measure::solve {augmented} {
    set n [llength $augmented]
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $augmented $row $column]) > abs([lindex $augmented $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $augmented $pivot $column] == 0} {
            error "the fit is singular: the points do not span the tone"
        }
        set swap [lindex $augmented $pivot]
        lset augmented $pivot [lindex $augmented $column]
        lset augmented $column $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $augmented $row $column] / [lindex $augmented $column $column]}]
            for {set k $column} {$k <= $n} {incr k} {
                lset augmented $row $k [expr {[lindex $augmented $row $k] - $factor * [lindex $augmented $column $k]}]
            }
        }
    }
    set solution {}
    for {set row 0} {$row < $n} {incr row} {
        lappend solution [expr {[lindex $augmented $row $n] / [lindex $augmented $row $row]}]
    }
    return $solution
}

# time and value columns that ngspice's wrdata writes, between two times
proc measure::window {text from to} {
    set times {}
    set values {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "a wrdata line has two columns: '$line'"
        }
        lassign $line time value
        set time [number $time time]
        if {$time >= $from && $time <= $to} {
            lappend times $time
            lappend values [number $value value]
        }
    }
    return [list $times $values]
}

# trapezoid mean of a waveform over its own time points
proc measure::mean {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a mean needs two or more pairs of time and value"
    }
    set area 0.0
    set first [number [lindex $times 0] time]
    set last [number [lindex $times end] time]
    if {$last <= $first} {
        error "the times of a mean do not advance"
    }
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [number [lindex $times [expr {$i - 1}]] time]
        set t1 [number [lindex $times $i] time]
        set v0 [number [lindex $values [expr {$i - 1}]] value]
        set v1 [number [lindex $values $i] value]
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($last - $first)}]
}

# index of the largest value, the first of equals
proc measure::best {values} {
    if {[llength $values] == 0} {
        error "no values to pick the best of"
    }
    set best 0
    for {set i 0} {$i < [llength $values]} {incr i} {
        if {[number [lindex $values $i] value] > [lindex $values $best]} {
            set best $i
        }
    }
    return $best
}

# the value furthest from zero, with its sign
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "no values to pick the worst of"
    }
    set worst 0.0
    foreach value $values {
        if {abs([number $value value]) > abs($worst)} {
            set worst [expr {double($value)}]
        }
    }
    return $worst
}
