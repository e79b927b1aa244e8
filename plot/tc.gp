# ============================================================================
# tc.gp  Reference output against temperature at the corners
# ============================================================================
# gnuplot -c plot/tc.gp OUT.png TC_DAT TITLE ?TC_DAT TITLE ...?

load 'plot/style.gp'
set output ARG1

set xlabel 'Temperature (°C)'
set ylabel 'Reference output (V)'
set xrange [-40:125]
set xtics -40,20
set format y '%.3f'
set key bottom center horizontal

# Each file holds two sweeps outward from 27 C, the second without a header,
# so the points are sorted by temperature before they are joined.
plot for [i=2:ARGC:2] ARGV[i] skip 1 using 1:2 smooth unique \
     with lines linetype (i / 2) title ARGV[i + 1]
