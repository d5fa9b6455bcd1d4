#!/usr/bin/env tclsh
# the datasheet's plot tables, one folder a figure, from a curves run and a calibration run

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/plot_tables.tcl CURVES_RUN CAL_RUN OUT_FOLDER"
    exit 1
}
lassign $argv curves_run cal_run out
source [file join [file dirname [file normalize [info script]]] bench.tcl]

set corners {tt ss_hot_bcs}
set codes {0 4 8 12 15}

proc spit {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
}

# rows of numbers from a wrdata file, which must hold a curve
proc rows {path} {
    set rows {}
    foreach line [split [bench::slurp $path] \n] {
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

# a table with a header line of quoted column names, the first column x and one column a curve;
# every curve must share the first curve's x
proc table {path names xscale curves} {
    set text "[join [lmap name $names {format {"%s"} $name}]]\n"
    set reference [lindex $curves 0]
    foreach curve $curves {
        if {[llength $curve] != [llength $reference]} {
            error "$path: the curves have [llength $reference] and [llength $curve] points"
        }
    }
    for {set index 0} {$index < [llength $reference]} {incr index} {
        set x [lindex $reference $index 0]
        set line [list [format %.6g [expr {$x * $xscale}]]]
        foreach curve $curves {
            lassign [lindex $curve $index] other y
            if {abs($other - $x) > 1e-9 * abs($x)} {
                error "$path: the curves do not share x at row [expr {$index + 1}]"
            }
            lappend line [format %.6g $y]
        }
        append text "[join $line]\n"
    }
    spit $path $text
}

# gnuplot string variables for a figure's titles and markers
proc labels {path settings} {
    set text ""
    dict for {name value} $settings {
        if {[string is double -strict $value]} {
            append text "$name = $value\n"
        } else {
            append text "$name = \"[string map {\\ \\\\ \" \\\" \n \\n} $value]\"\n"
        }
    }
    spit $path $text
}

# corner conditions and extracted cells, read from the run itself
proc corner {folder} {
    set header [bench::slurp [file join $folder header.spice]]
    if {![regexp {cornerMOSlv\.lib mos_(\w+)} $header -> process]
            || ![regexp {cornerRES\.lib res_(\w+)} $header -> passives]
            || ![regexp -line {^\.temp\s+(\S+)} $header -> temp]
            || ![regexp -line {^\.param vdd=(\S+)} $header -> vdd]} {
        error "[file join $folder header.spice] does not give the process, passives, temperature and supply"
    }
    return "[file tail $folder] ($process, $vdd V, $temp °C, $passives passives)"
}

proc extracted {run} {
    set cells [lmap path [lsort [glob -nocomplain [file join $run netlists *.spice]]] {
        if {[string match *.schematic.spice $path]} continue
        file rootname [file tail $path]
    }]
    if {$cells eq ""} {
        error "$run holds no extracted netlist"
    }
    return "[join $cells {, }] from extracted layout, other cells from schematic"
}

# the code of the one noise curve in a corner's folder
proc best {folder} {
    set found [glob -nocomplain -tails -directory $folder nf_code*.txt]
    if {[llength $found] != 1 || ![regexp {^nf_code(\d+)\.txt$} [lindex $found 0] -> code]} {
        error "$folder holds [llength $found] noise curves, not one"
    }
    return $code
}

# gain and S11 at each corner
set source "[extracted $curves_run]\nrun $curves_run: signoff sim benches/hand.toml curves"
set noise {}
set noise_names {frequency_mhz}
foreach corner $corners {
    set folder [file join $curves_run spec curves $corner]
    set best [best $folder]
    set shown [lsort -integer -unique [concat $codes $best]]
    set names [list frequency_mhz {*}[lmap code $shown {
        expr {$code == $best ? "code $code (best)" : "code $code"}
    }]]
    set figure [file join $out gain_s11_$corner]
    foreach quantity {gain s11} {
        table [file join $figure $quantity.txt] $names 1e-6 \
            [lmap code $shown {rows [file join $folder ${quantity}_code$code.txt]}]
    }
    labels [file join $figure labels.gp] [dict create \
        heading "Gain and S11 at [corner $folder]" source $source \
        best_column [expr {[lsearch $shown $best] + 2}]]
    lappend noise [rows [file join $folder nf_code$best.txt]]
    lappend noise_names "$corner, code $best"
}

# noise figure at each corner's best code
table [file join $out noise_figure nf.txt] $noise_names 1e-6 $noise
labels [file join $out noise_figure labels.gp] [dict create \
    heading "Noise figure at the code of highest gain, [join $corners { and }]" source $source]

# calibration transient, the bank code from its four bits against vddd/2
set folder [file join $cal_run spec cal tt]
if {![regexp -line {^\.param vddd=(\S+)} [bench::slurp [file join $folder header.spice]] -> vddd]} {
    error "[file join $folder header.spice] does not set vddd"
}
if {![regexp -line {^t_done\s*=\s*(\S+)} [bench::slurp [file join $folder transient.log]] -> done]} {
    error "[file join $folder transient.log] has no t_done"
}
set rows [rows [file join $folder calibration.txt]]
if {[llength [lindex $rows 0]] != 14} {
    error "calibration.txt has [llength [lindex $rows 0]] columns, not the 14 of det, hold, track and four code bits"
}
set text "\"time_us\" \"det_mv\" \"hold_mv\" \"code\"\n"
foreach row $rows {
    set code 0
    foreach column {7 9 11 13} {
        set code [expr {2 * $code + ([lindex $row $column] > $vddd / 2)}]
    }
    append text [format "%.6g %.6g %.6g %d\n" \
        [expr {[lindex $row 0] * 1e6}] [expr {[lindex $row 1] * 1e3}] [expr {[lindex $row 3] * 1e3}] $code]
}
spit [file join $out calibration calibration.txt] $text

# The sweep logic forces every code in turn from 3.7 us to 6.25 us, after the calibration.
labels [file join $out calibration labels.gp] [dict create \
    heading "Calibration from power-up at [corner $folder]" \
    source "[extracted $cal_run], logic in Icarus\nrun $cal_run: signoff sim signoff/alrim.toml cal" \
    done_us [format %.6g [expr {$done * 1e6}]] forced_from 3.7 forced_to 6.25]
