tables = "nf.txt"
load 'scripts/plot_style.gp'

# a narrower plot, for the longer legend
set rmargin at screen 0.70
set tmargin at screen 0.80
set bmargin at screen 0.13
set xrange [380:430]
set xtics 10
set object 1 rectangle from 401, graph 0 to 406, graph 1 behind fillcolor rgb "#e8e8e8" fillstyle solid noborder
set label 1 "MedRadio" at 403.5, graph 1 center offset 0, 0.7
set key at screen 0.72, 0.80 left top Left reverse samplen 2 nobox
set xlabel "Frequency (MHz)"
set ylabel "Noise figure (dB)"
set format y "%.1f"
plot for [column = 2:*] data.'/nf.txt' using 1:column with lines \
    linetype (column - 1) linewidth 2 title columnheader(column)
