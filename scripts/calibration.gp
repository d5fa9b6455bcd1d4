tables = "calibration.txt"
load 'scripts/plot_style.gp'

set multiplot
set xrange [0:*]
set object 1 rectangle from forced_from, graph 0 to forced_to, graph 1 behind fillcolor rgb "#e8e8e8" fillstyle solid noborder
set arrow 1 from done_us, graph 0 to done_us, graph 1 nohead dashtype 2 linecolor rgb "#606060" front
set key at screen 0.79, 0.80 left top Left reverse samplen 2 nobox

# detector and hold
set tmargin at screen 0.80
set bmargin at screen 0.46
set format x ""
set ylabel "det, hold (mV)"
set label 1 "forced codes" at (forced_from + forced_to) / 2, graph 1 center offset 0, 0.7
set label 2 "done" at done_us, graph 1 center offset 0, 0.7
plot data.'/calibration.txt' using 1:2 with lines linetype 1 linewidth 1.2 title "det", \
    '' using 1:3 with lines linetype 2 linewidth 1.2 title "hold"

# bank code
unset label 1
unset label 2
unset label 101
unset label 102
set tmargin at screen 0.43
set bmargin at screen 0.13
set format x "%g"
set xlabel "Time (µs)"
set ylabel "Bank code"
set yrange [0:15]
set ytics 5
plot data.'/calibration.txt' using 1:4 with steps linetype 3 linewidth 1.5 notitle

unset multiplot
