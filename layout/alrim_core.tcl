# device sizes in um, matching the alrim_core schematic
# mos: w is one finger, so the schematic's w is w * nf
# resistors: l is the schematic's length, drawn as segments straight pieces of
# l / segments each in one guard ring and joined in series
# md, mi_n and mi_p: each bit's pull-down switch and its inverter
set sizes {
    mn     {w 7     l 0.13 nf 20}
    mp     {w 6.25  l 0.13 nf 32}
    mpr    {w 6.25  l 0.13 nf 6}
    mfn    {w 4     l 0.13 nf 1}
    mfp    {w 8     l 0.13 nf 1}
    min    {w 0.5   l 0.13 nf 1}
    mip    {w 1     l 0.13 nf 1}
    ms0    {w 7.5   l 0.13 nf 2}
    ms1    {w 7.5   l 0.13 nf 4}
    ms2    {w 7.5   l 0.13 nf 8}
    ms3    {w 7.5   l 0.13 nf 16}
    md     {w 1     l 0.13 nf 1}
    mi_n   {w 0.5   l 0.13 nf 1}
    mi_p   {w 1     l 0.13 nf 1}
    rf     {w 0.5   l 32    segments 3}
    rb     {w 0.5   l 9.9   segments 1}
    rpd    {w 0.5   l 75    segments 3}
    rd0    {w 0.5   l 135   segments 5}
    rd1    {w 0.5   l 67.5  segments 3}
    rd2    {w 0.5   l 33.8  segments 1}
    rd3    {w 0.5   l 16.9  segments 1}
    rg0    {w 0.5   l 73.5  segments 3}
    rg1    {w 0.5   l 73.5  segments 3}
    rg2    {w 0.5   l 73.5  segments 3}
    rg3    {w 0.5   l 36.75 segments 1}
    cc     {w 40.8  l 40.8}
    csh    {w 19    l 19}
    cf     {w 27    l 27}
    unit   {w 12    l 12}
}

# bank rows, bottom to top, inside the ring of dummies (d); the switches run
# in a channel between the two rows
set pattern {
    {3 2 3 d 1 3 2 3}
    {3 2 3 1 0 3 2 3}
}

# Path resistance from rf_in through each bit to the inverter's gates, from a
# solve of the resistor network of signoff's extraction with parasitics "rc"
# (make rc) at these sizes, the switch fingers' own metal included: rf_in to
# the bit's switch sources, its drains to its units' plates, and the plates
# to the inverter's gates.
#   bit 0: 1.96 + 1.82 + 1.09 = 4.87 ohm
#   bit 1: 1.11 + 0.91 + 1.07 = 3.09 ohm
#   bit 2: 0.63 + 0.46 + 1.04 = 2.13 ohm
#   bit 3: 0.38 + 0.23 + 1.04 = 1.65 ohm
# Bits 0 to 2 are over 2 ohm. A hand count of via cuts at 9 ohm and metal at
# the kit's sheet values, which left the fingers' metal out, gave 1.1 to
# 1.4 ohm for a bank of the same structure.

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

# via stack of one cut a level between two metals (1 to 7) at one point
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

# via stack of three cuts a level along a horizontal line
proc landing {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        set upper [expr {$level + 1}]
        pad m$level $x $y 1.2 0.4
        pad via$level $x $y 1.1 0.3
        pad m$upper $x $y 1.2 0.4
    }
}

# both metals of a level over a rectangle, with as many cuts as fit; Magic
# draws the cuts inside the via area with the kit's border, so the metals
# reach past the cuts by the enclosures the rules ask
proc vias {level x1 y1 x2 y2} {
    set upper [expr {$level + 1}]
    set inset [dict get {1 0.05 2 0.05 3 0.05 4 0.05 5 0.35 6 0.05} $level]
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    rect m$level $x1 $y1 $x2 $y2
    rect m$upper $x1 $y1 $x2 $y2
    rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# substrate tie along a line, with its own metal1
proc ptap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect psc [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
}

proc port_label {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make
}

# make a device and place its origin at x y; returns the cell name
proc device {generator parameters x y {orientation {}}} {
    set cell [magic::gencell_makecell sg13g2::$generator {*}$parameters]
    load alrim_core
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [grid $x] [grid $y]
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

# one finger in its own guard ring, gate contact at the top; the kit's gate
# via1 is too close to the drain metal2 on short fingers, so the gate is led
# out on an own via above the contact row to a stack left of the ring
proc small_parameters {device} {
    return [list w [size $device w] l [size $device l] nf 1 \
        guard 1 topc 1 botc 0 ccols 2 set_y_to_guard 1.3 viagate 0]
}

# returns the gate's stack (g) and via (pin), the foot (d, s) and middle
# (d_mid, s_mid) of each contact row, the ring and the cell's x and right edge
proc gated {device generator left gate_y} {
    set parameters [small_parameters $device]
    lassign [extent $generator $parameters] cell bbox
    set x [expr {$left - [lindex $bbox 0] + 1.0}]
    set y [expr {$gate_y - [lindex [pin $cell G 0 0] 1]}]
    device $generator $parameters $x $y
    set gate_x [expr {$left + 0.1}]
    set pin_x [lindex [pin $cell G $x $y] 0]
    set lead_y [expr {$gate_y + 0.55}]
    rect m1 [expr {$pin_x - 0.11}] $gate_y [expr {$pin_x + 0.11}] [expr {$lead_y + 0.15}]
    pad via1 $pin_x $lead_y 0.2
    wire m2 0.3 $gate_x $lead_y $pin_x $lead_y
    stack 2 3 $gate_x $lead_y
    set placed [dict create g [list $gate_x $lead_y] pin [list $pin_x $lead_y] \
        ring [ring_of $cell $x $y] x $x right [expr {$x + [lindex $bbox 2]}]]
    foreach end {d s} {
        lassign [pin $cell [string toupper $end] $x $y] px py
        dict set placed $end [list $px [expr {$py - [size $device w] / 2.0}]]
        dict set placed ${end}_mid [list $px $py]
    }
    return $placed
}

load alrim_core

# bank: units on a grid of columns, a ring of dummies round the two pattern
# rows, and a channel between the rows that holds each unit's own switch

if {[llength $pattern] != 2} {error "the bank's channel needs two pattern rows"}
set unit_w [size unit w]
set unit_l [size unit l]
set pitch_x [expr {$unit_w + 3.0}]
set pitch_y [expr {$unit_l + 3.0}]
# the generator's bottom plate (metal5) reaches 0.6 um past the MIM, its
# top-plate metal (topmetal1) stops 0.2 um inside it
set plate_x [expr {$unit_w / 2.0 + 0.6}]
set plate_y [expr {$unit_l / 2.0 + 0.6}]
set top_x [expr {$unit_w / 2.0 - 0.2}]
set top_y [expr {$unit_l / 2.0 - 0.2}]
set columns [expr {[llength [lindex $pattern 0]] + 2}]
set last_column [expr {$columns - 1}]

# each unit gets an equal share of its bit's switch fingers
set part_nf {}
foreach bit {0 1 2 3} {
    set count [llength [lsearch -all [join $pattern] $bit]]
    if {$count != 1 << $bit} {error "bank pattern holds $count units of bit $bit"}
    set nf [size ms$bit nf]
    if {$nf % $count || $nf < 2 * $count} {error "ms$bit has $nf fingers for $count units"}
    dict set part_nf $bit [expr {$nf / $count}]
}

# switch of one unit: drains (even stripes) are the middle node on metal2,
# sources (odd stripes) reach rf_in on metal1, gate contacts at the unit's end
set part_cell {}
set part_half 0
foreach bit {0 1 2 3} {
    set parameters [list w [size ms$bit w] l [size ms$bit l] nf [dict get $part_nf $bit] \
        conn_gates 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 100 viagate 0]
    lassign [extent sg13_lv_nmos $parameters] cell bbox
    dict set part_cell $bit [list $cell $parameters]
    set part_half [expr {max($part_half, -[lindex $bbox 1], [lindex $bbox 3])}]
}
# channel offsets from a switch's origin (its centre), along its fingers:
# the bus edge clears the drain metal by 0.2 um, the middle node's pad starts
# past the gate contacts, and a substrate tie runs under that pad
set bus_half 3.0
set bus_gap [expr {$part_half + 0.075}]
set pad_start [expr {$part_half + 0.275}]
set pad_height 3.0
set tie_offset [expr {$part_half + 0.75}]
set half_channel [expr {$bus_half + $bus_gap + $pad_start + $pad_height}]

# rows: 0 and 3 dummies, 1 and 2 the pattern, the channel between 1 and 2
set row_y [list 0.0 $pitch_y]
lappend row_y [expr {$pitch_y + 2.0 * ($plate_y + $half_channel)}]
lappend row_y [expr {[lindex $row_y 2] + $pitch_y}]
set channel_y [expr {$pitch_y + $plate_y + $half_channel}]
proc column_x {i} {return [expr {$i * $::pitch_x}]}
proc row_y {j} {return [lindex $::row_y $j]}

set role {}
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        set kind d
        if {$i > 0 && $i < $last_column && ($j == 1 || $j == 2)} {
            set kind [lindex $pattern [expr {$j - 1}] [expr {$i - 1}]]
        }
        dict set role $i,$j $kind
        device cap_cmim [list w $unit_w l $unit_l] [column_x $i] [row_y $j]
    }
}
proc active {i j} {return [expr {[dict get $::role $i,$j] ne "d"}]}

set bank_left [expr {-$plate_x}]
set bank_right [expr {[column_x $last_column] + $plate_x}]
set bank_bottom [expr {-$plate_y}]
set bank_top [expr {[row_y 3] + $plate_y}]

# dummies: both plates on vss, bottom plates joined on metal5 and top plates
# on topmetal1 round the ring, the two tied at each link; the channel leaves
# the ring open on the right for rf_in and the gate
proc dummy_link {i1 j1 i2 j2} {
    set x1 [column_x $i1]
    set y1 [row_y $j1]
    set x2 [column_x $i2]
    set y2 [row_y $j2]
    wire m5 2.0 $x1 $y1 $x2 $y2
    wire m6 2.0 $x1 $y1 $x2 $y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$j1 != $j2 && abs($y2 - $y1) > $::pitch_y} {
        # across the channel: tie where the gap between plates is
        set ym [expr {min($y1, $y2) + $::plate_y + 1.0}]
    }
    stack 5 6 $xm $ym
}
for {set i 0} {$i < $last_column} {incr i} {
    dummy_link $i 0 [expr {$i + 1}] 0
    dummy_link $i 3 [expr {$i + 1}] 3
}
foreach j {0 1 2} {
    dummy_link 0 $j 0 [expr {$j + 1}]
}
dummy_link $last_column 0 $last_column 1
dummy_link $last_column 2 $last_column 3
dict for {place kind} $role {
    lassign [split $place ,] i j
    if {$kind ne "d" || $i == 0 || $i == $last_column || $j == 0 || $j == 3} continue
    dummy_link $i $j $i [expr {$j == 1 ? 0 : 3}]
}

# gate: the units' top plates joined on topmetal1 along each row, across the
# channel between columns whose four units are all active, and over the last
# column of units, whence it leaves through the ring's opening
for {set j 1} {$j <= 2} {incr j} {
    for {set i 1} {$i < $last_column - 1} {incr i} {
        if {[active $i $j] && [active [expr {$i + 1}] $j]} {
            rect m6 [expr {[column_x $i] + $top_x}] [expr {[row_y $j] - $top_y}] \
                [expr {[column_x [expr {$i + 1}]] - $top_x}] [expr {[row_y $j] + $top_y}]
        }
    }
}
for {set i 1} {$i < $last_column - 1} {incr i} {
    set k [expr {$i + 1}]
    if {[active $i 1] && [active $k 1] && [active $i 2] && [active $k 2]} {
        rect m6 [expr {[column_x $i] + $top_x}] [expr {[row_y 1] - $top_y}] \
            [expr {[column_x $k] - $top_x}] [expr {[row_y 2] + $top_y}]
    }
}
set exit_column [expr {$last_column - 1}]
if {![active $exit_column 1] || ![active $exit_column 2]} {error "the gate leaves over a column of units"}
# the last column's plates joined across the channel, 1.7 um clear of the
# ring's top-plate metal; the exit to the capacitors leaves from there
set exit_x [expr {[column_x $exit_column] - $top_x}]
set descent_right [expr {[column_x $last_column] - $top_x - 1.7}]
rect m6 $exit_x [expr {[row_y 1] - $top_y}] $descent_right [expr {[row_y 2] + $top_y}]
set exit_low [expr {[row_y 1] + $top_y + 1.7}]
set exit_high [expr {[row_y 2] - $top_y - 1.7}]

# line slots across a switch body, in its own coordinates along the fingers:
# gate lines on metal3 toward the bus, middle-node lines on metal4 beyond
proc gate_slot {bit} {return [expr {-$::part_half + 0.9 + 0.7 * $bit}]}
proc mid_slot {bit} {return [expr {-$::part_half + 0.9 + 0.7 * (4 + $bit) + 0.3}]}
if {[mid_slot 3] + 0.5 > $pad_start} {error "the switch is too short for its lines"}

# switch rows, side +1 for row 2 above the channel, -1 (flipped) for row 1;
# each row has a substrate tie under its pads, tied to the dummies' metal5
# where the ring crosses the channel, and its lines run out to the left
set join_x [expr {$bank_left - 2.0}]
set join_pitch 1.6
set bus_left [expr {[column_x 1] - 2.0}]
set line_end {}
foreach j {1 2} {
    set side [expr {$j == 2 ? 1 : -1}]
    set origin_y [expr {$channel_y + $side * ($bus_half + $bus_gap)}]
    set orientation [expr {$side > 0 ? {} : {v}}]
    set tie_y [expr {$origin_y + $side * $tie_offset}]
    ptap [expr {$bank_left - 0.5}] [expr {[column_x $last_column] - $plate_x - 0.5}] $tie_y
    stack 1 5 [column_x 0] $tie_y
    for {set i 1} {$i < $last_column} {incr i} {
        set bit [dict get $role $i,$j]
        if {$bit eq "d"} continue
        lassign [dict get $part_cell $bit] cell parameters
        set x [column_x $i]
        device sg13_lv_nmos $parameters $x $origin_y $orientation
        set nf [dict get $part_nf $bit]
        set d0 [lindex [pin $cell D0 0 0] 0]
        set step [expr {[lindex [pin $cell S1 0 0] 0] - $d0}]
        set gate_y [lindex [pin $cell G 0 0] 1]
        # sources: metal1 straight into the bus
        for {set k 1} {$k < $nf + 1} {incr k 2} {
            set sx [expr {$x + $d0 + $k * $step}]
            rect m1 [expr {$sx - 0.13}] [expr {$origin_y - $side * ($part_half - 0.25 - 0.05)}] \
                [expr {$sx + 0.13}] [expr {$origin_y - $side * ($part_half - 0.05)}]
        }
        # drains: metal2 over the gate contacts into the pad, vias to metal5
        set first [expr {$x + $d0 - 0.1}]
        set pad_left [expr {$x - $plate_x + 1.6}]
        set pad_right [expr {$x + $plate_x - 1.6}]
        set near [expr {$origin_y + $side * ($part_half - 0.6)}]
        set pad_low [expr {$origin_y + $side * $pad_start}]
        set pad_high [expr {$origin_y + $side * ($pad_start + $pad_height)}]
        rect m2 $first $near $pad_right $pad_low
        foreach level {2 3 4} {
            vias $level $pad_left $pad_low $pad_right $pad_high
        }
        # gate: out past the first drain on metal1, down to its line on metal2
        set via_x [expr {$first - 0.6}]
        set via_y [expr {$origin_y + $side * $gate_y}]
        rect m1 [expr {$via_x}] [expr {$via_y - 0.08}] [expr {$x + $d0 + 0.15}] [expr {$via_y + 0.08}]
        stack 1 2 $via_x $via_y
        set line_y [expr {$origin_y + $side * [gate_slot $bit]}]
        wire m2 0.3 $via_x $via_y $via_x $line_y
        stack 2 3 $via_x $line_y
        dict set line_end $j,g$bit $via_x
        # middle node: metal5 from the pad down to its line on metal4
        set mid_x [expr {$x + $d0 + $nf * $step + 1.0}]
        set line_y [expr {$origin_y + $side * [mid_slot $bit]}]
        wire m5 0.5 $mid_x $line_y $mid_x [expr {$pad_low + $side * 0.3}]
        landing 4 5 $mid_x $line_y
        dict set line_end $j,m$bit $mid_x
    }
    foreach bit {0 1 2 3} {
        if {[dict exists $line_end $j,g$bit]} {
            wire m3 0.3 $join_x [expr {$origin_y + $side * [gate_slot $bit]}] \
                [dict get $line_end $j,g$bit] [expr {$origin_y + $side * [gate_slot $bit]}]
            wire m4 0.3 $join_x [expr {$origin_y + $side * [mid_slot $bit]}] \
                [dict get $line_end $j,m$bit] [expr {$origin_y + $side * [mid_slot $bit]}]
        }
    }
    dict set origin_of $j $origin_y
}

# the lower row's lines join the upper row's at the bank's left edge
foreach bit {0 1 2 3} {
    if {![dict exists $line_end 1,g$bit]} continue
    set x [expr {$join_x - $join_pitch * $bit}]
    foreach {kind slot layers} {g gate_slot {2 3} m mid_slot {4 5}} {
        set low [expr {[dict get $origin_of 1] - [$slot $bit]}]
        set high [expr {[dict get $origin_of 2] + [$slot $bit]}]
        lassign $layers from to
        set layer [expr {$kind eq "g" ? "m2" : "m5"}]
        set line [expr {$kind eq "g" ? "m3" : "m4"}]
        wire $line 0.3 $x $low $join_x $low
        wire $line 0.3 $x $high $join_x $high
        wire $layer 0.4 $x $low $x $high
        if {$kind eq "g"} {
            stack $from $to $x $low
            stack $from $to $x $high
        } else {
            landing $from $to $x $low
            landing $from $to $x $high
        }
    }
}

# rf_in bus along the channel on metal1 to metal5, vias along its length
set bus_right [expr {[column_x $last_column] + $plate_x + 2.0}]
set bus_low [expr {$channel_y - $bus_half}]
set bus_high [expr {$channel_y + $bus_half}]
rect m1 $bus_left [expr {$bus_low - 0.125}] [column_x $last_column] [expr {$bus_high + 0.125}]
foreach level {1 2 3 4} {
    vias $level $bus_left $bus_low [column_x $last_column] $bus_high
}
rect m5 $bus_left $bus_low $bus_right $bus_high
port_label rf_in m2 [expr {[column_x $last_column] - 1.0}] $channel_y

# pull-downs, gate resistors and the rf_in pull-down left of the bank, tops
# up to the tracks that carry the upper row's lines on, bottoms in one line
set upper [dict get $origin_of 2]
set field_top [expr {$channel_y - 1.75}]
set field_right [expr {$join_x - $join_pitch * 3 - 2.0}]
set tallest 0
foreach device {rpd rd0 rd1 rd2 rd3 rg0 rg1 rg2 rg3} {
    set parameters [resistor_parameters $device]
    lassign [extent rhigh $parameters] cell bbox
    dict set field $device [list $cell $parameters $bbox]
    set tallest [expr {max($tallest, [lindex $bbox 3] - [lindex $bbox 1])}]
}
set field_bottom [expr {$field_top - $tallest}]

proc field_width {device} {
    set bbox [lindex [dict get $::field $device] 2]
    return [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
}

# returns the chain's two ends, the ring's top and bottom rows and the left edge
proc field_resistor {device right} {
    lassign [dict get $::field $device] cell parameters bbox
    set x [expr {$right - [lindex $bbox 2]}]
    set y [expr {$::field_bottom - [lindex $bbox 1]}]
    device rhigh $parameters $x $y
    set ring_bottom [lindex [pin $cell B $x $y] 1]
    set ring_top [expr {2 * $y - $ring_bottom}]
    lassign [chain $cell [size $device segments] $x $y] end_a end_b
    return [list $end_a $end_b $ring_top $ring_bottom [expr {$x + [lindex $bbox 0]}]]
}

lassign [field_resistor rpd $field_right] end_a end_b ring_top ring_bottom field_left
to_ring $end_b $ring_top $ring_bottom
lassign $end_a ax ay
wire m2 0.3 $ax $ay $ax $channel_y
landing 1 2 $ax $channel_y
wire m1 0.4 $ax $channel_y $bus_left $channel_y
set track_left [expr {$ax - 0.3}]
set bar_y $ring_bottom

# each bit's switch and inverter under its two resistors, nmos above pmos
foreach {device generator} {md sg13_lv_nmos mi_n sg13_lv_nmos mi_p sg13_lv_pmos} {
    lassign [extent $generator [small_parameters $device]] cell bbox
    set gate_y [lindex [pin $cell G 0 0] 1]
    dict set heights $device [list [expr {[lindex $bbox 3] - $gate_y}] [expr {$gate_y - [lindex $bbox 1]}]]
    dict set widths $device [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
}
set nmos_gate [expr {$field_bottom - 1.0 - max([lindex [dict get $heights md] 0], [lindex [dict get $heights mi_n] 0])}]
set nmos_bottom [expr {$nmos_gate - max([lindex [dict get $heights md] 1], [lindex [dict get $heights mi_n] 1])}]
set pmos_gate [expr {$nmos_bottom - 1.5 - [lindex [dict get $heights mi_p] 0]}]
# switch, inverter and their gate stacks side by side
set device_span [expr {[dict get $widths md] + 1.0 + 0.5 + [dict get $widths mi_n] + 1.0 + 0.1}]

proc source_to_ring {placed} {
    lassign [dict get $placed s_mid] x y
    rect m1 [expr {$x - 0.1}] [expr {$y - 0.1}] [lindex [dict get $placed ring] 2] [expr {$y + 0.1}]
}

set right [expr {$field_left - 1.0}]
foreach bit {0 1 2 3} {
    if {[size rd$bit segments] % 2 == 0 || [size rg$bit segments] % 2 == 0} {
        error "rd$bit and rg$bit need odd segment counts, which end them at the bottom"
    }
    set width [expr {max([field_width rd$bit] + 1.0 + [field_width rg$bit], $device_span)}]
    set left [expr {$right - $width}]
    lassign [field_resistor rd$bit $right] rd_a rd_b
    lassign [field_resistor rg$bit [expr {$left + [field_width rg$bit]}]] rg_a rg_b

    # tops to the middle-node and gate tracks
    lassign $rd_a ax ay
    set track [expr {$upper + [mid_slot $bit]}]
    wire m2 0.3 $ax $ay $ax $track
    landing 2 4 $ax $track
    set track_left [expr {min($track_left, $ax - 0.3)}]
    lassign $rg_a ax ay
    set track [expr {$upper + [gate_slot $bit]}]
    wire m2 0.3 $ax $ay $ax $track
    stack 2 3 $ax $track
    set track_left [expr {min($track_left, $ax - 0.3)}]

    set switch_left [expr {$right - [dict get $widths md] - 1.0}]
    set inverter_left [expr {$switch_left - 0.5 - [dict get $widths mi_n] - 1.0}]
    set switch [gated md sg13_lv_nmos $switch_left $nmos_gate]
    set inverter_n [gated mi_n sg13_lv_nmos $inverter_left $nmos_gate]
    set inverter_p [gated mi_p sg13_lv_pmos $inverter_left $pmos_gate]
    foreach placed [list $switch $inverter_n $inverter_p] {
        source_to_ring $placed
    }
    foreach placed [list $switch $inverter_n] {
        set x [dict get $placed x]
        rect m1 [expr {$x - 0.15}] [lindex [dict get $placed ring] 3] [expr {$x + 0.15}] $bar_y
    }
    lassign [dict get $inverter_p ring] ring_left rail_y
    stack 1 4 [dict get $inverter_p x] $rail_y
    lappend rail_points [dict get $inverter_p x]

    # bk from rg's lower end to both inverter gates
    lassign [lead $rg_b 1.2] bx by
    port_label b$bit m2 $bx $by
    lassign [dict get $inverter_n g] ngx ngy
    wire m2 0.3 $bx $by $bx $ngy
    wire m2 0.3 $bx $ngy [lindex [dict get $inverter_n pin] 0] $ngy
    wire m3 0.3 $ngx $ngy $ngx [lindex [dict get $inverter_p g] 1]

    # bk_b from the inverter's drains to the switch's gate
    lassign [dict get $inverter_n d] ndx ndy
    lassign [dict get $inverter_p d] pdx pdy
    stack 2 3 $ndx $ndy
    stack 2 3 $pdx $pdy
    wire m3 0.3 $ndx $ndy $ndx $pdy
    lassign [dict get $switch g] sgx sgy
    path m3 0.3 [list $ndx $ndy $sgx $ndy $sgx $sgy]

    # foot from rd's bottom to the switch's drain
    lassign [lead $rd_b 1.2] fx fy
    stack 2 3 $fx $fy
    lassign [dict get $switch d] sdx sdy
    path m3 0.3 [list $fx $fy $sdx $fy $sdx $sdy]
    stack 2 3 $sdx $sdy

    set field_left $left
    set right [expr {$left - 1.0}]
}
foreach bit {0 1 2 3} {
    wire m3 0.3 $track_left [expr {$upper + [gate_slot $bit]}] $join_x [expr {$upper + [gate_slot $bit]}]
    wire m4 0.3 $track_left [expr {$upper + [mid_slot $bit]}] $join_x [expr {$upper + [mid_slot $bit]}]
}

# the guard rings' bottom rows and the nmos rings on one vss bar, tied to the
# dummies' metal5 in the bank's first column; vdd runs along the pmos rings
wire m1 0.3 $field_left $bar_y [column_x 0] $bar_y
stack 1 5 [column_x 0] $bar_y
set vdd_x [expr {$field_left - 1.5}]
wire m4 0.6 $vdd_x $rail_y [tcl::mathfunc::max {*}$rail_points] $rail_y

# series, coupling and shunt capacitors right of the bank, gate on their top
# plates; rf_in's bus reaches the series capacitor's bottom plate
set cf_w [size cf w]
set cf_l [size cf l]
set cc_w [size cc w]
set cc_l [size cc l]
set csh_w [size csh w]
set csh_l [size csh l]
set cf_x [expr {$bank_right + 1.0 + $cf_w / 2.0 + 0.6}]
set cc_x [expr {$cf_x + $cf_w / 2.0 + 2.4 + $cc_w / 2.0}]
set csh_x [expr {$cc_x + $cc_w / 2.0 + 2.4 + $csh_w / 2.0}]
set cf_y $channel_y
set cc_y $channel_y
set csh_y $channel_y
device cap_cmim [list w $cf_w l $cf_l] $cf_x $cf_y
device cap_cmim [list w $cc_w l $cc_l] $cc_x $cc_y
device cap_cmim [list w $csh_w l $csh_l] $csh_x $csh_y
set caps_top [expr {$channel_y + max($cf_l, $cc_l, $csh_l) / 2.0 + 0.6}]
set cf_top_x [expr {$cf_w / 2.0 - 0.2}]
set cf_top_y [expr {$cf_y + $cf_l / 2.0 - 0.2}]
rect m6 $exit_x [expr {max($exit_low, 2.0 * $cf_y - $cf_top_y)}] [expr {$cf_x - $cf_top_x + 1.0}] \
    [expr {min($exit_high, $cf_top_y)}]
set bar [expr {min($cf_l, $cc_l, $csh_l) / 2.0 - 1.0}]
rect m6 $cf_x [expr {$channel_y - $bar}] $csh_x [expr {$channel_y + $bar}]

set east [expr {$csh_x + $csh_w / 2.0 + 3.0}]
rect m5 $csh_x [expr {$csh_y - 2.0}] [expr {$east + 1.5}] [expr {$csh_y + 2.0}]
vias 4 [expr {$east - 1.5}] [expr {$csh_y - 2.0}] [expr {$east + 1.5}] [expr {$csh_y + 2.0}]

# gate lead: the mesh reaches the inverter's gate only through topmetal2, so
# that while topmetal1 is etched the NMOS gate sees none of the bank's plates
# (the kit's rule Ant.b); topvia2 on the series capacitor's plate, a topmetal2
# jumper over a 1.7 um gap in topmetal1, topvia2 on the NMOS side, then topvia1
# and via stacks to its gate
set jumper_rows 6
set jumper_height [expr {$jumper_rows * 1.96 - 1.06 + 1.0 + 0.1}]
set lead_left [expr {$cf_x - $cf_top_x}]
set lead_right [expr {$cf_x + $cf_top_x}]
vias 6 $lead_left [expr {$cf_top_y - $jumper_height}] $lead_right $cf_top_y
set side_low [expr {$cf_top_y + 1.7}]
vias 6 $lead_left $side_low $lead_right [expr {$side_low + $jumper_height}]
rect m7 $lead_left [expr {$cf_top_y - $jumper_height}] $lead_right [expr {$side_low + $jumper_height}]
set stack_low [expr {$side_low + $jumper_height}]
set stack_height 3.5
set stack_high [expr {$stack_low + $stack_height}]
foreach level {2 3 4 5} {
    vias $level $lead_left $stack_low $lead_right $stack_high
}

# inverter: nmos over the lead, pmos and its replica side by side in one
# nwell, gates at the bottom, drains on metal2 straps
set mn_parameters [list w [size mn w] l [size mn l] nf [size mn nf] conn_gates 1 viasrc 0 guard 0 topc 0 botc 1]
set inverter_extra {conn_gates 1 viasrc 0 guard 1 topc 0 botc 1 set_y_to_guard 1.0}
set mp_parameters [list w [size mp w] l [size mp l] nf [size mp nf] {*}$inverter_extra]
set mpr_parameters [list w [size mpr w] l [size mpr l] nf [size mpr nf] {*}$inverter_extra]
lassign [extent sg13_lv_nmos $mn_parameters] mn_cell mn_bbox
lassign [extent sg13_lv_pmos $mp_parameters] mp_cell mp_bbox
lassign [extent sg13_lv_pmos $mpr_parameters] mpr_cell mpr_bbox
# the nmos sits where its own gate via1 row keeps the 0.29 um spacing of a
# large via array from the lead's via1
set mn_gate_y [lindex [pin $mn_cell G 0 0] 1]
set mn_x [expr {$lead_right - 0.3 - [lindex $mn_bbox 2]}]
set mn_y [expr {$stack_high - 0.05 - ($mn_gate_y - 0.095 - 0.29)}]
set inverter_y [expr {$mn_y + [lindex [pin $mn_cell D0 0 0] 1]}]
set mp_x [expr {max($mn_x + [lindex $mn_bbox 2] + 2.0, $cc_x - $cc_w / 2.0 + 1.0) - [lindex $mp_bbox 0]}]
set mp_y [expr {$inverter_y - [lindex [pin $mp_cell D0 0 0] 1]}]
set mpr_x [expr {$mp_x + [lindex $mp_bbox 2] - [lindex $mpr_bbox 0]}]
set mpr_y [expr {$inverter_y - [lindex [pin $mpr_cell D0 0 0] 1]}]
device sg13_lv_nmos $mn_parameters $mn_x $mn_y
device sg13_lv_pmos $mp_parameters $mp_x $mp_y
device sg13_lv_pmos $mpr_parameters $mpr_x $mpr_y
# the two cells' nwells meet; one rectangle over the seam makes them one
rect nwell [expr {$mp_x + [lindex $mp_bbox 2] - 0.5}] [expr {$mp_y + [lindex $mp_bbox 1]}] \
    [expr {$mpr_x + [lindex $mpr_bbox 0] + 0.5}] [expr {$mp_y + [lindex $mp_bbox 3]}]

# nmos gate strip down to the lead on metal1, a via1 array under it
set gate_strip [expr {$mn_y + $mn_gate_y}]
set mn_left [expr {$mn_x + [lindex $mn_bbox 0]}]
set mn_right [expr {$mn_x + [lindex $mn_bbox 2]}]
rect m1 [expr {$mn_left + 0.15}] $stack_low [expr {$mn_right - 0.15}] $gate_strip
vias 1 [expr {$mn_left + 0.15}] $stack_low [expr {$mn_right - 0.15}] $stack_high
rect m2 [expr {$mn_left + 0.15}] $stack_high [expr {$mn_right - 0.15}] [expr {$gate_strip - 0.05}]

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

proc gate_bar {left right y top_layer} {
    rect m2 $left [expr {$y - 0.145}] $right [expr {$y + 0.145}]
    for {set level 2} {$level < $top_layer} {incr level} {
        set upper [expr {$level + 1}]
        rect via$level [expr {$left + 0.06}] [expr {$y - 0.1}] [expr {$right - 0.06}] [expr {$y + 0.1}]
        rect m$upper $left [expr {$y - 0.145}] $right [expr {$y + 0.145}]
    }
}

# nmos sources up to a substrate tie above it
set xs [columns $mn_cell mn $mn_x $mn_y]
set mn_tie [expr {$mn_y + [lindex $mn_bbox 3] + 0.8}]
ptap [expr {$mn_left - 0.2}] [expr {$mn_right + 0.2}] $mn_tie
for {set k 1} {$k < [llength $xs]} {incr k 2} {
    set column [lindex $xs $k]
    rect m1 [expr {$column - 0.08}] $inverter_y [expr {$column + 0.08}] $mn_tie
}
set first_drain(mn) [lindex $xs 0]
set last_drain(mn) [lindex $xs end]
set terminal(mn,ring) [list [expr {$mn_right - 0.1}] $mn_tie]

# the source tie strapped up to metal3 along its length, so that the sources
# reach vss without single cuts in their path
vias 1 [expr {$mn_left - 0.1}] [expr {$mn_tie - 0.15}] [expr {$mn_right + 0.1}] [expr {$mn_tie + 0.15}]
vias 2 [expr {$mn_left - 0.1}] [expr {$mn_tie - 0.15}] [expr {$mn_right + 0.1}] [expr {$mn_tie + 0.15}]
rect m3 [expr {$mn_left - 0.1}] [expr {$mn_tie - 0.15}] [expr {$mn_right + 0.1}] [expr {$mn_tie + 1.2}]

foreach {device cell x y} [list mp $mp_cell $mp_x $mp_y mpr $mpr_cell $mpr_x $mpr_y] {
    set xs [columns $cell $device $x $y]
    lassign [ring_of $cell $x $y] ring_left ring_bottom ring_right ring_top
    set gate_y [lindex [pin $cell G $x $y] 1]
    for {set k 1} {$k < [llength $xs]} {incr k 2} {
        set column [lindex $xs $k]
        rect m1 [expr {$column - 0.08}] $inverter_y [expr {$column + 0.08}] $ring_top
    }
    gate_bar [expr {[lindex $xs 0] - 0.1}] [expr {[lindex $xs end] + 0.1}] $gate_y 3
    set gate_row($device) [list [lindex $xs 0] [lindex $xs end] $gate_y]
    set ring($device) [list $ring_left $ring_bottom $ring_right $ring_top]
    if {$device eq "mp"} {
        vias 1 [expr {$ring_left - 0.15}] [expr {$ring_top - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]
        rect m2 [expr {$ring_left - 0.15}] [expr {$ring_top - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_top + 1.0}]
        vias 2 [expr {$ring_right - 1.0}] [expr {$ring_top - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_top + 1.0}]
    }
    set first_drain($device) [lindex $xs 0]
    set last_drain($device) [lindex $xs end]
}
wire m2 0.6 $first_drain(mn) $inverter_y $last_drain(mp) $inverter_y
port_label out m2 [expr {($last_drain(mn) + $first_drain(mp)) / 2.0}] $inverter_y
wire m2 0.6 $first_drain(mpr) $inverter_y $last_drain(mpr) $inverter_y
port_label rep m2 [expr {($first_drain(mpr) + $last_drain(mpr)) / 2.0}] $inverter_y

# cc bottom plate up to the pmos gate row
lassign $gate_row(mp) left right gp_y
set gp_x [expr {max($left + 1.2, $cc_x - $cc_w / 2.0 + 2.0)}]
if {$gp_x > $right - 1.0} {error "the pmos gate row does not reach over cc"}
wire m5 1.6 $gp_x $cc_y $gp_x $gp_y
vias 3 [expr {$gp_x - 0.8}] [expr {$gp_y - 0.5}] [expr {$gp_x + 0.8}] [expr {$gp_y + 0.5}]
vias 4 [expr {$gp_x - 0.8}] [expr {$gp_y - 0.5}] [expr {$gp_x + 0.8}] [expr {$gp_y + 0.5}]

# fast-settle gate right of the replica, gates at the top, led out to the left
set x [expr {$mpr_x + [lindex $mpr_bbox 2] + 1.5}]
set tg_gate_y [expr {$inverter_y + 4.0}]
foreach {device generator} {mfp sg13_lv_pmos mfn sg13_lv_nmos mip sg13_lv_pmos min sg13_lv_nmos} {
    set placed [gated $device $generator $x $tg_gate_y]
    set terminal($device,g) [dict get $placed g]
    foreach end {d s} {
        stack 2 3 {*}[dict get $placed $end]
        set terminal($device,$end) [dict get $placed $end]
    }
    set terminal($device,ring) [lrange [dict get $placed ring] 2 3]
    set x [expr {[dict get $placed right] + 1.0}]
}

# rb beside the gate, rf left of the nmos over the lead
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

lassign [extent rppd [resistor_parameters rf]] rf_cell rf_bbox
set rf_left [expr {min($lead_left, $mn_left - 2.0 - ([lindex $rf_bbox 2] - [lindex $rf_bbox 0]))}]
lassign [resistor rf rppd $rf_left [expr {$stack_high + 1.5}]] rf_ends terminal(rf,ring) top(rf)
lassign [lead [lindex $rf_ends 0] 1.2] fx fy
port_label fb m2 $fx $fy
lassign [lead [lindex $rf_ends 1] 1.2] gx gy
landing 2 5 $gx $gy
set landing_x [expr {max($gx, $lead_left + 0.5)}]
path m5 0.82 [list $gx $gy $landing_x $gy $landing_x [expr {$stack_high - 0.5}]]

# ring taps
set terminal(mp,ring) [lrange $ring(mp) 2 3]
set terminal(mpr,ring) [lrange $ring(mpr) 2 3]
foreach device {mp mpr mfp mfn mip min rb rf} {
    stack 1 3 {*}$terminal($device,ring)
}
stack 1 3 {*}$terminal(mn,ring)
foreach device {mp mpr} {
    lassign $gate_row($device) left right gate_y
    set terminal($device,g) [list [expr {$left + 0.3}] $gate_y]
}

# metal4 tracks above the top row, metal3 drops
set nets {
    vss    {mn,ring mfn,ring min,ring rb,ring rf,ring min,s}
    vdd    {mp,ring mpr,ring mfp,ring mip,ring mip,s}
    gp     {mp,g mfp,s mfn,d rb,a}
    vbp    {mpr,g mfp,d mfn,s rb,b}
    fast   {mfn,g mip,g min,g}
    fast_b {mfp,g mip,d min,d}
}
set highest 0
foreach device {mn mp mpr mfp mfn mip min rb rf} {
    set highest [expr {max($highest, [lindex $terminal($device,ring) 1])}]
}
set highest [expr {max($highest, $top(rf), $top(rb))}]
# each track spans its own members only, which keeps the gate-only net fast
# well inside the kit's antenna ratio
# vss and vdd carry the inverter's current, so their drops and tracks are wide
set track_width {vss 2.0 vdd 2.0}
set track_y [expr {$highest + 1.5}]
foreach {net members} $nets {
    set width [expr {[dict exists $track_width $net] ? [dict get $track_width $net] : 0.4}]
    set track_y [expr {$track_y + $width / 2.0 - 0.2}]
    set xs {}
    foreach member $members {
        lassign $terminal($member) px py
        if {$width > 0.4 && $member in {mn,ring mp,ring mpr,ring}} {
            wire m3 $width $px $py $px $track_y
            vias 3 [expr {$px - $width / 2.0}] [expr {$track_y - $width / 2.0}] [expr {$px + $width / 2.0}] [expr {$track_y + $width / 2.0}]
        } else {
            wire m3 0.3 $px $py $px $track_y
            stack 3 4 $px $track_y
        }
        lappend xs $px
    }
    set xs [lsort -real $xs]
    set span_left($net) [expr {[lindex $xs 0] - 0.2}]
    set span_right($net) [expr {[lindex $xs end] + 0.2}]
    wire m4 $width $span_left($net) $track_y $span_right($net) $track_y
    set net_track($net) $track_y
    set track_y [expr {$track_y + $width / 2.0 + 0.7}]
}
foreach net {vdd vbp fast} {
    port_label $net m4 $span_left($net) $net_track($net)
}

# vdd on to the pull-downs' pmos rail, over the bank and down the field's left
path m4 0.6 [list $vdd_x $rail_y $vdd_x $net_track(vdd) $span_left(vdd) $net_track(vdd)]

# vss on metal4 round the east and south to the dummies' metal5
set south [expr {$bank_bottom - 3.5}]
set link_x [expr {[column_x 0] + $pitch_x / 2.0}]
path m4 3.0 [list $east $net_track(vss) $east $south $link_x $south $link_x [row_y 0]]
path m4 2.0 [list $span_right(vss) $net_track(vss) $east $net_track(vss)]
stack 4 5 $link_x [row_y 0]
port_label vss m4 $span_left(vss) $net_track(vss)

gds write $out/alrim_core.gds
quit -noprompt
