# ============================================================================
# psrr.gp  Supply rejection against frequency
# ============================================================================
# gnuplot -c plot/psrr.gp OUT.png PSRR_DAT TITLE

load 'plot/style.gp'
set output ARG1

set xlabel 'Frequency (Hz)'
set ylabel 'PSRR (dB)'
set logscale x
set xrange [1e3:1e6]
set format x '%.0s%c'
set key top right

# The bench writes the gain from supply to output, so PSRR is its negative
plot ARG2 skip 1 using 1:(-$2) with lines linetype 1 title ARG3
