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

# gate and output samples of two tones at 401 and 402 MHz with their own phases, through
# y = gain (x + k3 x^3) delayed by a buffer, on uneven time points over 1 us
proc two_tone_samples {k3 amplitude gain delay count} {
    global pi
    set times {}
    set gates {}
    set outputs {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {1e-6 * ($i + 0.3 * sin(7.0 * $i)) / ($count - 1)}]
        set t [expr {max(0.0, min(1e-6, $t))}]
        lappend times $t
    }
    set times [lsort -real $times]
    foreach t $times {
        foreach name {gate output} shift [list 0.0 $delay] {
            set x [expr {$amplitude * (cos(2 * $pi * 401e6 * ($t - $shift) + 0.7) + cos(2 * $pi * 402e6 * ($t - $shift) - 1.9))}]
            lappend ${name}s [expr {$name eq "gate" ? $x : $gain * ($x + $k3 * $x * $x * $x)}]
        }
    }
    set frequencies {400e6 401e6 402e6 403e6}
    return [list [model::phasors $times $gates $frequencies] [model::phasors $times $outputs $frequencies]]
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

test emf-known {-31 dBm available behind 50 ohm is an EMF of 17.825 mV} -body {
    format %.4f [expr {1e3 * [model::emf_amplitude -31 50]}]
} -result 17.8250

test emf-round {an EMF amplitude gives its available power back} -body {
    format %.6f [model::available_dbm [model::emf_amplitude -37.5 50] 50]
} -result -37.500000

test emf-garbled {a garbled tone level is an error} -body {
    model::emf_amplitude -4O 50
} -returnCodes error -match glob -result {*not a finite number*}

test intermodulation-known {two tones through a compressing cubic behind a gain and a delay give k3 on each side} -body {
    lassign [two_tone_samples -10.0 0.01 5.0 0.4e-9 12000] gates outputs
    lmap part [concat {*}[model::intermodulation_cubics $gates $outputs]] expected {-10 0 -10 0} {close_to $part $expected 0.05}
} -result {1 1 1 1}

test intermodulation-expanding {an expanding cubic keeps its positive sign} -body {
    lassign [two_tone_samples 4.0 0.01 -2.0 0.4e-9 12000] gates outputs
    lmap part [concat {*}[model::intermodulation_cubics $gates $outputs]] expected {4 0 4 0} {close_to $part $expected 0.02}
} -result {1 1 1 1}

test intermodulation-short {three output phasors are an error} -body {
    model::intermodulation_cubics {{0 0} {0.01 0} {0.01 0} {0 0}} {{0 0} {1 0} {1 0}}
} -returnCodes error -result {a two-tone cubic needs four gate and four output phasors}

test intermodulation-garbled {a garbled phasor is an error} -body {
    model::intermodulation_cubics {{0 0} {0.01 0} {0.01 0} {0 0}} {{1e-4 0} {1 nan} {1 0} {1e-4 0}}
} -returnCodes error -match glob -result {*not a finite number*}

test intermodulation-no-tone {a gate without the second tone is an error} -body {
    model::intermodulation_cubics {{0 0} {0.01 0} {0 0} {0 0}} {{1e-4 0} {1 0} {1 0} {1e-4 0}}
} -returnCodes error -result {a two-tone cubic needs both tones at the gate}

test worse-below {the larger product below the tones sets k3, with the sign of its real part} -body {
    model::worse_cubic {{-6.0 8.0} {3.0 4.0}}
} -result -10.0

test worse-above {the larger product above the tones sets k3} -body {
    model::worse_cubic {{-3.0 4.0} {6.0 -8.0}}
} -result 10.0

test worse-pure {phasors of a pure cubic give its coefficient} -body {
    model::worse_cubic [model::intermodulation_cubics {{0 0} {0.01 0} {0.01 0} {0 0}} {{-7.5e-4 0} {1 0} {1 0} {-3.75e-4 0}}]
} -result -10.0

test worse-no-product {a run without products is an error} -body {
    model::worse_cubic {{0 0} {0 0}}
} -returnCodes error -result {the two-tone run has no third-order product}

test worse-single {one side alone is an error} -body {
    model::worse_cubic {{-6.0 8.0}}
} -returnCodes error -result {a two-tone cubic has a side below and a side above the tones}

test mean-known {the mean of -4 and -9 is -6} -body {
    format %.4f [model::cubic_mean {-4 -9}]
} -result -6.0000

test mean-order {the same in the other order and of the other sign} -body {
    format %.4f [model::cubic_mean {9 4}]
} -result 6.0000

test mean-signs {coefficients of both signs take the sign of the larger} -body {
    list [format %.4f [model::cubic_mean {-9 4}]] [format %.4f [model::cubic_mean {4 -9}]] [format %.4f [model::cubic_mean {9 -4}]]
} -result {-6.0000 -6.0000 6.0000}

test mean-empty {no coefficients are an error} -body {
    model::cubic_mean {}
} -returnCodes error -result {no cubic coefficients to average}

test mean-zero {a zero coefficient is an error} -body {
    model::cubic_mean {-4 0}
} -returnCodes error -result {a cubic coefficient is zero}

test mean-garbled {a garbled coefficient is an error} -body {
    model::cubic_mean {-4 -9x}
} -returnCodes error -match glob -result {*not a finite number*}

test product-low {the larger product below the tones} -body {
    format %.2f [model::product_db {{0.01 0} {1 0} {1 0} {0 0.001}}]
} -result -40.00

test product-high {the larger product above the tones} -body {
    format %.2f [model::product_db {{0.001 0} {1 0} {1 0} {0 -0.01}}]
} -result -40.00

test product-short {three phasors are an error} -body {
    model::product_db {{0.001 0} {1 0} {1 0}}
} -returnCodes error -result {a two-tone figure needs four phasors, not 3}

# wrdata lines from 0.1 to 1.3 us of a tone at 401 MHz and another at 403 MHz on an offset,
# with a step of 1 V until 0.3 us that the settling must leave out
proc tone_file {offset} {
    global pi
    set lines {}
    for {set i 0} {$i <= 4800} {incr i} {
        set t [expr {1e-7 + $i * 0.25e-9}]
        set step [expr {$t < 0.3e-6 ? 1.0 : 0.0}]
        lappend lines "$t [expr {$offset + $step + 0.01 * cos(2 * $pi * 401e6 * $t) + 0.002 * sin(2 * $pi * 403e6 * $t)}]"
    }
    return [join $lines \n]
}

test tones-read {the tone files of each level give their phasors after the settling} -setup {
    set dir [makeDirectory tones]
    makeFile [tone_file 0.4] tones0_gate.txt $dir
    makeFile [tone_file 0.9] tones0_output.txt $dir
    makeFile "0 5\n1e-7 5\n" tones1_gate.txt $dir
} -body {
    lassign [lindex [model::tones_results $dir 1 0.3e-6] 0] gates outputs
    lmap phasor [concat $gates $outputs] {format %.4f [model::magnitude $phasor]}
} -cleanup {
    removeDirectory tones
} -result {0.0000 0.0100 0.0000 0.0020 0.0000 0.0100 0.0000 0.0020}

test tones-missing {a missing tone file is an error} -setup {
    set dir [makeDirectory tones]
    makeFile [tone_file 0.4] tones0_gate.txt $dir
} -body {
    model::tones_results $dir 1 0
} -cleanup {
    removeDirectory tones
} -returnCodes error -match glob -result {couldn't open*tones0_output.txt*}

test tones-garbled {a garbled line in a tone file is an error} -setup {
    set dir [makeDirectory tones]
    makeFile [tone_file 0.4] tones0_gate.txt $dir
    makeFile "0 0\n1e-9 0.1 0.2\n" tones0_output.txt $dir
} -body {
    model::tones_results $dir 1 0
} -cleanup {
    removeDirectory tones
} -returnCodes error -match glob -result {a wrdata line has two columns*}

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
