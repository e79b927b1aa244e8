# ============================================================================
# startup.gp  Reference output after the supply ramp
# ============================================================================
# gnuplot -c plot/startup.gp OUT.png CORNER STARTUP_DAT TITLE ?STARTUP_DAT TITLE ...?

load 'plot/style.gp'
set output ARG1

set xlabel 'Time from the ramp start (µs)'
set ylabel 'Reference output (V)'
set xrange [0:40]
set yrange [0:0.7]
set xtics 0,5
set key bottom right title ARG2

# The bench ramps every supply from 0 to its full value in 10 us
set arrow from 10, graph 0 to 10, graph 1 nohead linetype 4
set label 'supply ramp ends' at 10.5, graph 0.92 left textcolor rgb '#606060'

plot for [i=3:ARGC:2] ARGV[i] skip 1 using ($1 * 1e6):2 \
     with lines linetype ((i - 1) / 2) title ARGV[i + 1]
