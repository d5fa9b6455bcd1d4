package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python $env(PYTHON_EXE)
set work [file join $root build layout_rules]
file mkdir $work

# exit status and output of the rules on a GDS
proc rules_on {gds args} {
    global python root
    set status [catch {exec $python [file join $root scripts layout_rules.py] $gds {*}$args 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "layout_rules.py did not run: $output"
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

# a case under tests/cases turned into GDS, then the rules on it
proc rules {case args} {
    global python root work
    set gds [file join $work $case.gds]
    file delete $gds
    exec $python [file join $root scripts case_gds.py] [file join $root tests cases $case.case] $gds 2>@1
    rules_on $gds {*}$args
}

# the value printed as "name = value", or the whole line when it has none
proc figure {output name} {
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)" $line -> value]} {
            return $value
        }
        if {[regexp "^$name: (.*)" $line -> text]} {
            return $text
        }
    }
    error "no line for $name in:\n$output"
}

proc place {output name} {
    foreach line [split $output \n] {
        if {[regexp "^$name = \\S+ (?:on \\S+ \\(\\S+\\) )?at \\((\\S+), (\\S+)\\) um" $line -> x y]} {
            return [format {%.2f %.2f} $x $y]
        }
    }
    error "no place for $name in:\n$output"
}


test lu-b-19 {a tie 19 um from the far side of an N+ area passes} -body {
    lassign [rules tie_19um] code output
    list $code [figure $output lu_b_margin_um] [place $output lu_b_margin_um]
} -result {0 1.000 {21.00 1.00}}

test lu-b-21 {a tie 21 um from the far side of an N+ area fails} -body {
    lassign [rules tie_21um] code output
    list $code [figure $output lu_b_margin_um]
} -result {1 -1.000}

test lu-b-every-part {an N+ strip reaching 25 um from the tie fails though its near end is 5 um away} -body {
    lassign [rules tie_far_part] code output
    list $code [figure $output lu_b_margin_um] [place $output lu_b_margin_um]
} -result {1 -5.000 {27.00 1.00}}

test lu-b-euclidean {a corner 13 um over and 13 um up reads 18.385 um, not 13 or 26} -body {
    lassign [rules tie_diagonal] code output
    set margin [figure $output lu_b_margin_um]
    list $code [expr {abs($margin - 1.615) <= 0.001}]
} -result {0 1}

test lu-b-worst-first {the farther of two N+ areas is listed first} -body {
    lassign [rules tie_worst_first] code output
    list $code [figure $output lu_b_margin_um] [place $output lu_b_margin_um]
} -result {0 2.000 {20.00 1.00}}

test lu-b-worst-last {the farther of two N+ areas is listed last, on the other side} -body {
    lassign [rules tie_worst_last] code output
    list $code [figure $output lu_b_margin_um] [place $output lu_b_margin_um]
} -result {0 2.000 {-18.00 1.00}}

test lu-b-tie-in-nwell {P+ active in NWell is no substrate tie} -body {
    lassign [rules tie_in_nwell] code output
    list $code [figure $output lu_b_margin_um]
} -match glob -result {1 {no substrate tie anywhere*}}

test lu-b-nwell-tap {N+ active in NWell is not measured} -body {
    lassign [rules n_in_nwell] code output
    list $code [figure $output lu_b_margin_um]
} -result {0 {nothing to measure, no N+ active in PWell}}


test m2-023 {wide Metal2 lines 0.23 um apart over 2 um fail} -body {
    lassign [rules m2_space_023] code output
    list $code [figure $output metal2_wide_margin_um] [figure $output wide_metal_margin_um]
} -result {1 -0.010 -0.010}

test m2-025 {wide Metal2 lines 0.25 um apart over 2 um pass by 0.01 um} -body {
    lassign [rules m2_space_025] code output
    list $code [figure $output metal2_wide_margin_um] [place $output metal2_wide_margin_um]
} -result {0 0.010 {0.62 1.00}}

test m2-wide-059 {lines over 10 um wide 0.59 um apart over 12 um fail} -body {
    lassign [rules m2_wide_059] code output
    list $code [figure $output metal2_wide_margin_um] [regexp {M2\.f space 0\.590 um} $output]
} -result {1 -0.010 1}

test m2-wide-061 {lines over 10 um wide 0.61 um apart over 12 um pass on M2.f, not on M2.e} -body {
    lassign [rules m2_wide_061] code output
    list $code [figure $output metal2_wide_margin_um] [regexp {M2\.f space 0\.610 um} $output]
} -result {0 0.010 1}

test m2-e-under-f {an M2.e pair tighter than an M2.f pair sets the margin} -body {
    lassign [rules m2_e_under_f] code output
    list $code [figure $output metal2_wide_margin_um] [place $output metal2_wide_margin_um]
} -result {0 0.020 {30.63 1.00}}

test tm2-49 {TopMetal2 lines 6 um wide 4.9 um apart over 60 um fail} -body {
    lassign [rules tm2_space_49] code output
    list $code [figure $output topmetal2_wide_margin_um]
} -result {1 -0.100}

test tm2-51 {TopMetal2 lines 6 um wide 5.1 um apart over 60 um pass} -body {
    lassign [rules tm2_space_51] code output
    list $code [figure $output topmetal2_wide_margin_um]
} -result {0 0.100}

test tm2-inductor {TopMetal2 inside an inductor area is not measured} -body {
    lassign [rules tm2_inductor] code output
    list $code [figure $output topmetal2_wide_margin_um]
} -result {0 {nothing to measure, no line wider than 5 um}}

test m2-width-039 {lines exactly 0.39 um wide are not wide} -body {
    lassign [rules m2_width_039] code output
    list $code [figure $output metal2_wide_margin_um]
} -result {0 {nothing to measure, no line wider than 0.39 um}}

test m2-width-040 {lines 0.4 um wide are wide} -body {
    lassign [rules m2_width_040] code output
    list $code [figure $output metal2_wide_margin_um]
} -result {1 -0.010}

test m2-run-100 {a run of exactly 1 um is not measured} -body {
    lassign [rules m2_run_100] code output
    list $code [figure $output metal2_wide_margin_um]
} -match glob -result {0 {nothing to measure, no neighbour within 0.480 um*}}

test m2-run-101 {a run of 1.01 um is measured} -body {
    lassign [rules m2_run_101] code output
    list $code [figure $output metal2_wide_margin_um] [regexp {run of 1\.010 um} $output]
} -result {1 -0.010 1}

test m2-one-wide {one wide line is enough} -body {
    lassign [rules m2_one_wide] code output
    list $code [figure $output metal2_wide_margin_um]
} -result {1 -0.010}

test m2-notch {a slot inside one shape counts as a space} -body {
    lassign [rules m2_notch] code output
    list $code [figure $output metal2_wide_margin_um]
} -result {1 -0.010}

test m1-021 {Metal1 lines 0.31 um wide 0.21 um apart fail against 0.22 um} -body {
    lassign [rules m1_space_021] code output
    list $code [figure $output metal1_wide_margin_um]
} -result {1 -0.010}

test wide-worst-first {the tightest pair listed first} -body {
    lassign [rules wide_worst_first] code output
    list $code [figure $output metal2_wide_margin_um] [figure $output metal5_wide_margin_um] \
        [figure $output wide_metal_margin_um] [place $output wide_metal_margin_um]
} -result {0 0.010 0.040 0.010 {0.62 1.00}}

test wide-worst-last {the tightest pair listed last} -body {
    lassign [rules wide_worst_last] code output
    list $code [figure $output metal2_wide_margin_um] [figure $output metal5_wide_margin_um] \
        [figure $output wide_metal_margin_um] [place $output wide_metal_margin_um]
} -result {0 0.010 0.020 0.010 {20.62 1.00}}

test wide-worst-layer {the tightest pair on the later layer} -body {
    lassign [rules wide_worst_layer] code output
    set summary [lindex [regexp -inline -line {^wide_metal_margin_um = .*$} $output] 0]
    list $code [figure $output metal2_wide_margin_um] [figure $output metal3_wide_margin_um] \
        [figure $output wide_metal_margin_um] [string match {* on Metal3 (M3.e) *} $summary]
} -result {0 0.030 0.010 0.010 1}


test gds-missing {a missing GDS fails} -body {
    set gds [file join $work absent.gds]
    file delete $gds
    lassign [rules_on $gds] code output
    list $code $output
} -match glob -result {2 {*cannot run, no GDS at *absent.gds}}

test gds-garbled {a text file named .gds fails} -body {
    set gds [file join $work garbled.gds]
    set handle [open $gds w]
    puts $handle "HEADER 600\nBGNLIB\nthis is not a stream"
    close $handle
    lassign [rules_on $gds] code output
    list $code $output
} -match glob -result {2 {*is not a GDSII stream}}

test gds-truncated {a GDS cut short fails} -body {
    lassign [rules m2_space_025] code output
    set source [open [file join $work m2_space_025.gds] rb]
    set data [read $source]
    close $source
    set gds [file join $work truncated.gds]
    set handle [open $gds wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2}]]
    close $handle
    lassign [rules_on $gds] code output
    list $code $output
} -match glob -result {2 {*cannot read *}}

test cell-missing {a top cell that is not in the GDS fails} -body {
    lassign [rules m2_space_025 nosuch] code output
    list $code $output
} -match glob -result {2 {*has no cell named nosuch}}

test cell-named {the named top cell is measured} -body {
    lassign [rules m2_space_025 m2_space_025] code output
    list $code [figure $output metal2_wide_margin_um]
} -result {0 0.010}

test cells-several {several top cells and none named fails} -body {
    lassign [rules two_cells] code output
    list $code $output
} -match glob -result {2 {*several top cells (loose tight)*}}

test cells-choose {each of two top cells can be named} -body {
    lassign [rules two_cells loose] loose_code loose_output
    lassign [rules two_cells tight] tight_code tight_output
    list $loose_code [figure $loose_output metal2_wide_margin_um] $tight_code [figure $tight_output metal2_wide_margin_um]
} -result {0 0.010 1 -0.010}

test layout-empty {an empty top cell fails} -body {
    lassign [rules empty] code output
    list $code $output
} -match glob -result {2 {*is empty}}

test case-bad-layer {a case on a layer the kit lacks is refused} -body {
    rules bad_layer
} -returnCodes error -match glob -result {*no layer Metal9.drawing*}

cleanupTests
