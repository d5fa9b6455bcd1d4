# parameters of the Verilog-A model from block simulations, and its two-tone figures

source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] complex.tcl]

namespace eval model {
    namespace import ::complex::add ::complex::sub ::complex::mul ::complex::div ::complex::magnitude
}

# a complex number from its two parts, each a finite number
proc model::complex {re im} {
    return [list [measure::number $re "a real part"] [measure::number $im "an imaginary part"]]
}

proc model::conjugate {a} {
    lassign $a re im
    return [list $re [expr {-$im}]]
}

proc model::db {a} {
    set magnitude [magnitude $a]
    if {$magnitude == 0} {
        error "the decibels of zero"
    }
    return [expr {20 * log10($magnitude)}]
}

# a complex figure printed by ngspice as NAME_re and NAME_im
proc model::figure {figures name} {
    return [complex [measure::figure $figures ${name}_re] [measure::figure $figures ${name}_im]]
}

# phasors (cosine amplitude, minus sine amplitude) of tones of known frequency, by least squares on
# the simulator's own time points, with an offset and a linear drift fitted beside them
proc model::phasors {times values frequencies} {
    if {[llength $times] != [llength $values]} {
        error "a tone fit needs as many values as times"
    }
    set size [expr {2 + 2 * [llength $frequencies]}]
    if {[llength $times] < 2 * $size} {
        error "a tone fit of [llength $frequencies] tones needs [expr {2 * $size}] or more points"
    }
    set omegas [lmap frequency $frequencies {expr {2 * acos(-1) * [measure::number $frequency frequency]}}]
    set origin [measure::number [lindex $times 0] time]
    set normal [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach time $times value $values {
        set t [expr {[measure::number $time time] - $origin}]
        set v [measure::number $value value]
        set basis [list 1.0 $t]
        foreach omega $omegas {
            lappend basis [expr {cos($omega * $t)}] [expr {sin($omega * $t)}]
        }
        for {set i 0} {$i < $size} {incr i} {
            set bi [lindex $basis $i]
            set row [lindex $normal $i]
            for {set j 0} {$j < $size} {incr j} {
                lset row $j [expr {[lindex $row $j] + $bi * [lindex $basis $j]}]
            }
            lset row $size [expr {[lindex $row $size] + $bi * $v}]
            lset normal $i $row
        }
    }
    set solution [measure::solve $normal]
    set result {}
    for {set k 0} {$k < [llength $frequencies]} {incr k} {
        set a [lindex $solution [expr {2 + 2 * $k}]]
        set b [lindex $solution [expr {3 + 2 * $k}]]
        # the phasor is taken from the first time point
        lappend result [list $a [expr {-$b}]]
    }
    return $result
}

# least-squares line: intercept and slope
proc model::line {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "a line needs two or more pairs"
    }
    set slope [measure::slope $xs $ys]
    set n [llength $xs]
    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + $y - $slope * $x}]
    }
    return [list [expr {$sum / $n}] $slope]
}

# Admittances at the gate and at rf_in from every code's input current i = ygate vgate + yin vin,
# solved together by least squares on real and imaginary parts
proc model::input_admittances {currents gates inputs} {
    if {[llength $currents] != [llength $gates] || [llength $currents] != [llength $inputs] || [llength $currents] < 2} {
        error "the input fit needs two or more codes, each with a current, a gate and an input voltage"
    }
    set normal [lrepeat 4 [lrepeat 5 0.0]]
    foreach current $currents gate $gates input $inputs {
        lassign $current ir ii
        lassign $gate gr gi
        lassign $input vr vi
        # unknowns: ygate re, im, yin re, im
        foreach row [list [list $gr [expr {-$gi}] $vr [expr {-$vi}] $ir] [list $gi $gr $vi $vr $ii]] {
            for {set i 0} {$i < 4} {incr i} {
                for {set j 0} {$j < 5} {incr j} {
                    lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
                }
            }
        }
    }
    lassign [measure::solve $normal] gre gim ire iim
    return [list [list $gre $gim] [list $ire $iim]]
}

# bank from its admittance at each code: y = j w (cbase + code cstep) + code w^2 cstep^2 rstep, to first order in rstep
proc model::bank {frequency codes admittances} {
    if {[llength $codes] != [llength $admittances] || [llength $codes] < 2} {
        error "the bank fit needs two or more codes, each with an admittance"
    }
    set omega [expr {2 * acos(-1) * [measure::number $frequency frequency]}]
    set capacitances [lmap admittance $admittances {expr {[lindex $admittance 1] / $omega}}]
    set conductances [lmap admittance $admittances {lindex $admittance 0}]
    lassign [line $codes $capacitances] cbase cstep
    if {$cstep <= 0} {
        error "the bank's capacitance does not rise with the code"
    }
    set slope [lindex [line $codes $conductances] 1]
    set rstep [expr {max(0.0, $slope / ($omega * $omega * $cstep * $cstep))}]
    return [list $cbase $cstep $rstep]
}

# available power in dBm of a tone of this EMF amplitude behind rs
proc model::available_dbm {amplitude rs} {
    return [expr {10 * log10($amplitude ** 2 / (8.0 * $rs) / 1e-3)}]
}

# EMF amplitude of a tone of this available power behind rs
proc model::emf_amplitude {dbm rs} {
    return [expr {sqrt(8.0 * [measure::number $rs "a source resistance"] * 1e-3 * 10 ** ([measure::number $dbm "a tone level"] / 10.0))}]
}

# cubic coefficients k3 (per volt squared) referred to the gate from one two-tone run, below and above
# the tones, from the phasors at 2 f1 - f2, f1, f2 and 2 f2 - f1 at the gate and at the output. Each
# product against its own tone gives k3 = 4/3 (product / tone) / (a1 a2), complex where the circuit has
# memory.
proc model::intermodulation_cubics {gates outputs} {
    if {[llength $gates] != 4 || [llength $outputs] != 4} {
        error "a two-tone cubic needs four gate and four output phasors"
    }
    set gates [lmap phasor $gates {complex {*}$phasor}]
    set outputs [lmap phasor $outputs {complex {*}$phasor}]
    lassign $gates - first second -
    lassign $outputs low first_output second_output high
    if {[magnitude $first] == 0 || [magnitude $second] == 0} {
        error "a two-tone cubic needs both tones at the gate"
    }
    set below [div [mul {1.3333333333333333 0.0} [div $low $first_output]] [mul $first [conjugate $second]]]
    set above [div [mul {1.3333333333333333 0.0} [div $high $second_output]] [mul $second [conjugate $first]]]
    return [list $below $above]
}

# the side with the larger product, as its magnitude with the sign of its real part
proc model::worse_cubic {cubics} {
    if {[llength $cubics] != 2} {
        error "a two-tone cubic has a side below and a side above the tones"
    }
    lassign [lmap cubic $cubics {complex {*}$cubic}] below above
    set worse [expr {[magnitude $below] >= [magnitude $above] ? $below : $above}]
    if {[magnitude $worse] == 0} {
        error "the two-tone run has no third-order product"
    }
    return [expr {([lindex $worse 0] < 0 ? -1 : 1) * [magnitude $worse]}]
}

# cubic coefficients read at several tone levels as one: the geometric mean of their magnitudes,
# which is the mean of their intercepts in dB, with the sign of their sum
proc model::cubic_mean {values} {
    if {[llength $values] == 0} {
        error "no cubic coefficients to average"
    }
    set sum 0.0
    set logarithms 0.0
    foreach value $values {
        set value [measure::number $value "a cubic coefficient"]
        if {$value == 0} {
            error "a cubic coefficient is zero"
        }
        set sum [expr {$sum + $value}]
        set logarithms [expr {$logarithms + log(abs($value))}]
    }
    return [expr {($sum < 0 ? -1 : 1) * exp($logarithms / [llength $values])}]
}

# the larger of the third-order products at 2 f1 - f2 and 2 f2 - f1, in dB
proc model::product_db {phasors} {
    if {[llength $phasors] != 4} {
        error "a two-tone figure needs four phasors, not [llength $phasors]"
    }
    return [expr {max([db [lindex $phasors 0]], [db [lindex $phasors 3]])}]
}

# IIP3 from the output phasors at 2 f1 - f2, f1, f2 and 2 f2 - f1, each side's intercept, the worse one
proc model::iip3 {tone_dbm phasors} {
    if {[llength $phasors] != 4} {
        error "a two-tone figure needs four phasors, not [llength $phasors]"
    }
    lassign [lmap phasor $phasors {db $phasor}] low first second high
    set below [expr {$tone_dbm + ($first - $low) / 2.0}]
    set above [expr {$tone_dbm + ($second - $high) / 2.0}]
    return [expr {min($below, $above)}]
}

# follower gain and output resistance from out to rf_out into a known load
proc model::follower {frequency transfer load} {
    set omega [expr {2 * acos(-1) * [measure::number $frequency frequency]}]
    lassign [div {1.0 0.0} $transfer] re im
    if {$re <= 0} {
        error "the follower's transfer has no positive real part"
    }
    set gain [expr {1.0 / $re}]
    return [list $gain [expr {$im * $gain / ($omega * $load)}]]
}

# the receive path's small signal at every code, with an emf of 2 V, so that half the emf is 1 V
proc model::sweep_deck {header root frequency} {
    set deck $header[bench::receive_path $root 8]
    append deck "vsrc emf 0 dc 0 ac 2\n.control\nset num_threads=1\nop\nlet idd = -i(vdd)\nprint idd\n"
    for {set code 0} {$code < 16} {incr code} {
        append deck "alterparam code=$code\nreset\nac lin 1 $frequency $frequency\n"
        foreach {name node} {ant v(ant) input v(rf_in) gate v(xcore.gate) out v(out) output v(rf_out)} {
            append deck "let ${name}${code}_re = real($node)\nlet ${name}${code}_im = imag($node)\n"
            append deck "print ${name}${code}_re ${name}${code}_im\n"
        }
        append deck "destroy all\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# tones of equal level at 401 and 402 MHz on the transistors at one code, one deck a level, so that the
# levels run side by side; each is written from the end of its settling over the 1 us that makes the
# tones and products orthogonal. The result is a list of run names and decks, tones0 the first level
proc model::tones_runs {header root code levels settle step} {
    set runs {}
    set index 0
    foreach level $levels {
        set deck "$header[bench::receive_path $root $code].param tone=[emf_amplitude $level 50]\n"
        append deck "vfirst emf middle dc 0 sin(0 {tone} 401e6)\nvsecond middle 0 dc 0 sin(0 {tone} 402e6)\n"
        append deck ".control\nset num_threads=1\nsave v(xcore.gate) v(rf_out)\n"
        append deck "tran $step [expr {$settle + 1e-6}] $settle $step\n"
        append deck "wrdata tones${index}_gate.txt v(xcore.gate)\nwrdata tones${index}_output.txt v(rf_out)\n"
        append deck ".endc\n.end\n"
        lappend runs tones$index $deck
        incr index
    }
    return $runs
}

# phasors at 400 to 403 MHz at the gate and at rf_out for each level of tones_deck
proc model::tones_results {dir count settle} {
    set results {}
    for {set index 0} {$index < $count} {incr index} {
        set row {}
        foreach node {gate output} {
            lassign [measure::window [bench::slurp [file join $dir tones${index}_$node.txt]] $settle 1] times values
            lappend row [phasors $times $values {400e6 401e6 402e6 403e6}]
        }
        lappend results $row
    }
    return $results
}

# the transistors' tones at every level side by side, read back as each level's cubic of the side with
# the larger product, its product in dBV and its intercept in dBm
proc model::transistor_tones {bench dir header root code levels settle step} {
    bench::simulate_together $bench $dir [tones_runs $header $root $code $levels $settle $step]
    set cubics {}
    set products {}
    set intercepts {}
    foreach level $levels result [tones_results $dir [llength $levels] $settle] {
        lassign $result gate_tones output_tones
        lappend cubics [worse_cubic [intermodulation_cubics $gate_tones $output_tones]]
        lappend products [product_db $output_tones]
        lappend intercepts [iip3 $level $output_tones]
    }
    return [list $cubics $products $intercepts]
}

# each code's phasors at ant, rf_in, gate, out and rf_out, with its gain and S11 in dB
proc model::sweep_results {figures} {
    set phasors [dict create]
    set gains {}
    set s11s {}
    for {set code 0} {$code < 16} {incr code} {
        set row [lmap name {ant input gate out output} {figure $figures $name$code}]
        dict set phasors $code $row
        lappend gains [db [lindex $row 4]]
        lappend s11s [db [sub [lindex $row 0] {1.0 0.0}]]
    }
    return [list $phasors $gains $s11s]
}
