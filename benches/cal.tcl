#!/usr/bin/env tclsh
# calibration bench: run by signoff once a corner and sample, in the project's root

set root [pwd]
source [file join $root scripts bench.tcl]
namespace import bench::slurp bench::show
set dir [bench::folder cal]

# ngspice lowers the case of sim_args, so the logic is linked in under a lower-case name
set logic [file join $root build logic alrim_cal_sweep.vvp]
if {![file exists $logic]} {
    puts stderr "cal: $logic is missing, run make first"
    exit 1
}
file delete -force [file join $dir sweep.vvp]
file link -symbolic [file join $dir sweep.vvp] $logic

proc simulate {name deck} {
    global dir
    return [bench::simulate cal $dir $name $deck]
}

set header "* calibration bench\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n"

# times from the sweep logic: rst_n released at 190 ns, so edge 1 is the clock edge at 200 ns; code 0 is
# on from edge 1 and pretrack ends at 1.0 us; calibration code k (1 to 15) is on from 1.0 us + 150 ns k,
# and the strobe of code k rises at 1.1 us + 150 ns k; the chosen code shows from edge 65, first from
# edge 67, last from edge 69; forced code 0 holds from 3.7 us for 300 ns and forced code k from
# 3.85 us + 150 ns k for 150 ns, so the last 150 ns of every forced code start at 3.85 us + 150 ns k;
# its gain is read over 15 periods of the tone from 60 ns into them, and its det over their last 10 ns
set period [expr {1 / 403.5e6}]
set windows {}
set late {}
set strobes {}
for {set code 0} {$code < 16} {incr code} {
    set start [expr {3.85e-6 + 150e-9 * $code}]
    lappend windows [expr {$start + 60e-9}] [expr {$start + 60e-9 + 15 * $period}]
    lappend late [expr {$start + 138e-9}] [expr {$start + 148e-9}]
    lappend strobes [expr {1.1e-6 + 150e-9 * $code}]
}

# calibration transient, then the forced sweep
set deck $header
append deck ".include \"$root/src/spice/alrim.spice\"\n"
append deck ".model alrim_cal_cosim d_cosim simulation=\"ivlng\" sim_args=\[\"sweep.vvp\"\] delay=200p\n"
append deck ".option reltol=1e-3 method=trap\n.param reset_again=1\n.include \"$root/benches/powerup.inc\"\n"
append deck ".control\nsave v(rf_out) v(done) v(code3) v(code2) v(code1) v(code0) v(xdut.det) v(xdut.hold) v(xdut.track) v(xdut.xlna.xcore.gate)\n"
append deck "tran 100p 6.55u 0 100p\n"
append deck "wrdata rf_out.txt v(rf_out)\n"
append deck "wrdata gate.txt v(xdut.xlna.xcore.gate)\n"
# for the datasheet's plot of the calibration
append deck "wrdata calibration.txt v(xdut.det) v(xdut.hold) v(xdut.track) v(code3) v(code2) v(code1) v(code0)\n"
append deck "meas tran t_done when v(done)=0.6 rise=1\n"
foreach {name time} {chosen 3.45u first 3.55u last 3.65u} {
    foreach bit {3 2 1 0} {
        append deck "meas tran ${name}_bit$bit find v(code$bit) at=$time\n"
    }
}
for {set code 0} {$code < 16} {incr code} {
    lassign [lrange $late [expr {2 * $code}] [expr {2 * $code + 1}]] from to
    append deck "meas tran det$code avg v(xdut.det) from=$from to=$to\n"
    set strobe [lindex $strobes $code]
    append deck "meas tran strobe_det$code find v(xdut.det) at=[expr {$strobe - 0.5e-9}]\n"
    append deck "meas tran tracked$code find v(xdut.track) at=[expr {$strobe + 40e-9}]\n"
    append deck "meas tran track_hold$code find v(xdut.hold) at=[expr {$strobe + 49e-9}]\n"
    append deck "meas tran track_det$code find v(xdut.det) at=[expr {$strobe + 49e-9}]\n"
}
append deck "meas tran pretrack_hold find v(xdut.hold) at=0.999u\n"
append deck "meas tran pretrack_det find v(xdut.det) at=0.999u\n"

# the logic runs once a process, so quit before ngspice would start it again
append deck "quit\n.endc\n.end\n"
set transient [simulate transient $deck]

set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]
foreach name {chosen first last} {
    set $name [measure::code [lmap bit {3 2 1 0} {measure::figure $transient ${name}_bit$bit}] $threshold]
}
# tone amplitude at rf_out over half the source emf of 10 mV
set waveform [slurp [file join $dir rf_out.txt]]
proc gain_between {from to} {
    global waveform
    lassign [measure::window $waveform $from $to] times values
    return [expr {20 * log10([measure::tone_amplitude $times $values 403.5e6] / 10e-3)}]
}
set gains {}
set dets {}
for {set code 0} {$code < 16} {incr code} {
    lappend gains [gain_between {*}[lrange $windows [expr {2 * $code}] [expr {2 * $code + 1}]]]
    lappend dets [expr {1e3 * [measure::figure $transient det$code]}]
}
set shortfall [measure::shortfall $gains $chosen]
set slope [measure::slope $gains $dets]
set tone_gain [gain_between 6.3e-6 [expr {6.3e-6 + 60 * $period}]]

# det at each strobe against det at the end of the same forced code, and hold against det at the end of each track
set strobe_errors {}
for {set code 0} {$code < 16} {incr code} {
    lappend strobe_errors [expr {1e3 * [measure::figure $transient strobe_det$code] - [lindex $dets $code]}]
}
set track_errors [list [expr {1e3 * ([measure::figure $transient pretrack_hold] - [measure::figure $transient pretrack_det])}]]
set tracked_codes {}
for {set code 0} {$code < 16} {incr code} {
    if {[measure::figure $transient tracked$code] > $threshold} {
        lappend tracked_codes $code
        lappend track_errors [expr {1e3 * ([measure::figure $transient track_hold$code] - [measure::figure $transient track_det$code])}]
    }
}

# gate step at each bank edge, the tone averaged out over four periods
set gate_waveform [slurp [file join $dir gate.txt]]
proc gate_mean {from} {
    global gate_waveform period
    lassign [measure::window $gate_waveform $from [expr {$from + 4 * $period}]] times values
    return [measure::mean $times $values]
}
set gate_steps {}
set edges [list 200e-9]
for {set code 1} {$code < 16} {incr code} {
    lappend edges [expr {1.0e-6 + 150e-9 * $code}]
}
foreach edge $edges {
    set before [gate_mean [expr {$edge - 4 * $period - 0.5e-9}]]
    set step 0.0
    for {set offset 0} {$offset <= 10} {incr offset} {
        set after [gate_mean [expr {$edge + 1e-9 * $offset}]]
        if {abs($after - $before) > abs($step)} {
            set step [expr {$after - $before}]
        }
    }
    lappend gate_steps [expr {1e3 * $step}]
}

# the calibrated circuit's own figures from the transient
show shortfall_db $shortfall
show code $chosen
show first $first
show last $last
show detector_mv_per_db $slope
show tone_gain_db $tone_gain
show done_us [expr {([measure::figure $transient t_done] - 90e-9) * 1e6}]
show best_swept_code [measure::best $gains]
show code_error [expr {abs($chosen - [measure::best $gains])}]
show strobe_det_error_mv [measure::worst $strobe_errors]
show track_hold_error_mv [measure::worst $track_errors]
show tracked_codes [llength $tracked_codes]
show gate_step_mv [measure::worst $gate_steps]
for {set code 0} {$code < 16} {incr code} {
    show swept_gain${code}_db [lindex $gains $code]
    show swept_det${code}_mv [lindex $dets $code]
    show strobe_det${code}_error_mv [lindex $strobe_errors $code]
}

# A mismatch sample stops here. Its small-signal decks would be other netlists, so ngspice would draw
# other mismatch values for them, and their figures would belong to another circuit.
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    exit 0
}

# small signal at every code, so that S11 of each code and the best code by small signal are printed too
set small {}
for {set code 0} {$code < 16} {incr code} {
    set deck $header
    set body [regsub {^[^\n]*\n} [slurp [file join $root benches ac.sp]] ""]
    append deck [string map [list {$ROOT} $root ".param code=8" ".param code=$code"] $body]
    dict set small $code [simulate ac$code $deck]
}

set at_chosen [dict get $small $chosen]
set at_reset [dict get $small 8]
show gain_db [measure::figure $at_chosen gain_db]
show s11_db [measure::figure $at_chosen s11_db]
show nf_db [measure::figure $at_chosen nf]
show s11_401_db [measure::figure $at_chosen s11_401]
show s11_406_db [measure::figure $at_chosen s11_406]
show tone_minus_ac_db [expr {$tone_gain - [measure::figure $at_chosen gain_db]}]
show gain_uncal_db [measure::figure $at_reset gain_db]
show s11_uncal_db [measure::figure $at_reset s11_db]
show nf_uncal_db [measure::figure $at_reset nf]
set small_gains {}
set codes_meeting 0
for {set code 0} {$code < 16} {incr code} {
    set figures [dict get $small $code]
    lappend small_gains [measure::figure $figures gain_db]
    if {[measure::figure $figures s11_db] <= -10} {
        incr codes_meeting
    }
    show ac_gain${code}_db [measure::figure $figures gain_db]
    show ac_s11_${code}_db [measure::figure $figures s11_db]
}
show best_ac_code [measure::best $small_gains]
show codes_meeting_s11 $codes_meeting
