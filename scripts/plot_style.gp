# shared settings of the datasheet's figures, loaded from the project's root after tables is set

if (!exists("data") || !exists("out") || !exists("tables")) {
    print "plot: data, out and tables must be set"
    exit status 1
}

# Every column of every table must hold a curve. gnuplot only warns about a missing or empty
# file while other curves of the plot have data, so each one is read here first.
set datafile columnheaders
do for [name in tables] {
    table = data.'/'.name
    undefine STATS_*
    stats table nooutput
    if (!exists("STATS_columns") || !exists("STATS_records") || STATS_records < 2) {
        print sprintf("plot: %s is missing or holds no curve", table)
        exit status 1
    }
    rows = STATS_records
    do for [column = 1:STATS_columns] {
        undefine STATS_*
        stats table using column nooutput
        if (!exists("STATS_records") || STATS_records != rows || STATS_invalid > 0) {
            print sprintf("plot: column %d of %s is not a curve", column, table)
            exit status 1
        }
    }
}
labels = data.'/labels.gp'
load labels

# terminal
set encoding utf8
if (strstrt(GPVAL_TERMINALS, "pngcairo") > 0) {
    set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
} else {
    set terminal png size 640,400 font "DejaVu Sans" 9 noenhanced
}
set output out

# layout and colours
set linetype 1 linecolor rgb "#1f77b4"
set linetype 2 linecolor rgb "#d62728"
set linetype 3 linecolor rgb "#2ca02c"
set linetype 4 linecolor rgb "#9467bd"
set linetype 5 linecolor rgb "#ff7f0e"
set linetype 6 linecolor rgb "#8c564b"
set style line 10 linecolor rgb "#d8d8d8" linewidth 1 dashtype solid
set grid xtics ytics linestyle 10, linestyle 10
set border linewidth 1
set lmargin at screen 0.11
set rmargin at screen 0.77
set label 101 heading at screen 0.02, 0.955 left font ",12"
set label 102 source at screen 0.02, 0.905 left
