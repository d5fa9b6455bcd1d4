# device sizes in um, matching the alrim_core schematic
# mos: w is one finger, so the schematic's w is w * nf
# resistors: l is the schematic's length, drawn as segments straight pieces of
# l / segments each in one guard ring and joined in series
set sizes {
    mn     {w 7     l 0.13 nf 20}
    mp     {w 6.667 l 0.13 nf 30}
    mfn    {w 4     l 0.13 nf 1}
    mfp    {w 8     l 0.13 nf 1}
    min    {w 0.5   l 0.13 nf 1}
    mip    {w 1     l 0.13 nf 1}
    ms0    {w 7.5   l 0.13 nf 2}
    ms1    {w 7.5   l 0.13 nf 4}
    ms2    {w 7.5   l 0.13 nf 8}
    ms3    {w 7.5   l 0.13 nf 16}
    rf     {w 0.5   l 26    segments 1}
    rb     {w 0.5   l 9.9   segments 1}
    rpd    {w 0.5   l 75    segments 2}
    rd0    {w 0.5   l 135   segments 4}
    rd1    {w 0.5   l 67.5  segments 2}
    rd2    {w 0.5   l 33.8  segments 1}
    rd3    {w 0.5   l 16.9  segments 1}
    rg0    {w 0.5   l 73.5  segments 2}
    rg1    {w 0.5   l 73.5  segments 2}
    rg2    {w 0.5   l 73.5  segments 2}
    rg3    {w 0.5   l 36.75 segments 1}
    cc     {w 40.8  l 40.8}
    csh    {w 22    l 22}
    cf     {w 33    l 33}
    unit   {w 12    l 12}
}

# bank rows, bottom to top, inside the ring of dummies (d)
set pattern {
    {3 2 3 d 1 3 2 3}
    {3 2 3 1 0 3 2 3}
}

set root [file normalize [file dirname [info script]]/..]
set out $root/build/layout
file mkdir $out

proc size {device key} {
    return [dict get $::sizes $device $key]
}

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# centred square or rectangle
proc pad {layer x y width {height {}}} {
    if {$height eq {}} {set height $width}
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# straight wire from point to point, square ends
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc path {layer width points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq {}} break
        wire $layer $width $x1 $y1 $x2 $y2
    }
}

# via stack between two metals (1 to 7) at one point
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        set upper [expr {$level + 1}]
        switch $level {
            5 {
                pad m5 $x $y 0.82
                pad via5 $x $y 0.62
                pad m6 $x $y 1.7
            }
            6 {
                pad m6 $x $y 2.0
                pad via6 $x $y 2.0
                pad m7 $x $y 2.0
            }
            default {
                pad m$level $x $y 0.4
                pad via$level $x $y 0.26
                pad m$upper $x $y 0.4
            }
        }
    }
}

proc port_label {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make
}

# make a device and place its origin at x y; returns the cell name
proc device {generator parameters x y} {
    set cell [magic::gencell_makecell sg13g2::$generator {*}$parameters]
    load alrim_core
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    return $cell
}

# size of a cell before placing it: llx lly urx ury about its origin
proc extent {generator parameters} {
    set cell [magic::gencell_makecell sg13g2::$generator {*}$parameters]
    load $cell
    select top cell
    set bbox [box values]
    load alrim_core
    return [list $cell $bbox]
}

# a label of a placed cell, in the top cell's coordinates
proc pin {cell name x y} {
    load $cell
    box values 0 0 0 0
    if {[catch {findlabel $name}]} {
        load alrim_core
        error "no label $name in $cell"
    }
    set where [box values]
    load alrim_core
    return [list [expr {[lindex $where 0] + $x}] [expr {[lindex $where 1] + $y}]]
}

# resistor head positions: list of {top bottom} points per segment
proc heads {cell count x y} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        if {$count == 1} {
            set top R1
            set bottom R2
        } else {
            set top R1_$i
            set bottom R2_$i
        }
        lappend result [list [pin $cell $top $x $y] [pin $cell $bottom $x $y]]
    }
    return $result
}

proc resistor_parameters {device} {
    set count [size $device segments]
    set length [expr {double([size $device l]) / $count}]
    return [list w [size $device w] l [format %.4f $length] nx $count bar 0]
}

# series chain of a multi-segment resistor: joins heads on metal1 and metal2,
# returns the two free ends as {x y side}
proc chain {cell count x y} {
    set points [heads $cell $count $x $y]
    for {set i 0} {$i < $count - 1} {incr i} {
        set side [expr {$i % 2 == 0 ? 1 : 0}]
        lassign [lindex $points $i $side] x1 y1
        lassign [lindex $points [expr {$i + 1}] $side] x2 y2
        foreach layer {m1 m2} {
            rect $layer [expr {$x1 - 0.23}] [expr {$y1 - 0.145}] [expr {$x2 + 0.23}] [expr {$y1 + 0.145}]
        }
    }
    lassign [lindex $points 0 0] ax ay
    set last [expr {$count - 1}]
    set side [expr {$count % 2 == 0 ? 0 : 1}]
    lassign [lindex $points $last $side] bx by
    return [list [list $ax $ay top] [list $bx $by [expr {$side == 0 ? "top" : "bottom"}]]]
}

# ties a resistor end to its own guard ring (the ring is vss)
proc to_ring {end ring_top ring_bottom} {
    lassign $end x y side
    set ring [expr {$side eq "top" ? $ring_top : $ring_bottom}]
    rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ring
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
}

# metal2 lead out of a resistor end, leaving the guard ring
proc lead {end length} {
    lassign $end x y side
    set sign [expr {$side eq "top" ? 1 : -1}]
    set far [expr {$y + $sign * $length}]
    wire m2 0.3 $x $y $x $far
    return [list $x $far]
}

load alrim_core

# unit capacitor array, unit (i, j) centred at (i * pitch_x, j * pitch_y)
# gate on the top plates (the first cap_cmim terminal), mids on the bottom plates
set unit_w [size unit w]
set unit_l [size unit l]
set pitch_x [expr {$unit_w + 3.0}]
set pitch_y [expr {$unit_l + 3.0}]
set columns [expr {[llength [lindex $pattern 0]] + 2}]
set rows [expr {[llength $pattern] + 2}]
set last_column [expr {$columns - 1}]
set last_row [expr {$rows - 1}]

foreach bit {0 1 2 3} {
    set count [llength [lsearch -all [join $pattern] $bit]]
    if {$count != 1 << $bit} {error "bank pattern holds $count units of bit $bit"}
}

set role {}
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        set kind d
        if {$i > 0 && $i < $last_column && $j > 0 && $j < $last_row} {
            set kind [lindex $pattern [expr {$j - 1}] [expr {$i - 1}]]
        }
        dict set role $i,$j $kind
        device cap_cmim [list w $unit_w l $unit_l] [expr {$i * $pitch_x}] [expr {$j * $pitch_y}]
    }
}

# gate: every top plate joined on metal6
for {set i 0} {$i < $columns} {incr i} {
    wire m6 2.0 [expr {$i * $pitch_x}] 0 [expr {$i * $pitch_x}] [expr {$last_row * $pitch_y}]
}
for {set j 0} {$j < $rows} {incr j} {
    wire m6 2.0 0 [expr {$j * $pitch_y}] [expr {$last_column * $pitch_x}] [expr {$j * $pitch_y}]
}

# dummies: bottom plates joined round the ring and tied up to the gate between units
proc dummy_link {i1 j1 i2 j2} {
    set x1 [expr {$i1 * $::pitch_x}]
    set y1 [expr {$j1 * $::pitch_y}]
    set x2 [expr {$i2 * $::pitch_x}]
    set y2 [expr {$j2 * $::pitch_y}]
    wire m5 2.0 $x1 $y1 $x2 $y2
    stack 5 6 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}
for {set i 0} {$i < $last_column} {incr i} {
    dummy_link $i 0 [expr {$i + 1}] 0
    dummy_link $i $last_row [expr {$i + 1}] $last_row
}
for {set j 0} {$j < $last_row} {incr j} {
    dummy_link 0 $j 0 [expr {$j + 1}]
    dummy_link $last_column $j $last_column [expr {$j + 1}]
}
dict for {place kind} $role {
    lassign [split $place ,] i j
    if {$kind ne "d" || $i == 0 || $j == 0 || $i == $last_column || $j == $last_row} continue
    if {$j <= $rows / 2} {
        dummy_link $i $j $i [expr {$j - 1}]
    } else {
        dummy_link $i $j $i [expr {$j + 1}]
    }
}

set bank_left [expr {-$unit_w / 2.0 - 0.6}]
set bank_right [expr {$last_column * $pitch_x + $unit_w / 2.0 + 0.6}]
set bank_bottom [expr {-$unit_l / 2.0 - 0.6}]
set bank_top [expr {$last_row * $pitch_y + $unit_l / 2.0 + 0.6}]

# bit switches: extents first, they set the pitch of the bus lines above the array
set switch_extra {conn_gates 1 viasrc 0 guard 1 topc 1 botc 0 set_y_to_guard 1.4}
set switch_half 0
foreach bit {0 1 2 3} {
    set parameters [list w [size ms$bit w] l [size ms$bit l] nf [size ms$bit nf] {*}$switch_extra]
    lassign [extent sg13_lv_nmos $parameters] cell bbox
    set switch_cell($bit) $cell
    set switch_bbox($bit) $bbox
    set switch_half [expr {max($switch_half, -[lindex $bbox 0], [lindex $bbox 2])}]
}
set switch_height [expr {[lindex $switch_bbox(0) 3] - [lindex $switch_bbox(0) 1]}]
set bus_pitch [expr {max($switch_height + 1.0, 4.0)}]
set bus_base [expr {$bank_top + 1.5}]
set source_stack [expr {$bank_left - 1.5}]
set switch_x [expr {$source_stack - 1.4 - $switch_half}]
set drain_stack [expr {$switch_x - $switch_half - 2.0}]

foreach bit {0 1 2 3} {
    set cell $switch_cell($bit)
    set bus_y [expr {$bus_base + $bit * $bus_pitch}]
    set bus_y_of($bit) $bus_y

    # origin such that the source bar lies on the bus line
    if {[size ms$bit nf] == 1} {
        set first D
    } else {
        set first D0
    }
    set diffusion_y [lindex [pin $cell $first 0 0] 1]
    set diffusion_bottom [expr {$diffusion_y - [size ms$bit w] / 2.0}]
    set origin_y [expr {$bus_y - $diffusion_bottom + 0.5}]
    device sg13_lv_nmos [list w [size ms$bit w] l [size ms$bit l] nf [size ms$bit nf] {*}$switch_extra] \
        $switch_x $origin_y

    set nf [size ms$bit nf]
    if {$nf == 1} {
        set drains [list [lindex [pin $cell D $switch_x $origin_y] 0]]
        set sources [list [lindex [pin $cell S $switch_x $origin_y] 0]]
    } else {
        set x0 [lindex [pin $cell D0 $switch_x $origin_y] 0]
        set step [expr {[lindex [pin $cell S1 $switch_x $origin_y] 0] - $x0}]
        set drains {}
        set sources {}
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2 == 0} {
                lappend drains [expr {$x0 + $k * $step}]
            } else {
                lappend sources [expr {$x0 + $k * $step}]
            }
        }
    }
    set gate_y [lindex [pin $cell G $switch_x $origin_y] 1]
    set middle_y [expr {$diffusion_y + $origin_y}]
    set ring_left [expr {$switch_x + [lindex $switch_bbox($bit) 0]}]

    # sources down to a metal2 bar on the bus line
    foreach x $sources {
        rect m1 [expr {$x - 0.08}] $middle_y [expr {$x + 0.08}] $bus_y
        stack 1 2 $x $bus_y
    }
    wire m2 0.4 [lindex $sources 0] $bus_y $source_stack $bus_y
    stack 2 3 $source_stack $bus_y

    # drains to a metal2 bar across the middle, out to rf_in
    wire m2 0.4 [lindex $drains end] $middle_y $drain_stack $middle_y
    stack 2 5 $drain_stack $middle_y
    set drain_y($bit) $middle_y

    # gates on metal2 along the contact row, out to metal3
    set gates_right [expr {[lindex [lsort -real [concat $drains $sources]] end] + 0.3}]
    rect m2 $gates_right [expr {$gate_y - 0.145}] [expr {$ring_left - 0.9}] [expr {$gate_y + 0.145}]
    stack 2 3 [expr {$ring_left - 0.9}] $gate_y
    set gate_track($bit) $gate_y
}

# mid lines: a metal5 tab above every unit, metal4 up to its bit's bus on metal3
set line_offsets {2.0 -2.0}
foreach bit {0 1 2 3} {set bus_end($bit) $source_stack}
dict for {place kind} $role {
    if {$kind eq "d"} continue
    lassign [split $place ,] i j
    set x [expr {$i * $pitch_x + [lindex $line_offsets [expr {$j - 1}]]}]
    set edge [expr {$j * $pitch_y + $unit_l / 2.0}]
    rect m5 [expr {$x - 0.41}] $edge [expr {$x + 0.41}] [expr {$edge + 1.5}]
    stack 4 5 $x [expr {$edge + 1.09}]
    wire m4 0.6 $x [expr {$edge + 1.09}] $x $bus_y_of($kind)
    stack 3 4 $x $bus_y_of($kind)
    set bus_end($kind) [expr {max($bus_end($kind), $x)}]
}
foreach bit {0 1 2 3} {
    wire m3 0.6 $source_stack $bus_y_of($bit) $bus_end($bit) $bus_y_of($bit)
}

# pull-downs, gate resistors and the rf_in pull-down left of the switches
set field_top [expr {$bus_base - 2.0}]
set field_right [expr {$drain_stack - 4.0}]
set x $field_right
set field_ring_y {}
foreach device {rpd rd0 rd1 rd2 rd3 rg0 rg1 rg2 rg3} {
    set parameters [resistor_parameters $device]
    lassign [extent rhigh $parameters] cell bbox
    lassign $bbox llx lly urx ury
    set origin_x [expr {$x - $urx}]
    set origin_y [expr {$field_top - $ury}]
    device rhigh $parameters $origin_x $origin_y
    set ring_bottom [lindex [pin $cell B $origin_x $origin_y] 1]
    set ring_top [expr {2 * $origin_y - $ring_bottom}]
    lassign [chain $cell [size $device segments] $origin_x $origin_y] end_a end_b
    switch -glob $device {
        rpd {
            to_ring $end_b $ring_top $ring_bottom
            set track $drain_y(0)
            set target $drain_stack
        }
        rd* {
            to_ring $end_b $ring_top $ring_bottom
            set bit [string index $device end]
            set track $bus_y_of($bit)
            set target $source_stack
        }
        rg* {
            set bit [string index $device end]
            lassign [lead $end_b 1.2] label_x label_y
            port_label b$bit m2 $label_x $label_y
            set track $gate_track($bit)
            set target [expr {$switch_x + [lindex $switch_bbox($bit) 0] - 0.9}]
        }
    }
    lassign $end_a ax ay
    wire m2 0.3 $ax $ay $ax $track
    stack 2 3 $ax $track
    wire m3 0.4 $ax $track $target $track
    set field_ring_y $ring_top
    set field_left [expr {$origin_x + $llx}]
    set x [expr {$field_left - 1.0}]
}

# field guard rings share one metal1 bar along their top rows
wire m1 0.3 $field_left $field_ring_y $field_right $field_ring_y

# series, coupling and shunt capacitors right of the array, gate on their top plates
set cf_w [size cf w]
set cf_l [size cf l]
set cc_w [size cc w]
set cc_l [size cc l]
set csh_w [size csh w]
set csh_l [size csh l]
set cf_x [expr {$bank_right + 1.0 + $cf_w / 2.0 + 0.6}]
set cf_y [expr {$bank_bottom + $cf_l / 2.0 + 0.6}]
set cc_x [expr {$cf_x + $cf_w / 2.0 + 2.4 + $cc_w / 2.0}]
set cc_y [expr {$bank_bottom + $cc_l / 2.0 + 0.6}]
set csh_x [expr {$cc_x + $cc_w / 2.0 + 2.4 + $csh_w / 2.0}]
set csh_y [expr {$bank_bottom + $csh_l / 2.0 + 0.6}]
device cap_cmim [list w $cf_w l $cf_l] $cf_x $cf_y
device cap_cmim [list w $cc_w l $cc_l] $cc_x $cc_y
device cap_cmim [list w $csh_w l $csh_l] $csh_x $csh_y
set caps_top [expr {max($cf_y + $cf_l / 2.0, $cc_y + $cc_l / 2.0) + 0.6}]
wire m6 2.0 [expr {$last_column * $pitch_x}] 0 $cf_x 0
wire m6 2.0 $cf_x $cc_y $cc_x $cc_y

wire m6 2.0 $cc_x $csh_y $csh_x $csh_y
set east [expr {$csh_x + $csh_w / 2.0 + 1.8}]
wire m5 2.0 $csh_x $csh_y $east $csh_y
stack 4 5 $east $csh_y

# rf_in: wide metal5 from the switch drains round the bottom to the cf bottom plate
set rf_y [expr {$bank_bottom - 4.0}]
path m5 3.0 [list $drain_stack $drain_y(3) $drain_stack $rf_y $cf_x $rf_y $cf_x $cf_y]
port_label rf_in m5 $drain_stack $rf_y

# inverter: nmos and pmos side by side, gates at the bottom, drains on one strap
set inverter_extra {conn_gates 1 viasrc 0 guard 1 topc 0 botc 1 set_y_to_guard 1.0}
set mn_parameters [list w [size mn w] l [size mn l] nf [size mn nf] {*}$inverter_extra]
set mp_parameters [list w [size mp w] l [size mp l] nf [size mp nf] {*}$inverter_extra]
lassign [extent sg13_lv_nmos $mn_parameters] mn_cell mn_bbox
lassign [extent sg13_lv_pmos $mp_parameters] mp_cell mp_bbox
set mp_x [expr {$cc_x - $cc_w / 2.0 + 1.0 - [lindex $mp_bbox 0]}]
set mn_x [expr {$mp_x + [lindex $mp_bbox 0] - 2.0 - [lindex $mn_bbox 2]}]
set mn_offset [lindex [pin $mn_cell D0 0 0] 1]
set mp_offset [lindex [pin $mp_cell D0 0 0] 1]
set inverter_y [expr {$caps_top + 2.0 - min([lindex $mn_bbox 1] - $mn_offset, [lindex $mp_bbox 1] - $mp_offset)}]
set mn_y [expr {$inverter_y - $mn_offset}]
set mp_y [expr {$inverter_y - $mp_offset}]
device sg13_lv_nmos $mn_parameters $mn_x $mn_y
device sg13_lv_pmos $mp_parameters $mp_x $mp_y

# column positions, sources up to the ring, gate row stacked to a metal bar
proc columns {cell device x y} {
    set nf [size $device nf]
    set x0 [lindex [pin $cell D0 $x $y] 0]
    set step [expr {[lindex [pin $cell S1 $x $y] 0] - $x0}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$x0 + $k * $step}]
    }
    return $result
}

proc ring_of {cell x y} {
    # guard ring centre lines: left bottom right top
    lassign [pin $cell B $x $y] bx by
    load $cell
    select top cell
    lassign [box values] llx lly urx ury
    load alrim_core
    set inset [expr {$by - ($lly + $y)}]
    return [list [expr {$llx + $x + $inset}] $by [expr {$urx + $x - $inset}] [expr {$ury + $y - $inset}]]
}

proc gate_bar {left right y top_layer} {
    rect m2 $left [expr {$y - 0.145}] $right [expr {$y + 0.145}]
    for {set level 2} {$level < $top_layer} {incr level} {
        set upper [expr {$level + 1}]
        rect via$level [expr {$left + 0.06}] [expr {$y - 0.1}] [expr {$right - 0.06}] [expr {$y + 0.1}]
        rect m$upper $left [expr {$y - 0.145}] $right [expr {$y + 0.145}]
    }
}

foreach {device cell x y top_layer} [list mn $mn_cell $mn_x $mn_y 5 mp $mp_cell $mp_x $mp_y 3] {
    set xs [columns $cell $device $x $y]
    lassign [ring_of $cell $x $y] ring_left ring_bottom ring_right ring_top
    set gate_y [lindex [pin $cell G $x $y] 1]
    for {set k 1} {$k < [llength $xs]} {incr k 2} {
        set column [lindex $xs $k]
        rect m1 [expr {$column - 0.08}] $inverter_y [expr {$column + 0.08}] $ring_top
    }
    gate_bar [expr {[lindex $xs 0] - 0.1}] [expr {[lindex $xs end] + 0.1}] $gate_y $top_layer
    set gate_row($device) [list [lindex $xs 0] [lindex $xs end] $gate_y]
    set ring($device) [list $ring_left $ring_bottom $ring_right $ring_top]
    set first_drain($device) [lindex $xs 0]
    set last_drain($device) [lindex $xs end]
}
wire m2 0.6 $first_drain(mn) $inverter_y $last_drain(mp) $inverter_y
port_label out m2 [expr {($last_drain(mn) + $first_drain(mp)) / 2.0}] $inverter_y

# nmos gate row up to the cf top plate
lassign $gate_row(mn) left right gate_y
set mn_gate_x [expr {$left + 1.0}]
set mn_gate_y $gate_y
stack 5 6 $mn_gate_x $mn_gate_y
wire m6 2.0 $mn_gate_x $cf_y $mn_gate_x $mn_gate_y

# cc bottom plate up to the pmos gate row
lassign $gate_row(mp) left right gp_y
set gp_x [expr {max($left + 1.2, $cc_x - $cc_w / 2.0 + 2.0)}]
wire m5 0.82 $gp_x $cc_y $gp_x $gp_y
stack 3 5 $gp_x $gp_y

# fast-settle gate right of the pmos, gates at the top, led out to the left
# the kit's gate via1 is too close to the drain metal2 on short fingers, so the
# gate is led out on an own via above the contact row
set tg_extra {guard 1 topc 1 botc 0 ccols 2 set_y_to_guard 1.3 viagate 0}
set x [expr {$mp_x + [lindex $mp_bbox 2] + 1.5}]
set tg_gate_y [expr {$inverter_y + 4.0}]
set taps {}
foreach {device generator} {mfp sg13_lv_pmos mfn sg13_lv_nmos mip sg13_lv_pmos min sg13_lv_nmos} {
    set parameters [list w [size $device w] l [size $device l] nf 1 {*}$tg_extra]
    lassign [extent $generator $parameters] cell bbox
    set origin_x [expr {$x - [lindex $bbox 0] + 1.0}]
    set origin_y [expr {$tg_gate_y - [lindex [pin $cell G 0 0] 1]}]
    device $generator $parameters $origin_x $origin_y
    lassign [ring_of $cell $origin_x $origin_y] ring_left ring_bottom ring_right ring_top
    set gate_x [expr {$origin_x + [lindex $bbox 0] - 0.9}]
    set gate_pin_x [lindex [pin $cell G $origin_x $origin_y] 0]
    set gate_lead_y [expr {$tg_gate_y + 0.55}]
    rect m1 [expr {$gate_pin_x - 0.11}] $tg_gate_y [expr {$gate_pin_x + 0.11}] [expr {$gate_lead_y + 0.15}]
    pad via1 $gate_pin_x $gate_lead_y 0.2
    wire m2 0.3 $gate_x $gate_lead_y $gate_pin_x $gate_lead_y
    stack 2 3 $gate_x $gate_lead_y
    set terminal($device,g) [list $gate_x $gate_lead_y]
    foreach end {d s} {
        lassign [pin $cell [string toupper $end] $origin_x $origin_y] px py
        set py [expr {$py - [size $device w] / 2.0}]
        stack 2 3 $px $py
        set terminal($device,$end) [list $px $py]
    }
    set terminal($device,ring) [list $ring_right $ring_top]
    set top($device) [expr {$origin_y + [lindex $bbox 3]}]
    set x [expr {$origin_x + [lindex $bbox 2] + 1.0}]
}

# rb beside the gate, rf left of the nmos
proc resistor {device generator x y} {
    set parameters [resistor_parameters $device]
    lassign [extent $generator $parameters] cell bbox
    set origin_x [expr {$x - [lindex $bbox 0]}]
    set origin_y [expr {$y - [lindex $bbox 1]}]
    device $generator $parameters $origin_x $origin_y
    set ends [chain $cell [size $device segments] $origin_x $origin_y]
    lassign [ring_of $cell $origin_x $origin_y] ring_left ring_bottom ring_right ring_top
    return [list $ends [list $ring_right $ring_top] [expr {$origin_y + [lindex $bbox 3]}]]
}
lassign [resistor rb rhigh [expr {$x + 0.5}] [expr {$caps_top + 2.0}]] rb_ends terminal(rb,ring) top(rb)
lassign [lead [lindex $rb_ends 0] 1.0] ax ay
stack 2 3 $ax $ay
set terminal(rb,a) [list $ax $ay]
lassign [lead [lindex $rb_ends 1] 1.0] bx by
wire m2 0.3 $bx $by [expr {$bx + 2.0}] $by
stack 2 3 [expr {$bx + 2.0}] $by
set terminal(rb,b) [list [expr {$bx + 2.0}] $by]

lassign [ring_of $mn_cell $mn_x $mn_y] mn_ring_left
lassign [resistor rf rppd [expr {$mn_ring_left - 6.0}] [expr {$caps_top + 2.0}]] rf_ends terminal(rf,ring) top(rf)
lassign [lead [lindex $rf_ends 0] 1.2] fx fy
port_label fb m2 $fx $fy
lassign [lead [lindex $rf_ends 1] 1.2] gx gy
stack 2 5 $gx $gy
path m5 0.82 [list $gx $gy $mn_gate_x $gy $mn_gate_x $mn_gate_y]

# ring taps
set terminal(mn,ring) [lrange $ring(mn) 2 3]
set terminal(mp,ring) [lrange $ring(mp) 2 3]
foreach device {mn mp mfp mfn mip min rb rf} {
    stack 1 3 {*}$terminal($device,ring)
}
lassign $gate_row(mp) left right gp_y
set terminal(mp,g) [list [expr {$left + 0.3}] $gp_y]

# metal4 tracks above the top row, metal3 drops
set nets {
    vss    {mn,ring mfn,ring min,ring rb,ring rf,ring min,s}
    vdd    {mp,ring mfp,ring mip,ring mip,s}
    gp     {mp,g mfp,s mfn,d rb,a}
    vbp    {mfp,d mfn,s rb,b}
    fast   {mfn,g mip,g min,g}
    fast_b {mfp,g mip,d min,d}
}
set highest 0
foreach device {mn mp mfp mfn mip min rb rf} {
    set highest [expr {max($highest, [lindex $terminal($device,ring) 1])}]
}
set track_y [expr {$highest + 1.5}]
set track_left [expr {[lindex $terminal(rf,ring) 0] - 1.0}]
set track_right [expr {[lindex $terminal(rb,b) 0] + 1.0}]
foreach {net members} $nets {
    foreach member $members {
        lassign $terminal($member) px py
        wire m3 0.3 $px $py $px $track_y
        stack 3 4 $px $track_y
    }
    wire m4 0.4 $track_left $track_y $track_right $track_y
    set net_track($net) $track_y
    set track_y [expr {$track_y + 0.9}]
}
foreach net {vss vdd vbp fast} {
    port_label $net m4 $track_left $net_track($net)
}

# vss on metal4 round the outside: top tracks, shunt bottom plate, field and switch rings
set south [expr {$rf_y - 3.5}]
set west [expr {$drain_stack - 2.6}]
path m4 0.6 [list $track_right $net_track(vss) $east $net_track(vss) $east $south $west $south $west $field_ring_y]
wire m1 0.3 $field_right $field_ring_y $west $field_ring_y
stack 1 4 $west $field_ring_y
set highest_ring $field_ring_y
foreach bit {0 1 2 3} {
    set y [expr {$bus_y_of($bit) - 1.2}]
    lassign [ring_of $switch_cell($bit) $switch_x 0] ring_left
    stack 1 4 [expr {$ring_left + 0.1}] $y
    wire m4 0.4 $west $y [expr {$ring_left + 0.1}] $y
    set highest_ring [expr {max($highest_ring, $y)}]
}
wire m4 0.6 $west $field_ring_y $west $highest_ring
port_label vss m4 $west $south

gds write $out/alrim_core.gds
quit -noprompt
