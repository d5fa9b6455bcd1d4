#!/usr/bin/env tclsh
# the datasheet's plots from a curves run and a calibration run, drawn as MVG by ImageMagick

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/plot.tcl CURVES_RUN CAL_RUN DOC_FOLDER"
    exit 1
}
lassign $argv curves_run cal_run doc

set corners {tt ss_hot_bcs}
set codes {0 4 8 12 15}
set band {401 406 MedRadio}

namespace eval plot {
    variable colours {#1f77b4 #d62728 #2ca02c #9467bd #ff7f0e #8c564b}
    variable width 640
    variable height 400
    variable left 64
    variable right 494
    variable drawings {}
}

proc plot::slurp {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# rows of numbers from a wrdata file, which must hold a curve
proc plot::rows {path} {
    set rows {}
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        foreach value $line {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "$path: '$line' is not a row of numbers"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$path holds no curve"
    }
    return $rows
}

# x and y from two columns, each scaled
proc plot::points {rows x y {xscale 1} {yscale 1}} {
    lmap row $rows {list [expr {[lindex $row $x] * $xscale}] [expr {[lindex $row $y] * $yscale}]}
}

# corner conditions and extracted cells, read from the run itself
proc plot::corner {folder} {
    set header [slurp [file join $folder header.spice]]
    if {![regexp {cornerMOSlv\.lib mos_(\w+)} $header -> process]
            || ![regexp {cornerRES\.lib res_(\w+)} $header -> passives]
            || ![regexp -line {^\.temp\s+(\S+)} $header -> temp]
            || ![regexp -line {^\.param vdd=(\S+)} $header -> vdd]} {
        error "[file join $folder header.spice] does not give the process, passives, temperature and supply"
    }
    return "[file tail $folder] ($process, $vdd V, $temp °C, $passives passives)"
}

proc plot::extracted {run} {
    set cells [lmap path [lsort [glob -nocomplain [file join $run netlists *.spice]]] {
        if {[string match *.schematic.spice $path]} continue
        file rootname [file tail $path]
    }]
    if {$cells eq ""} {
        error "$run holds no extracted netlist"
    }
    return "[join $cells {, }] from extracted layout, other cells from schematic"
}

# a tick step of 1, 2 or 5 a decade, for five to ten ticks
proc plot::step {low high} {
    set raw [expr {($high - $low) / 7.0}]
    set decade [expr {10 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $decade >= 0.99 * $raw} {
            return [expr {$factor * $decade}]
        }
    }
}

# an axis {low high step} on whole steps around one column of some curves
proc plot::axis {curves column} {
    set values {}
    foreach curve $curves {
        foreach point [dict get $curve points] {
            lappend values [lindex $point $column]
        }
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low < 1e-9} {
        set low [expr {$low - 1}]
        set high [expr {$high + 1}]
    }
    set step [step $low $high]
    return [list [expr {$step * floor($low / $step)}] [expr {$step * ceil($high / $step)}] $step]
}

proc plot::number {value step} {
    set digits [expr {$step >= 1 ? 0 : int(ceil(-log10($step) - 1e-9))}]
    return [format %.${digits}f $value]
}

proc plot::text {x y anchor size words} {
    return "fill black\nstroke none\nfont-size $size\ntext-anchor $anchor\ntext $x,$y '[string map {' \\'} $words]'\n"
}

# the lowest and highest point of each pixel column, in order, so that a long transient stays a short path
proc plot::thin {coordinates} {
    set columns [dict create]
    foreach point $coordinates {
        set column [expr {round([lindex $point 0])}]
        if {![dict exists $columns $column]} {
            dict set columns $column [list $point $point]
            continue
        }
        lassign [dict get $columns $column] low high
        if {[lindex $point 1] < [lindex $low 1]} {
            set low $point
        }
        if {[lindex $point 1] > [lindex $high 1]} {
            set high $point
        }
        dict set columns $column [list $low $high]
    }
    set thinned {}
    dict for {column pair} $columns {
        lassign $pair low high
        lappend thinned {*}[expr {$low eq $high ? [list $low] : [lsort -real -index 0 $pair]}]
    }
    return $thinned
}

# one panel from a dict of top, bottom, x and y axes {low high step label} and curves, and optionally
# a band {from to label}, markers {x label ...} and xlabels
proc plot::panel {panel} {
    variable left
    variable right
    dict with panel {}
    lassign $x xlow xhigh xstep xlabel
    lassign $y ylow yhigh ystep ylabel
    set mx [expr {($right - $left) / double($xhigh - $xlow)}]
    set my [expr {($bottom - $top) / double($yhigh - $ylow)}]
    set mvg ""

    # band and markers
    if {[info exists band]} {
        lassign $band from to label
        set from [expr {$left + $mx * ($from - $xlow)}]
        set to [expr {$left + $mx * ($to - $xlow)}]
        append mvg "stroke none\nfill #e8e8e8\nrectangle $from,$top $to,$bottom\n"
        append mvg [text [expr {($from + $to) / 2}] [expr {$top + 12}] middle 9 $label]
    }
    if {[info exists markers]} {
        foreach {value label} $markers {
            set px [expr {$left + $mx * ($value - $xlow)}]
            append mvg "fill none\nstroke #606060\nstroke-width 1\nstroke-dasharray 4 3\nline $px,$top $px,$bottom\nstroke-dasharray none\n"
            append mvg [text [expr {$px - 3}] [expr {$top + 12}] end 9 $label]
        }
    }

    # grid and ticks
    set xs {}
    for {set value $xlow} {$value <= $xhigh + $xstep / 100} {set value [expr {$value + $xstep}]} {
        lappend xs $value [expr {$left + $mx * ($value - $xlow)}]
    }
    set ys {}
    for {set value $ylow} {$value <= $yhigh + $ystep / 100} {set value [expr {$value + $ystep}]} {
        lappend ys $value [expr {$bottom - $my * ($value - $ylow)}]
    }
    append mvg "fill none\nstroke #c8c8c8\nstroke-width 0.5\n"
    foreach {value px} $xs {
        append mvg "line $px,$top $px,$bottom\n"
    }
    foreach {value py} $ys {
        append mvg "line $left,$py $right,$py\n"
    }
    foreach {value py} $ys {
        append mvg [text [expr {$left - 5}] [expr {$py + 3.5}] end 10 [number $value $ystep]]
    }
    if {[info exists xlabels]} {
        foreach {value px} $xs {
            append mvg [text $px [expr {$bottom + 14}] middle 10 [number $value $xstep]]
        }
        append mvg [text [expr {($left + $right) / 2}] [expr {$bottom + 32}] middle 11 $xlabel]
    }

    # curves, then the frame over them
    foreach curve $curves {
        set coordinates [lmap point [dict get $curve points] {
            lassign $point px py
            list [expr {$left + $mx * ($px - $xlow)}] [expr {$bottom - $my * ($py - $ylow)}]
        }]
        set path [lmap point [thin $coordinates] {format %.1f,%.1f {*}$point}]
        append mvg "fill none\nstroke [dict get $curve colour]\nstroke-width [dict get $curve width]\npolyline [join $path]\n"
    }
    append mvg "fill none\nstroke black\nstroke-width 1\nrectangle $left,$top $right,$bottom\n"
    append mvg "push graphic-context\ntranslate [expr {$left - 44}],[expr {($top + $bottom) / 2}]\nrotate -90\n"
    append mvg [text 0 0 middle 11 $ylabel]
    append mvg "pop graphic-context\n"
    return $mvg
}

# an image of stacked panels under a title and source lines, with a legend of the first panel's curves
proc plot::image {path title source panels} {
    variable width
    variable height
    variable right
    variable drawings
    set mvg "viewbox 0 0 $width $height\nfill white\nrectangle 0,0 $width,$height\nfont DejaVu-Sans\n"
    append mvg [text 12 20 start 14 $title]
    set y 36
    foreach line $source {
        append mvg [text 12 $y start 10 $line]
        incr y 13
    }
    foreach panel $panels {
        append mvg [panel $panel]
    }

    # legend
    set y [expr {[dict get [lindex $panels 0] top] + 8}]
    foreach curve [dict get [lindex $panels 0] curves] {
        append mvg "fill none\nstroke [dict get $curve colour]\nstroke-width [dict get $curve width]\n"
        append mvg "line [expr {$right + 12}],$y [expr {$right + 32}],$y\n"
        append mvg [text [expr {$right + 38}] [expr {$y + 4}] start 10 [dict get $curve label]]
        incr y 16
    }
    dict set drawings $path $mvg
}

# images are written only once every data file has been read, so that a failed run leaves doc as it was;
# a palette of 64 colours keeps each image near 15 kB
proc plot::render {} {
    variable drawings
    dict for {path mvg} $drawings {
        set mvg_path [file rootname $path].mvg
        set handle [open $mvg_path w]
        fconfigure $handle -encoding utf-8
        puts -nonewline $handle $mvg
        close $handle
        exec magick mvg:$mvg_path -strip +dither -colors 64 png8:$path
        file delete $mvg_path
        puts "$path: [file size $path] bytes"
    }
}

# one figure at several codes in a corner's folder, the best code drawn thick
proc plot::codes {folder name codes best} {
    variable colours
    set curves {}
    foreach code $codes colour [lrange $colours 0 [expr {[llength $codes] - 1}]] {
        set label "code $code[expr {$code == $best ? { (best)} : {}}]"
        set points [points [rows [file join $folder ${name}_code$code.txt]] 0 1 1e-6]
        lappend curves [dict create points $points colour $colour label $label width [expr {$code == $best ? 2.5 : 1.2}]]
    }
    return $curves
}

# the code of the one noise curve in a corner's folder
proc plot::best {folder} {
    set found [glob -nocomplain -tails -directory $folder nf_code*.txt]
    if {[llength $found] != 1 || ![regexp {^nf_code(\d+)\.txt$} [lindex $found 0] -> code]} {
        error "$folder holds [llength $found] noise curves, not one"
    }
    return $code
}

# gain and S11 at each corner
set frequency {380 430 10 "Frequency (MHz)"}
set source [list [plot::extracted $curves_run] "run $curves_run: signoff sim benches/hand.toml curves"]
set noise {}
foreach corner $corners colour {#1f77b4 #d62728} {
    set folder [file join $curves_run spec curves $corner]
    set best [plot::best $folder]
    set shown [lsort -integer -unique [concat $codes $best]]
    set gain [plot::codes $folder gain $shown $best]
    set s11 [plot::codes $folder s11 $shown $best]
    plot::image [file join $doc gain_s11_$corner.png] "Gain and S11 at [plot::corner $folder]" $source [list \
        [dict create top 62 bottom 198 x $frequency y [list {*}[plot::axis $gain 1] "Gain (dB)"] curves $gain band $band] \
        [dict create top 214 bottom 350 x $frequency y [list {*}[plot::axis $s11 1] "S11 (dB)"] curves $s11 \
            band [lrange $band 0 1] xlabels 1]]
    set points [plot::points [plot::rows [file join $folder nf_code$best.txt]] 0 1 1e-6]
    lappend noise [dict create points $points colour $colour label "$corner, code $best" width 2]
}

# noise figure at each corner's best code
plot::image [file join $doc noise_figure.png] "Noise figure at the code of highest gain, [join $corners { and }]" $source [list \
    [dict create top 62 bottom 350 x $frequency y [list {*}[plot::axis $noise 1] "Noise figure (dB)"] curves $noise \
        band $band xlabels 1]]

# calibration transient, the bank code from its four bits against vddd/2
set folder [file join $cal_run spec cal tt]
if {![regexp -line {^\.param vddd=(\S+)} [plot::slurp [file join $folder header.spice]] -> vddd]} {
    error "[file join $folder header.spice] does not set vddd"
}
if {![regexp -line {^t_done\s*=\s*(\S+)} [plot::slurp [file join $folder transient.log]] -> done]} {
    error "[file join $folder transient.log] has no t_done"
}
set rows [plot::rows [file join $folder calibration.txt]]
if {[llength [lindex $rows 0]] != 14} {
    error "calibration.txt has [llength [lindex $rows 0]] columns, not the 14 of det, hold, track and four code bits"
}
set detector [list \
    [dict create points [plot::points $rows 0 1 1e6 1e3] colour #1f77b4 label det width 1.2] \
    [dict create points [plot::points $rows 2 3 1e6 1e3] colour #d62728 label hold width 1.2]]
set code [lmap row $rows {
    set value 0
    foreach column {7 9 11 13} {
        set value [expr {2 * $value + ([lindex $row $column] > $vddd / 2)}]
    }
    list [expr {[lindex $row 0] * 1e6}] $value
}]
set code [list [dict create points $code colour #2ca02c label "bank code" width 1.5]]
set time [list {*}[plot::axis $detector 0] "Time (µs)"]

# the bench's sweep logic forces every code in turn from 3.7 us to 6.25 us, after the calibration
set forced {3.7 6.25 "forced codes"}
set markers [list [expr {$done * 1e6}] done]
set source [list "[plot::extracted $cal_run], logic in Icarus" "run $cal_run: signoff sim signoff/alrim.toml cal"]
plot::image [file join $doc calibration.png] "Calibration from power-up at [plot::corner $folder]" $source [list \
    [dict create top 62 bottom 220 x $time y [list {*}[plot::axis $detector 1] "det, hold (mV)"] curves $detector \
        band $forced markers $markers] \
    [dict create top 232 bottom 350 x $time y {0 15 5 "Bank code"} curves $code band [lrange $forced 0 1] \
        markers [list [lindex $markers 0] ""] xlabels 1]]

plot::render
