#!/usr/bin/env tclsh
# two tones on the transistors at the code of highest gain, run by hand through benches/hand.toml

set root [pwd]
source [file join $root scripts model.tcl]
namespace import bench::slurp bench::show
set dir [bench::folder twotone]

proc simulate {name deck} {
    global dir
    return [bench::simulate twotone $dir $name $deck]
}

set frequency 403.5e6
set header "* two-tone bench\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n"

# the code of highest gain at this corner
set sweep [simulate sweep [model::sweep_deck $header $root $frequency]]
lassign [model::sweep_results $sweep] phasors gains s11s
set best [measure::best $gains]

# tones of -31 dBm available at 401 and 402 MHz, read over 1 us once the coupling capacitors have settled
set settle 0.4e-6
set tone [expr {sqrt(8 * 50 * 1e-3 * 10 ** (-31 / 10.0))}]
set deck $header[bench::receive_path $root $best]
append deck "vfirst emf middle dc 0 sin(0 $tone 401e6)\nvsecond middle 0 dc 0 sin(0 $tone 402e6)\n"
append deck ".control\nset num_threads=1\nsave v(rf_out)\ntran 20p [expr {$settle + 1e-6}] $settle 20p\nwrdata twotone.txt v(rf_out)\n.endc\n.end\n"
simulate twotone $deck
lassign [measure::window [slurp [file join $dir twotone.txt]] $settle 1] times values
set tones [model::phasors $times $values {400e6 401e6 402e6 403e6}]

show iip3_dbm [model::iip3 [model::available_dbm $tone 50] $tones]
show best_code $best
show gain_db [lindex $gains $best]
foreach frequency {400 401 402 403} phasor $tones {
    show output${frequency}_dbv [model::db $phasor]
}
