tables = "gain.txt s11.txt"
load 'scripts/plot_style.gp'

set multiplot
set xrange [380:430]
set xtics 10
set object 1 rectangle from 401, graph 0 to 406, graph 1 behind fillcolor rgb "#e8e8e8" fillstyle solid noborder
set key at screen 0.79, 0.80 left top Left reverse samplen 2 nobox

# gain
set tmargin at screen 0.80
set bmargin at screen 0.50
set format x ""
set ylabel "Gain (dB)"
set label 1 "MedRadio" at 403.5, graph 1 center offset 0, 0.7
plot for [column = 2:*] data.'/gain.txt' using 1:column with lines \
    linetype (column - 1) linewidth (column == best_column ? 2.5 : 1.2) title columnheader(column)

# S11
unset label 1
unset label 101
unset label 102
set tmargin at screen 0.47
set bmargin at screen 0.13
set format x "%g"
set xlabel "Frequency (MHz)"
set ylabel "S11 (dB)"
plot for [column = 2:*] data.'/s11.txt' using 1:column with lines \
    linetype (column - 1) linewidth (column == best_column ? 2.5 : 1.2) notitle

unset multiplot
