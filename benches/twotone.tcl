#!/usr/bin/env tclsh
# two tones on the transistors at the code of highest gain, run by hand through benches/hand.toml

set root [pwd]
source [file join $root scripts model.tcl]
namespace import bench::show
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

# tones of -41, -38 and -35 dBm available at 401 and 402 MHz, read over 1 us at a 20 ps step.
# The bias settles on the rectified tones for hundreds of ns, so 0.6 us is left out first.
set levels {-41 -38 -35}
set settle 0.6e-6
# the levels run side by side, a process of one thread each
bench::simulate_together twotone $dir [model::tones_runs $header $root $best $levels $settle 20p]
set cubics {}
set products {}
set intercepts {}
foreach level $levels result [model::tones_results $dir [llength $levels] $settle] {
    lassign $result gate_tones output_tones
    lappend cubics [model::worse_cubic [model::intermodulation_cubics $gate_tones $output_tones]]
    lappend products [model::product_db $output_tones]
    lappend intercepts [model::iip3 $level $output_tones]
}

foreach level $levels intercept $intercepts {
    show iip3_[expr {-$level}]_dbm $intercept
}
show im3_slope [measure::slope $levels $products]
show best_code $best
show gain_db [lindex $gains $best]
show k3_per_v2 [model::cubic_mean $cubics]
foreach level $levels product $products cubic $cubics {
    show product_[expr {-$level}]_dbv $product
    show k3_[expr {-$level}]_per_v2 $cubic
}
