package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

set here [file dirname [file normalize [info script]]]
set scratch [file join [tcltest::temporaryDirectory] bench_runs]

# a deck of one resistor divider that prints its output as a figure
proc divider {top bottom} {
    return "* divider\nv1 a 0 dc 1\nr1 a b $top\nr2 b 0 $bottom\n.control\nset num_threads=1\nop\nlet out = v(b)\nprint out\n.endc\n.end\n"
}

# a bench script that runs the given decks side by side in a fresh folder, in a process of its own,
# since a failed run ends the bench
proc run_bench {runs} {
    global here scratch
    file delete -force $scratch
    file mkdir $scratch
    set script [file join $scratch bench.tcl]
    bench::spit $script "source [list [file join $here .. scripts bench.tcl]]\nset results \[bench::simulate_together probe [list $scratch] [list $runs]\]\nforeach result \$results {puts \[measure::figure \$result out\]}\n"
    set status [catch {exec tclsh $script 2>@1} output]
    return [list $status $output]
}

test together-each {two decks run side by side each give their own figure, in the order given} -body {
    lassign [run_bench [list first [divider 1k 1k] second [divider 3k 1k]]] status output
    list $status [lmap value [split [string trim $output] \n] {format %.3f $value}]
} -result {0 {0.500 0.250}}

test together-failed {a deck that ngspice can't run ends the bench with its run's name} -body {
    lassign [run_bench [list good [divider 1k 1k] bad "* bad\n.include missing_file.inc\n.control\nop\n.endc\n.end\n"]] status output
    list $status [regexp {probe: ngspice failed in bad} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
