package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts technique.tcl]

# exit status and output of a script, stderr included
proc run {script args} {
    global root
    set status [catch {exec tclsh [file join $root $script] {*}$args 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "$script did not run: $output"
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

proc rounded {pairs} {
    set out {}
    foreach {name value} $pairs {
        lappend out $name [format %.1f $value]
    }
    return $out
}

set known [technique::read_figures [file join $cases technique_known.case]]

# Worked by hand from technique_known.case: gm 10 mS, r_o 1 kohm, R_F 10 kohm.
# Published: 11000/(1 + 10) = 1000.0 ohm at both frequencies.
# 1 MHz, coupling 0.5 at 60 deg: gm = 6 + 4*0.25 = 7 mS in phase, 11000/(1 + 7) = 1375.0 ohm.
# 403.5 MHz, coupling 1 at 0 deg: 1000.0 ohm. Y_f = 0.1 + j0.4 mS (157.774 fF):
#   Miller: Re{(0.1 + j0.4)(1 + 10)/(1.1 + j0.4)} = 2.97/1.37 = 2.16788 mS, 461.3 ohm
#   load 2 mS beside r_o: Re{(0.1 + j0.4)(13)/(3.1 + j0.4)} = 6.11/9.77 = 0.625384 mS, 1599.0 ohm
#   output 394.433 fF (j1 mS): Re{(0.9 + j5.3)(3.1 - j1.4)}/11.57 = 10.21/11.57 = 0.882455 mS, 1133.2 ohm
test rin-known-1m {published and coupled resistance at 1 MHz} -body {
    lrange [rounded [technique::input_resistance $known 1e6]] 0 3
} -result {published 1000.0 coupling 1375.0}

test rin-known-1m-miller {the miller step at 1 MHz, from j0.991 uS beside 0.1 mS} -body {
    format %.1f [dict get [technique::input_resistance $known 1e6] miller]
} -result 1377.7

test rin-known-403 {every step at 403.5 MHz} -body {
    rounded [technique::input_resistance $known 403.5e6]
} -result {published 1000.0 coupling 1000.0 miller 461.3 buffer 1599.0 output 1133.2}

# Y_g 2 mS, Y21 10 mS, Y_e 5 mS, all real: |Y_g/(Y21 Y_e)|^2 = 1600 ohm^2, |(Y_g + Y21)/(Y21 Y_e)|^2 = 57600 ohm^2, at 290 K.
# coil 10/50 = 0.2; R_F 57600/(10000*50) = 0.1152; nmos 7.0745 pA: 5.00485e-23*1600/8.00776e-19 = 0.1000;
# pmos 10.0049 pA: 0.2000; load 500 ohm beside 500 ohm with the gate gain 5: 62500/(500*50*25) = 0.1000;
# follower (9 + 16)e-24/(16e-6*8.00776e-19*25) = 0.0780; rest 0.07; F = 1.8633 against 1.92.
test noise-known {each derived term and its simulated share} -body {
    set out {}
    dict for {term pair} [technique::noise_terms $known] {
        lappend out $term [format "%.4f %.4f" {*}$pair]
    }
    set out
} -result {coil {0.2000 0.2000} feedback {0.1152 0.1200} nmos {0.1000 0.1000} pmos {0.2000 0.2500} buffer_load {0.1000 0.1000} buffer_follower {0.0780 0.0800} rest {0.0700 0.0700} factor {1.8633 1.9200} channel_gamma {0.5208 1.5625}}

test worst-first {the larger magnitude first} -body {
    technique::worst {a -9.0 b 5.0}
} -result {a -9.0}

test worst-last {the larger magnitude last} -body {
    technique::worst {b 5.0 a -9.0}
} -result {a -9.0}

test worst-equal {equal magnitudes keep the first} -body {
    technique::worst {a 4.0 b -4.0}
} -result {a 4.0}

test worst-garbled {a garbled value is an error} -body {
    technique::worst {a 4.0 b x}
} -returnCodes error -match glob -result {b is not a finite number*}

test report-worst-1m {the 1 MHz error is the larger} -body {
    regexp -inline {worst error with every term: [^\n]*} [technique::report $known]
} -result {{worst error with every term: +148.4 % at 1 MHz}}

test report-worst-403 {the 403.5 MHz error is the larger} -body {
    set figures $known
    dict set figures rin_1m_ohm 3100
    regexp -inline {worst error with every term: [^\n]*} [technique::report $figures]
} -result {{worst error with every term: +13.3 % at 403.5 MHz}}

test report-worst-term {the worst derived noise term} -body {
    regexp -inline {worst error of a derived term: [^\n]*} [technique::report $known]
} -result {{worst error of a derived term: -20.0 % (pmos channel)}}

test script-known {the script prints the table and exits 0} -body {
    lassign [run scripts/technique.tcl [file join $cases technique_known.case]] status output
    list $status [regexp {\+ output capacitance +3104\.6 +\+148\.4% +1133\.2 +\+13\.3%} $output]
} -result {0 1}

test script-folder {a run folder gives run.log and post.log together} -body {
    lassign [run scripts/technique.tcl [file join $cases technique_folder]] status output
    lassign [run scripts/technique.tcl [file join $cases technique_known.case]] status_file output_file
    list $status [expr {$output eq $output_file}]
} -result {0 1}

test script-missing-figure {a figure that was not printed fails} -body {
    run scripts/technique.tcl [file join $cases technique_missing.case]
} -result {1 {technique: no figure 'rf_ohm' was printed}}

test script-garbled {a garbled value fails} -body {
    run scripts/technique.tcl [file join $cases technique_garbled.case]
} -result {1 {technique: rf_ohm is not a finite number: '1O000'}}

test script-missing-file {a path that does not exist fails} -body {
    run scripts/technique.tcl [file join $cases technique_absent.case]
} -match glob -result {1 {technique: no file or folder */technique_absent.case}}

test script-missing-post {a run folder without post.log fails} -body {
    run scripts/technique.tcl [file join $cases technique_nopost]
} -match glob -result {1 {technique: cannot read */technique_nopost/post.log}}

test script-missing-run {an out folder without the tt run fails} -body {
    run scripts/technique.tcl [file join $cases technique_noise]
} -match glob -result {1 {technique: cannot read */technique_noise/spec/technique/tt/run.log}}

# noise grouping of the bench's post step: 1e-16 V^2/Hz reference, sums of squares by group
test noise-groups-known {groups of a cut-down core, sub-contributions left out} -body {
    run benches/technique_noise.tcl [file join $cases technique_noise]
} -result {0 {f_coil = 0.09
f_feedback = 0.0225
f_nmos = 0.08
f_pmos = 0.01
f_pmos_bias = 0.0025
f_input_network = 0.01
f_core_other = 0
f_buffer_load = 0.01
f_buffer_follower = 0.04
f_bias = 0.0025
f_drivers = 0
f_detector = 0
f_other = 0.0001
in_nmos_pa = 10
in_pmos_pa = 12}}

test noise-groups-garbled {a garbled value in a dump fails} -body {
    run benches/technique_noise.tcl [file join $cases technique_noise_garbled]
} -match glob -result {1 {technique_noise: unparsed line in * onoise_n.xcore.x3.nsg13_lv_pmos = 1.0000000000e-O9}}

test noise-groups-missing {a missing dump fails} -body {
    run benches/technique_noise.tcl [file join $cases technique_noise_missing]
} -match glob -result {1 {technique_noise: cannot read */technique_noise_held.txt}}

test noise-groups-total {groups that do not add up to the total fail} -body {
    run benches/technique_noise.tcl [file join $cases technique_noise_total]
} -result {1 {technique_noise: groups sum to 0.9076 of the total output noise}}

cleanupTests
