package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

set gains {19.9 20.1 20.4 20.6 20.7 20.65 20.5 20.3 20.0 19.8 19.6 19.4 19.2 19.0 18.8 18.6}

test figures-parse {lines of the form name = value, case folded} -body {
    set figures [measure::figures "junk line\nGain_dB = 20.5\n  s11_db = -14.2 at= 4.06e+08\nnf = 2.4\nnf = 2.6\n"]
    list [measure::figure $figures gain_db] [measure::figure $figures s11_db] [measure::figure $figures nf]
} -result {20.5 -14.2 2.6}

test figures-missing {a figure that was not printed is an error} -body {
    measure::figure [measure::figures "gain_db = 20"] nf_db
} -returnCodes error -result {no figure 'nf_db' was printed}

test figures-garbled {a garbled value is an error} -body {
    measure::figure [measure::figures "gain_db = 2O.5"] gain_db
} -returnCodes error -match glob -result {gain_db is not a finite number*}

test figures-nan {nan is an error} -body {
    measure::figure [measure::figures "gain_db = nan"] gain_db
} -returnCodes error -match glob -result {*not a finite number*}

test shortfall-known {best 20.7 at code 4, chosen 6 at 20.5} -body {
    format %.3f [measure::shortfall $gains 6]
} -result 0.200

test shortfall-zero {the chosen code is the best} -body {
    measure::shortfall $gains 4
} -result 0.0

test shortfall-best-first {the best code first in the sweep} -body {
    format %.3f [measure::shortfall [lreverse [lsort -real $gains]] 3]
} -result 0.200

test shortfall-best-last {the best code last in the sweep} -body {
    format %.3f [measure::shortfall [lsort -real $gains] 12]
} -result 0.200

test shortfall-short {a sweep of fewer than 16 codes is an error} -body {
    measure::shortfall [lrange $gains 0 14] 3
} -returnCodes error -result {a sweep has 16 gains, not 15}

test shortfall-garbled {a garbled gain is an error} -body {
    measure::shortfall [lreplace $gains 7 7 x] 3
} -returnCodes error -match glob -result {a swept gain is not a finite number*}

test shortfall-code {a chosen code out of range is an error} -body {
    measure::shortfall $gains 16
} -returnCodes error -result {the chosen code '16' is not 0 to 15}

test slope-known {15 mV per dB, catches a factor of 2 and the sign} -body {
    format %.4f [measure::slope {19.0 19.5 20.0 20.5} {300.0 307.5 315.0 322.5}]
} -result 15.0000

test slope-falling {a falling line gives a negative slope} -body {
    format %.4f [measure::slope {1 2 3} {9 7 5}]
} -result -2.0000

test slope-flat-x {x that does not vary is an error} -body {
    measure::slope {20 20 20} {1 2 3}
} -returnCodes error -result {x does not vary, so the slope is undefined}

test slope-garbled {a garbled value is an error} -body {
    measure::slope {1 2 three} {1 2 3}
} -returnCodes error -match glob -result {x is not a finite number*}

test code-bits {msb first, threshold between the rails} -body {
    list [measure::code {1.2 0.0 0.0 1.2} 0.6] [measure::code {0 1.1 1.1 0} 0.6]
} -result {9 6}

test code-garbled {a missing bit is an error} -body {
    measure::code {1.2 0 0} 0.6
} -returnCodes error -result {a code has four bits, not 3}


# a tone of 0.1 V at 403.5 MHz on 0.7 V, drifting 2 mV over the window, sampled unevenly
proc synthetic {amplitude phase} {
    set times {}
    set values {}
    set t 3.3e-6
    set step 0
    while {$t < 3.3e-6 + 37e-9} {
        lappend times $t
        lappend values [expr {0.7 + 2e-3 * ($t - 3.3e-6) / 37e-9 + $amplitude * cos(2 * acos(-1) * 403.5e6 * $t + $phase)}]
        set t [expr {$t + [lindex {40e-12 100e-12 70e-12} [expr {[incr step] % 3}]]}]
    }
    return [list $times $values]
}

test tone-known {amplitude of a drifting tone on uneven steps} -body {
    set found {}
    foreach phase {0.0 1.0 2.5} {
        lassign [synthetic 0.1 $phase] times values
        lappend found [format %.5f [measure::tone_amplitude $times $values 403.5e6]]
    }
    set found
} -result {0.10000 0.10000 0.10000}

test tone-double {twice the amplitude reads twice} -body {
    lassign [synthetic 0.2 0.4] times values
    format %.5f [measure::tone_amplitude $times $values 403.5e6]
} -result 0.20000

test tone-short {too few points is an error} -body {
    measure::tone_amplitude {1 2 3} {1 2 3} 403.5e6
} -returnCodes error -result {a tone fit needs eight or more pairs of time and value}

test tone-garbled {a garbled value is an error} -body {
    lassign [synthetic 0.1 0] times values
    measure::tone_amplitude $times [lreplace $values 5 5 0.7x] 403.5e6
} -returnCodes error -match glob -result {value is not a finite number*}

test window-select {wrdata columns between two times} -body {
    measure::window " 1e-9  0.5\n 2e-9 0.6\n 3e-9 0.7\n" 1.5e-9 3e-9
} -result {{2e-9 3e-9} {0.6 0.7}}

test window-garbled {a line of three columns is an error} -body {
    measure::window "1e-9 0.5 0.4\n" 0 1
} -returnCodes error -result {a wrdata line has two columns: '1e-9 0.5 0.4'}

test mean-known {a ramp from 0 to 2 V on uneven steps averages 1 V} -body {
    format %.6f [measure::mean {0 1e-9 3e-9 4e-9} {0 0.5 1.5 2}]
} -result 1.000000

test mean-step {a step half way weighs by time, not by points} -body {
    format %.5f [measure::mean {0 1e-9 1.001e-9 1.002e-9 2e-9} {0 0 1 1 1}]
} -result 0.49975

test mean-short {one point is an error} -body {
    measure::mean {0} {1}
} -returnCodes error -result {a mean needs two or more pairs of time and value}

test mean-garbled {a garbled value is an error} -body {
    measure::mean {0 1e-9} {0 x1}
} -returnCodes error -match glob -result {value is not a finite number*}

test best-known {the largest gain wins} -body {
    measure::best {20.1 20.6 20.3}
} -result 1

test best-orders {unequal values in both orders} -body {
    list [measure::best {19.0 22.5 21.0 20.0}] [measure::best {20.0 21.0 22.5 19.0}]
} -result {1 2}

test best-first {the first of equal values} -body {
    measure::best {1.0 2.0 2.0}
} -result 1

test best-empty {no values is an error} -body {
    measure::best {}
} -returnCodes error -result {no values to pick the best of}

test worst-sign {the largest magnitude keeps its sign} -body {
    list [measure::worst {0.02 -0.31 0.12}] [measure::worst {-0.12 0.31 -0.02}]
} -result {-0.31 0.31}

test worst-garbled {a garbled value is an error} -body {
    measure::worst {0.1 nan}
} -returnCodes error -match glob -result {value is not a finite number*}

cleanupTests
