#!/usr/bin/env tclsh
# gain, S11 and noise figure against frequency on the transistors, for the datasheet's plots

set root [pwd]
source [file join $root scripts bench.tcl]
namespace import bench::slurp bench::show
set dir [bench::folder curves]

proc simulate {name deck} {
    global dir
    return [bench::simulate curves $dir $name $deck]
}

set frequency 403.5e6
set sweep "lin 201 380e6 430e6"
set header "* curves bench\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n"

# The antenna is noiseless, and its 290 K noise is put in through the gain from its emf, because
# ngspice 45 takes a resistor's temp as an offset from tnom.
set path [bench::receive_path $root 8]
set source_line "rsrc emf ant 50\n"
if {[string first $source_line $path] < 0} {
    puts stderr "curves: the receive path has no line '[string trim $source_line]'"
    exit 1
}
set path [string map [list $source_line "rsrc emf ant 50 noisy=0\n"] $path]

# an emf of 2 V, so that v(rf_out) is the gain over half the emf and v(ant) - 1 is S11
set circuit "$header${path}vsrc emf 0 dc 0 ac 2\n"

# the code of highest gain at the band centre
set deck "$circuit.control\nset num_threads=1\n"
for {set code 0} {$code < 16} {incr code} {
    append deck "alterparam code=$code\nreset\nac lin 1 $frequency $frequency\n"
    append deck "let gain$code = db(v(rf_out))\nprint gain$code\ndestroy all\n"
}
append deck ".endc\n.end\n"
set centre [simulate centre $deck]
set gains {}
for {set code 0} {$code < 16} {incr code} {
    lappend gains [measure::figure $centre gain$code]
}
set best [measure::best $gains]

# gain and S11 at a few codes and at the best one, then the noise figure at the best
set codes [lsort -integer -unique [list 0 4 8 12 15 $best]]
set deck "$circuit.control\nset num_threads=1\n"
foreach code $codes {
    append deck "alterparam code=$code\nreset\nac $sweep\nlet gain = db(v(rf_out))\nlet s11 = db(v(ant) - 1)\n"
    append deck "wrdata gain_code$code.txt gain\nwrdata s11_code$code.txt s11\ndestroy all\n"
}
append deck "alterparam code=$best\nreset\nac $sweep\nlet gain_squared = (mag(v(rf_out)) / 2)^2\nset response = \$curplot\n"
append deck "noise v(rf_out) vsrc $sweep 1\nsetplot noise1\n"
append deck "let nf = 10*log10(1 + onoise_spectrum^2 / (4*1.380649e-23*290*50*{\$response}.gain_squared))\n"
append deck "wrdata nf_code$best.txt nf\n.endc\n.end\n"
simulate curves $deck

# a curve's value at one frequency, read back from its wrdata file
proc at {name frequency} {
    global dir
    set path [file join $dir $name.txt]
    if {![file exists $path]} {
        puts stderr "curves: $name.txt was not written"
        exit 1
    }
    set points {}
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] ne ""} {
            lappend points [lmap value $line {measure::number $value "a value of $name"}]
        }
    }
    if {[llength $points] != 201} {
        puts stderr "curves: $name.txt holds [llength $points] points, not 201"
        exit 1
    }
    foreach previous [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $previous f0 v0
        lassign $next f1 v1
        if {$frequency >= $f0 && $frequency <= $f1} {
            return [expr {$v0 + ($v1 - $v0) * ($frequency - $f0) / ($f1 - $f0)}]
        }
    }
    puts stderr "curves: $name.txt does not reach [expr {$frequency / 1e6}] MHz"
    exit 1
}

# every curve complete, then the figures at the band centre
foreach code $codes {
    at gain_code$code $frequency
    at s11_code$code $frequency
}
show best_code $best
show gain_db [at gain_code$best $frequency]
show s11_db [at s11_code$best $frequency]
show nf_db [at nf_code$best $frequency]
