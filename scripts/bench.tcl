# shared steps of the command benches: files, ngspice runs in the run folder, printed figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval bench {
    namespace export slurp spit show
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc bench::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc bench::spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the run folder, once every variable that signoff sets for a command bench is there
proc bench::folder {bench} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            puts stderr "$bench: $name is not set"
            exit 1
        }
    }
    return $env(SIGNOFF_DIR)
}

# ngspice runs in the run folder, where a model's relative paths and the logic's link resolve, each a
# process of one thread, started together and awaited in turn; runs is a list of names and decks, and
# the result a list of each run's printed figures. stderr is kept apart, since a message there can
# land in the middle of a printed number
proc bench::simulate_together {bench dir runs} {
    global env
    # the shared includes name the project's root as decks do
    set env(ROOT) $bench::root
    set here [pwd]
    cd $dir
    set started {}
    foreach {name deck} $runs {
        spit $name.sp $deck
        # opened for writing, since the run's output goes to its own files
        lappend started $name [open "|stdbuf -oL ngspice -b $name.sp > $name.log 2> $name.err" w]
    }
    set failures {}
    foreach {name channel} $started {
        if {[catch {close $channel} message]} {
            lappend failures $name $message
        }
    }
    cd $here
    set fatal {^(Error|ERROR|Fatal).*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*|.*Unable to open.*|.*[Mm]ismatched.*|.*unrecognized parameter.*|.*Model issue.*|.*out of bounds.*|.*Unknown model type.*}
    set results {}
    foreach {name deck} $runs {
        set log [slurp [file join $dir $name.log]]\n[slurp [file join $dir $name.err]]
        if {[dict exists $failures $name]} {
            puts stderr "$bench: ngspice failed in $name: [dict get $failures $name]"
            exit 1
        }
        if {[regexp -line $fatal $log bad]} {
            puts stderr "$bench: ngspice failed in $name: $bad"
            exit 1
        }
        lappend results [measure::figures [slurp [file join $dir $name.log]]]
    }
    return $results
}

# one ngspice run in the run folder
proc bench::simulate {bench dir name deck} {
    return [lindex [simulate_together $bench $dir [list $name $deck]] 0]
}

proc bench::show {name value} {
    puts [format "%s = %.6g" $name $value]
}

# the receive path on transistors at a fixed bank code, from a 50 ohm antenna through the coil to the
# buffer into 200 fF, with the detector hanging on rf_out; the source from emf to ground is the caller's
proc bench::receive_path {root code} {
    return [string map [list @root@ $root @code@ $code] {.param code=@code@
.include "@root@/benches/static_code.inc"
rsrc emf ant 50
lext ant coil 109n
rext coil rf_in 9.2
.include "@root@/benches/pad.inc"
xcore rf_in out out b3 b2 b1 b0 fast vbp rep vdd 0 alrim_core
xbias iref_pin cal_en asleep fast out rep vbp vbn ib_det ib_cmp0 ib_cmp1 vdd 0 alrim_bias
xbuffer out rf_out vbn asleep vdd 0 alrim_buffer
cload rf_out 0 200f
xdetector rf_out det cal_en ib_det vdd 0 alrim_detector
}]
}
