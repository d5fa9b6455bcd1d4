package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts model.tcl]

set pi [expr {acos(-1)}]

# samples of y = x + k3 x^3 for x a sum of tones, on uneven time points
proc cubic_samples {k3 amplitudes frequencies duration count} {
    global pi
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$duration * ($i + 0.3 * sin(7.0 * $i)) / ($count - 1)}]
        set t [expr {max(0.0, min($duration, $t))}]
        set x 0.0
        foreach amplitude $amplitudes frequency $frequencies {
            set x [expr {$x + $amplitude * cos(2 * $pi * $frequency * $t)}]
        }
        lappend times $t
        lappend values [expr {$x + $k3 * $x * $x * $x}]
    }
    return [list [lsort -real $times] $values]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test phasor-known {a tone's cosine and sine parts come back as its phasor} -body {
    set times {}
    set values {}
    for {set i 0} {$i < 400} {incr i} {
        set t [expr {$i * 1e-11}]
        lappend times $t
        lappend values [expr {0.2 + 0.3 * cos(2 * $pi * 1e9 * $t) + 0.4 * sin(2 * $pi * 1e9 * $t)}]
    }
    lassign [lindex [model::phasors $times $values {1e9}] 0] re im
    list [format %.6f $re] [format %.6f $im]
} -result {0.300000 -0.400000}

test cubic-known {compression of a pure cubic gives its coefficient back, sign and size} -body {
    set k3 -10.0
    set gains {}
    foreach amplitude {0.005 0.06} {
        lassign [cubic_samples $k3 $amplitude 400e6 20e-9 1200] times values
        set output [model::magnitude [lindex [model::phasors $times $values {400e6}] 0]]
        lappend gains $amplitude [expr {$output / $amplitude}]
    }
    close_to [model::cubic {*}$gains] $k3 0.05
} -result 1

test cubic-expanding {an expanding cubic keeps its positive sign} -body {
    format %.3f [model::cubic 0.01 1.0 0.1 [expr {1 + 0.75 * 4.0 * (0.01 - 0.0001)}]]
} -result 4.000

test cubic-order {the amplitudes given the wrong way round are an error} -body {
    model::cubic 0.1 0.99 0.01 1.0
} -returnCodes error -result {the large amplitude is not larger than the small one}

test cubic-garbled {a garbled gain is an error} -body {
    model::cubic 0.01 1.0 0.1 0.9x
} -returnCodes error -match glob -result {*not a finite number*}

test iip3-known {two tones through a pure cubic give the intercept 4/3 over k3} -body {
    set k3 -10.0
    set intercept [expr {sqrt(4.0 / (3 * abs($k3)))}]
    set amplitude [expr {$intercept / 30}]
    lassign [cubic_samples $k3 [list $amplitude $amplitude] {401e6 402e6} 1e-6 24000] times values
    set tones [model::phasors $times $values {400e6 401e6 402e6 403e6}]
    set found [model::iip3 [model::available_dbm $amplitude 50] $tones]
    set expected [model::available_dbm $intercept 50]
    list [close_to $found $expected 0.05] [format %.1f $expected]
} -result {1 -4.8}

test iip3-worse-low {the lower side's larger product sets the figure} -body {
    format %.2f [model::iip3 -30 {{0.002 0} {1 0} {1 0} {0.001 0}}]
} -result -3.01

test iip3-worse-high {the same with the larger product on the upper side} -body {
    format %.2f [model::iip3 -30 {{0.001 0} {1 0} {1 0} {0.002 0}}]
} -result -3.01

test iip3-short {three phasors are an error} -body {
    model::iip3 -30 {{0.001 0} {1 0} {1 0}}
} -returnCodes error -result {a two-tone figure needs four phasors, not 3}

test available-known {a 1 V EMF behind 50 ohm makes 2.5 mW available} -body {
    format %.3f [model::available_dbm 1.0 50]
} -result 3.979

test bank-known {a bank built from known values gives them back} -body {
    set omega [expr {2 * $pi * 403.5e6}]
    set codes {}
    set admittances {}
    for {set code 0} {$code < 16} {incr code} {
        set on [model::div [list 0.0 [expr {$omega * $code * 200e-15}]] [list 1.0 [expr {$omega * 20.0 * 200e-15}]]]
        lappend codes $code
        lappend admittances [model::add [list 0.0 [expr {$omega * 1.8e-12}]] $on]
    }
    lassign [model::bank 403.5e6 $codes $admittances] cbase cstep rstep
    list [close_to $cbase 1.8e-12 5e-15] [close_to $cstep 200e-15 2e-15] [close_to $rstep 20.0 0.5]
} -result {1 1 1}

test bank-falling {a capacitance that falls with the code is an error} -body {
    model::bank 403.5e6 {0 1 2} {{0 1e-3} {0 0.9e-3} {0 0.8e-3}}
} -returnCodes error -result {the bank's capacitance does not rise with the code}

test input-known {admittances at the gate and rf_in come back from three codes} -body {
    set ygate {1.2e-3 5.3e-3}
    set yin {1e-6 1.3e-4}
    set currents {}
    set gates {}
    set inputs {}
    foreach gate {{0.5 0.1} {0.7 -0.3} {0.2 0.6}} input {{0.9 0.2} {0.4 0.5} {1.1 -0.2}} {
        lappend currents [model::add [model::mul $ygate $gate] [model::mul $yin $input]]
        lappend gates $gate
        lappend inputs $input
    }
    lassign [model::input_admittances $currents $gates $inputs] found_gate found_input
    lmap value [concat $found_gate $found_input] {format %.4g $value}
} -result {0.0012 0.0053 1e-06 0.00013}

test input-mismatched {lists of unequal length are an error} -body {
    model::input_admittances {{1 0} {1 0}} {{1 0}} {{1 0} {1 0}}
} -returnCodes error -match glob -result {the input fit needs*}

test follower-known {a follower of 0.85 behind 180 ohm into 200 fF} -body {
    set omega [expr {2 * $pi * 403.5e6}]
    set transfer [model::div {0.85 0.0} [list 1.0 [expr {$omega * 180.0 * 200e-15}]]]
    lmap value [model::follower 403.5e6 $transfer 200e-15] {format %.4f $value}
} -result {0.8500 180.0000}

test figure-complex {a complex figure from its two printed parts} -body {
    model::figure [measure::figures "gate3_re = 0.25\ngate3_im = -1.5e-2\n"] gate3
} -result {0.25 -0.015}

test figure-missing {a missing imaginary part is an error} -body {
    model::figure [measure::figures "gate3_re = 0.25\n"] gate3
} -returnCodes error -result {no figure 'gate3_im' was printed}

test figure-garbled {a garbled part is an error} -body {
    model::figure [measure::figures "gate3_re = 0.2.5\ngate3_im = 0\n"] gate3
} -returnCodes error -match glob -result {*not a finite number*}

test phasors-short {too few points for the tones is an error} -body {
    model::phasors {0 1 2 3} {0 1 0 1} {1e9 2e9}
} -returnCodes error -match glob -result {a tone fit of 2 tones needs*}

test divide-zero {division by zero is an error} -body {
    model::div {1 0} {0 0}
} -returnCodes error -result {division by a complex zero}

cleanupTests
