#!/usr/bin/env tclsh
# model bench: run by signoff once a corner, in the project's root

set root [pwd]
source [file join $root scripts model.tcl]
namespace import bench::slurp bench::show
set dir [bench::folder model]

proc simulate {name deck} {
    global dir
    return [bench::simulate model $dir $name $deck]
}

set frequency 403.5e6
set omega [expr {2 * acos(-1) * $frequency}]
set load 200e-15
set header "* model bench\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n"

# small signal at every code
set sweep [simulate sweep [model::sweep_deck $header $root $frequency]]
lassign [model::sweep_results $sweep] phasor gains s11s
set best [measure::best $gains]

# the inverter's transconductance with its output held by a large capacitor
set deck $header[bench::receive_path $root $best]
append deck "vsrc emf 0 dc 0 ac 2\nvheld out held 0\ncheld held 0 1u\n.control\nset num_threads=1\nac lin 1 $frequency $frequency\n"
append deck "let held_re = real(i(vheld))\nlet held_im = imag(i(vheld))\nlet gate_re = real(v(xcore.gate))\nlet gate_im = imag(v(xcore.gate))\n"
append deck "print held_re held_im gate_re gate_im\n.endc\n.end\n"
set short [simulate short $deck]
set transconductance [model::div [model::figure $short held] [model::figure $short gate]]
set gm [expr {-[lindex $transconductance 0]}]
if {$gm <= 0} {
    puts stderr "model: the held output gives no positive transconductance ($transconductance)"
    exit 1
}

# k3 from two tones on the transistors at the best code, -40 and -35 dBm available at 401 and 402 MHz,
# the two levels side by side, a process of one thread each. The first 0.2 us is left out while the
# bias settles on the rectified tones, and the 50 ps step reads the intercept within 0.2 dB of a 20 ps
# step in less than half the time.
set levels {-40 -35}
set tone_settle 0.2e-6
lassign [model::transistor_tones model $dir $header $root $best $levels $tone_settle 50p] cubics products intercepts
set k3 [model::cubic_mean $cubics]
set slope [measure::slope $levels $products]
if {$slope < 2.5 || $slope > 3.5} {
    puts stderr "model: the transistors' third-order products rise [format %.2f $slope] dB a dB, so they are not cubic at these tones"
    exit 1
}

# parameters from the small signal: input admittances over every code, the bank from each code,
# the output node and the follower at the best code
set currents {}
set gates {}
set inputs {}
for {set code 0} {$code < 16} {incr code} {
    lassign [dict get $phasor $code] ant input gate
    lappend currents [model::div [model::sub {2.0 0.0} $ant] {50.0 0.0}]
    lappend gates $gate
    lappend inputs $input
}
lassign [model::input_admittances $currents $gates $inputs] ygate yin
set banks {}
for {set code 0} {$code < 16} {incr code} {
    lassign [dict get $phasor $code] ant input gate
    lappend banks [model::div [model::mul $ygate $gate] [model::sub $input $gate]]
}
lassign [model::bank $frequency {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} $banks] cbase cstep rstep
lassign [dict get $phasor $best] ant input gate out output
set yout [model::div [model::mul [list [expr {-$gm}] 0.0] $gate] $out]
lassign [model::follower $frequency [model::div $output $out] $load] abuf rbuf

set parameters [dict create \
    cbase $cbase cstep $cstep rstep $rstep \
    gin [lindex $yin 0] cin [expr {[lindex $yin 1] / $omega}] \
    ggate [lindex $ygate 0] cgate [expr {[lindex $ygate 1] / $omega}] \
    gm $gm k3 $k3 gout [lindex $yout 0] cout [expr {[lindex $yout 1] / $omega}] \
    abuf $abuf rbuf $rbuf]
set card ""
dict for {name value} $parameters {
    append card " $name=[format %.8g $value]"
}

# the model at every code, small signal
set deck "* alrim_lna model\n"
for {set code 0} {$code < 16} {incr code} {
    append deck ".model lna$code alrim_lna_model code=$code$card\n"
    append deck "vsrc$code emf$code 0 dc 0 ac 2\nnlna$code emf$code ant$code output$code lna$code\ncload$code output$code 0 200f\n"
}
append deck ".control\nset num_threads=1\nac lin 1 $frequency $frequency\n"
for {set code 0} {$code < 16} {incr code} {
    append deck "let gain$code = db(v(output$code))\nlet s11_$code = db(v(ant$code) - 1)\nprint gain$code s11_$code\n"
}
append deck ".endc\n.end\n"
set small_signal [simulate model_ac $deck]

# the model's two-tone run at the best code, tones of -31 dBm available at 401 and 402 MHz, read over 1 us
set tone [expr {sqrt(8 * 50 * 1e-3 * 10 ** (-31 / 10.0))}]
set deck "* alrim_lna model, two tones\n.model lna alrim_lna_model code=$best$card\n"
append deck "vfirst emf middle dc 0 sin(0 $tone 401e6)\nvsecond middle 0 dc 0 sin(0 $tone 402e6)\n"
append deck "nlna emf ant output lna\ncload output 0 200f\n"
append deck ".control\nset num_threads=1\nsave v(output)\ntran 20p 1.1u 0.1u 20p\nwrdata twotone.txt v(output)\n.endc\n.end\n"
simulate model_twotone $deck
lassign [measure::window [slurp [file join $dir twotone.txt]] 0.1e-6 1.1e-6] times values
set tones [model::phasors $times $values {400e6 401e6 402e6 403e6}]
set iip3 [model::iip3 [model::available_dbm $tone 50] $tones]

# figures
set gain [lindex $gains $best]
set model_gain [measure::figure $small_signal gain$best]
show gain_error_db [expr {abs($model_gain - $gain)}]
show iip3_dbm $iip3
foreach level $levels intercept $intercepts {
    show transistor_iip3_[expr {-$level}]_dbm $intercept
}
show im3_slope $slope
show best_code $best
show gain_db $gain
show model_gain_db $model_gain
show idd_ma [expr {1e3 * [measure::figure $sweep idd]}]
for {set code 0} {$code < 16} {incr code} {
    show gain${code}_db [lindex $gains $code]
    show model_gain${code}_db [measure::figure $small_signal gain$code]
    show s11_${code}_db [lindex $s11s $code]
    show model_s11_${code}_db [measure::figure $small_signal s11_$code]
}
show cbase_ff [expr {1e15 * $cbase}]
show cstep_ff [expr {1e15 * $cstep}]
show rstep_ohm $rstep
show gin_us [expr {1e6 * [dict get $parameters gin]}]
show cin_ff [expr {1e15 * [dict get $parameters cin]}]
show ggate_ms [expr {1e3 * [dict get $parameters ggate]}]
show cgate_ff [expr {1e15 * [dict get $parameters cgate]}]
show gm_ms [expr {1e3 * $gm}]
show k3_per_v2 $k3
show gout_ms [expr {1e3 * [dict get $parameters gout]}]
show cout_ff [expr {1e15 * [dict get $parameters cout]}]
show abuf $abuf
show rbuf_ohm $rbuf
