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
lassign [model::transistor_tones twotone $dir $header $root $best $levels $settle 20p] cubics products intercepts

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
