#!/usr/bin/env tclsh
# the technique's input resistance and noise factor, evaluated on the technique bench's figures beside its simulation

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] complex.tcl]

namespace eval technique {
    variable boltzmann 1.380649e-23
    variable t0 290.0
    variable frequencies {1e6 403.5e6}
}

# run.log and post.log of the tt run under a signoff --out folder, or of a run folder, or one file
proc technique::read_figures {path} {
    if {[file isfile $path]} {
        set files [list $path]
    } elseif {[file isdirectory $path]} {
        set run $path
        if {![file exists [file join $run run.log]]} {
            set run [file join $path spec technique tt]
        }
        set files [list [file join $run run.log] [file join $run post.log]]
    } else {
        error "no file or folder $path"
    }
    set text ""
    foreach file $files {
        if {![file readable $file]} {
            error "cannot read $file"
        }
        set channel [open $file]
        append text [read $channel] \n
        close $channel
    }
    return [measure::figures $text]
}

proc technique::value {figures name} {
    measure::figure $figures $name
}

proc technique::polar {magnitude degrees} {
    set radians [expr {$degrees*acos(-1)/180}]
    list [expr {$magnitude*cos($radians)}] [expr {$magnitude*sin($radians)}]
}

proc technique::omega {frequency} {
    expr {2*acos(-1)*$frequency}
}

proc technique::error_pct {model simulated} {
    if {$simulated == 0} {
        error "a simulated value of zero has no relative error"
    }
    expr {100.0*($model - $simulated)/$simulated}
}

# the label and value furthest from zero, the first of equals
proc technique::worst {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "worst needs label and value pairs"
    }
    set worst_label ""
    set worst_value 0.0
    foreach {label value} $pairs {
        set value [measure::number $value $label]
        if {$worst_label eq "" || abs($value) > abs($worst_value)} {
            set worst_label $label
            set worst_value $value
        }
    }
    list $worst_label $worst_value
}

# admittance of the buffer's input: coupling capacitor in series with the load at the follower's gate
proc technique::buffer_admittance {figures frequency} {
    set w [omega $frequency]
    set couple [list 0.0 [expr {-1.0/($w*[value $figures ccouple_pf]*1e-12)}]]
    set load [list [expr {1.0/[value $figures rbuffer_ohm]}] [expr {$w*[value $figures cfollower_ff]*1e-15}]]
    complex::inverse [complex::add $couple [complex::inverse $load]]
}

# input resistance of equation (1), then with each term of this design added in turn
proc technique::input_resistance {figures frequency} {
    set w [omega $frequency]
    set gmn [expr {[value $figures gmn_ms]*1e-3}]
    set gmp [expr {[value $figures gmp_ms]*1e-3}]
    set ro [value $figures ro_ohm]
    set rf [value $figures rf_ohm]
    set go [expr {1.0/$ro}]
    set gf [expr {1.0/$rf}]
    set tag [expr {$frequency < 100e6 ? "1m" : "403"}]
    set coupling [polar [value $figures k_$tag] [value $figures k_${tag}_deg]]

    set published [expr {($rf + $ro)/(1 + ($gmn + $gmp)*$ro)}]

    set gm [complex::add [list $gmn 0.0] [complex::mul [list $gmp 0.0] $coupling]]
    set feedback [list $gf 0.0]
    set load [list $go 0.0]
    set steps [list published $published]
    foreach step {coupling miller buffer output} {
        switch -- $step {
            miller {set feedback [list $gf [expr {$w*[value $figures cgd_ff]*1e-15}]]}
            buffer {set load [complex::add $load [buffer_admittance $figures $frequency]]}
            output {set load [complex::add $load [list 0.0 [expr {$w*[value $figures cout_ff]*1e-15}]]]}
        }
        set admittance [complex::div [complex::mul $feedback [complex::add $load $gm]] [complex::add $load $feedback]]
        if {[lindex $admittance 0] <= 0} {
            error "the $step step gives no positive input conductance"
        }
        lappend steps $step [expr {1.0/[lindex $admittance 0]}]
    }
    return $steps
}

# noise factor terms at 403.5 MHz, derived for this circuit, each with its simulated share
proc technique::noise_terms {figures} {
    variable boltzmann
    variable t0
    set w [omega 403.5e6]
    set temperature [expr {[value $figures temp_c] + 273.15}]
    set hot [expr {$temperature/$t0}]
    set rs [value $figures rant_ohm]
    set reference [expr {4*$boltzmann*$t0*$rs}]

    set gate [list [expr {[value $figures ygate_re_ms]*1e-3}] [expr {[value $figures ygate_im_ms]*1e-3}]]
    set forward [list [expr {[value $figures y21_re_ms]*1e-3}] [expr {[value $figures y21_im_ms]*1e-3}]]
    set emf [list [expr {[value $figures yemf_re_ms]*1e-3}] [expr {[value $figures yemf_im_ms]*1e-3}]]
    set through [complex::squared [complex::mul $forward $emf]]

    # a current into the output node, and one from the gate to the output, referred to the antenna
    set at_output [expr {[complex::squared $gate]/$through}]
    set across_feedback [expr {[complex::squared [complex::add $gate $forward]]/$through}]

    set terms [dict create]
    dict set terms coil [list [expr {$hot*[value $figures rcoil_ohm]/$rs}] [value $figures f_coil]]
    dict set terms feedback [list [expr {$hot*$across_feedback/([value $figures rf_ohm]*$rs)}] [value $figures f_feedback]]
    foreach channel {nmos pmos} {
        set density [expr {([value $figures in_${channel}_pa]*1e-12)**2}]
        dict set terms $channel [list [expr {$density*$at_output/$reference}] [value $figures f_$channel]]
    }

    # the load resistor drives the follower's gate straight and the output node through the coupling capacitor
    set couple [list 0.0 [expr {-1.0/($w*[value $figures ccouple_pf]*1e-12)}]]
    set rload [value $figures rbuffer_ohm]
    set follower_gate [complex::inverse [list [expr {1.0/$rload}] [expr {$w*[value $figures cfollower_ff]*1e-15}]]]
    set core [list [value $figures zcore_re_ohm] [value $figures zcore_im_ohm]]
    set beside [complex::add $couple $core]
    set node [complex::div [complex::mul $follower_gate $beside] [complex::add $follower_gate $beside]]
    set gain2 [expr {[value $figures follower_gate]**2}]
    dict set terms buffer_load [list [expr {$hot*[complex::squared $node]/($rload*$rs*$gain2)}] [value $figures f_buffer_load]]

    # follower and sink drain noise, as a voltage at the follower's gate
    set gmf [expr {[value $figures gmf_ms]*1e-3}]
    set density [expr {([value $figures inf_pa]*1e-12)**2 + ([value $figures ins_pa]*1e-12)**2}]
    dict set terms buffer_follower [list [expr {$density/($gmf**2*$reference*$gain2)}] [value $figures f_buffer_follower]]

    set rest 0.0
    foreach group {pmos_bias input_network core_other bias drivers detector other} {
        set rest [expr {$rest + [value $figures f_$group]}]
    }
    dict set terms rest [list $rest $rest]

    set derived 1.0
    set simulated 1.0
    dict for {term pair} $terms {
        set derived [expr {$derived + [lindex $pair 0]}]
        set simulated [expr {$simulated + [lindex $pair 1]}]
    }
    dict set terms factor [list $derived $simulated]
    dict set terms channel_gamma [list \
        [expr {([value $figures in_nmos_pa]*1e-12)**2/(4*$boltzmann*$temperature*[value $figures gmn_ms]*1e-3)}] \
        [expr {([value $figures in_pmos_pa]*1e-12)**2/(4*$boltzmann*$temperature*[value $figures gmp_ms]*1e-3)}]]
    return $terms
}

proc technique::report {figures} {
    set lines {}
    lappend lines "Technique expressions beside the technique bench at [value $figures temp_c] C"
    lappend lines ""
    lappend lines [format "gm %.3f mS (nmos) + %.3f mS (pmos), r_o1||r_o2 %.1f ohm, R_F %.1f ohm, C_gd %.1f fF, C_out %.1f fF" \
        [value $figures gmn_ms] [value $figures gmp_ms] [value $figures ro_ohm] [value $figures rf_ohm] \
        [value $figures cgd_ff] [value $figures cout_ff]]
    lappend lines [format "pmos gate coupling %.3f at %.1f deg (1 MHz), %.3f at %.1f deg (403.5 MHz)" \
        [value $figures k_1m] [value $figures k_1m_deg] [value $figures k_403] [value $figures k_403_deg]]
    lappend lines [format "buffer load %.1f ohm with %.1f fF, behind %.3f pF" \
        [value $figures rbuffer_ohm] [value $figures cfollower_ff] [value $figures ccouple_pf]]
    lappend lines ""

    set names {
        published "published, equation (1)"
        coupling "+ pmos gate coupling"
        miller "+ miller current of C_gd"
        buffer "+ buffer load beside r_o"
        output "+ output capacitance"
    }
    set low [input_resistance $figures 1e6]
    set high [input_resistance $figures 403.5e6]
    set simulated_low [value $figures rin_1m_ohm]
    set simulated_high [value $figures rin_403_ohm]
    lappend lines "Input resistance at the gate, parallel form (ohm)"
    lappend lines "published form: Design of a MedRadio-Band Low-Power Low-Noise Amplifier for Medical Devices, equation (1)"
    lappend lines [format "%-28s %10s %9s %10s %9s" expression "1 MHz" error "403.5 MHz" error]
    foreach {step name} $names {
        set a [dict get $low $step]
        set b [dict get $high $step]
        lappend lines [format "%-28s %10.1f %+8.1f%% %10.1f %+8.1f%%" $name \
            $a [error_pct $a $simulated_low] $b [error_pct $b $simulated_high]]
    }
    lappend lines [format "%-28s %10.1f %9s %10.1f" simulated $simulated_low "" $simulated_high]
    lappend lines [format "%-28s %10.1f %9s %10.1f" "simulated reactance" [value $figures xin_1m_ohm] "" [value $figures xin_403_ohm]]
    set final [worst [list "1 MHz" [error_pct [dict get $low output] $simulated_low] \
        "403.5 MHz" [error_pct [dict get $high output] $simulated_high]]]
    lappend lines [format "worst error with every term: %+.1f %% at %s" [lindex $final 1] [lindex $final 0]]
    lappend lines ""

    set terms [noise_terms $figures]
    set names {
        coil "coil loss"
        feedback "feedback resistor R_F"
        nmos "nmos channel"
        pmos "pmos channel"
        buffer_load "buffer load resistor"
        buffer_follower "buffer follower and sink"
    }
    lappend lines "Noise factor at 403.5 MHz, antenna at 290 K = 1"
    lappend lines [format "%-28s %10s %10s %9s" term derived simulated error]
    set errors {}
    foreach {term name} $names {
        lassign [dict get $terms $term] derived simulated
        set error [error_pct $derived $simulated]
        lappend errors $name $error
        lappend lines [format "%-28s %10.4f %10.4f %+8.1f%%" $name $derived $simulated $error]
    }
    lassign [dict get $terms rest] rest
    lappend lines [format "%-28s %10.4f %10.4f %9s" "not derived (simulated)" $rest $rest ""]
    lassign [dict get $terms factor] derived simulated
    lappend lines [format "%-28s %10.4f %10.4f %+8.1f%%" "noise factor" $derived $simulated [error_pct $derived $simulated]]
    set nf_derived [expr {10*log10($derived)}]
    set nf_simulated [expr {10*log10($simulated)}]
    lappend lines [format "%-28s %10.3f %10.3f %+8.3f dB" "noise figure (dB)" $nf_derived $nf_simulated [expr {$nf_derived - $nf_simulated}]]
    lappend lines [format "%-28s %10s %10.3f" "noise figure printed (dB)" "" [value $figures nf_db]]
    set term [worst $errors]
    lappend lines [format "worst error of a derived term: %+.1f %% (%s)" [lindex $term 1] [lindex $term 0]]
    lassign [dict get $terms channel_gamma] gamma_n gamma_p
    lappend lines [format "channel noise as 4kT gamma gm: gamma %.3f (nmos), %.3f (pmos)" $gamma_n $gamma_p]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "usage: tclsh scripts/technique.tcl OUT_FOLDER|FIGURES_FILE"
        exit 2
    }
    if {[catch {technique::report [technique::read_figures [lindex $argv 0]]} text]} {
        puts stderr "technique: $text"
        exit 1
    }
    puts $text
}
