# ============================================================================
# overrange.gp  Tester readings against defects on vdds
# ============================================================================
# gnuplot -c plot/overrange.gp OUT.png DATA_FOLDER
# DATA_FOLDER holds leak_CORNER.dat and stuck_CORNER.dat from
# scripts/overrange.tcl --data; columns 5 and 6 are the vref and rate offsets
# from the healthy part in %.

load 'plot/style.gp'
set terminal pngcairo size 720,520 font 'DejaVu Sans,10' linewidth 1
set output ARG1

folder = ARG2
corners = 'ss_m40C_2v7 ss_125C_2v7 ff_125C_2v7'
titles = 'ss,−40,C,2.7,V ss,125,C,2.7,V ff,125,C,2.7,V'
title(i) = system(sprintf("echo '%s' | cut -d' ' -f%d | sed 's/,/ /g; s/ C/ °C/; s/ \\([0-9.]*\\) V/, \\1 V/'", titles, i))

# A missing file only warns in gnuplot, so each is checked first
do for [defect in 'leak stuck'] {
    do for [i = 1:words(corners)] {
        file = sprintf('%s/%s_%s.dat', folder, defect, word(corners, i))
        undefine STATS_*
        stats file using 1 nooutput
        if (!exists('STATS_records') || STATS_records < 2) {
            print sprintf('overrange.gp: %s holds fewer than two points', file)
            exit status 1
        }
    }
}

set multiplot layout 2,2
set yrange [-100:600]
set key top right font ',8'

# Rate against the healthy part, with the 15% band a tester passes
set ylabel 'Rate offset (%)'
set logscale x
set xlabel 'Leak (kΩ)'
plot for [i = 1:words(corners)] sprintf('%s/leak_%s.dat', folder, word(corners, i)) \
         using ($1 * 1e-3):6 with linespoints linetype i title title(i), \
     15 with lines linetype 4 notitle, -15 with lines linetype 4 notitle
unset logscale x
set xlabel 'Stuck-on sink (mA)'
plot for [i = 1:words(corners)] sprintf('%s/stuck_%s.dat', folder, word(corners, i)) \
         using ($1 * 1e3):6 with linespoints linetype i title title(i), \
     15 with lines linetype 4 notitle, -15 with lines linetype 4 notitle

# vref against the healthy part, with the 3% band
unset key
set yrange [-100:20]
set ylabel 'vref offset (%)'
set logscale x
set xlabel 'Leak (kΩ)'
plot for [i = 1:words(corners)] sprintf('%s/leak_%s.dat', folder, word(corners, i)) \
         using ($1 * 1e-3):5 with linespoints linetype i notitle, \
     3 with lines linetype 4 notitle, -3 with lines linetype 4 notitle
unset logscale x
set xlabel 'Stuck-on sink (mA)'
plot for [i = 1:words(corners)] sprintf('%s/stuck_%s.dat', folder, word(corners, i)) \
         using ($1 * 1e3):5 with linespoints linetype i notitle, \
     3 with lines linetype 4 notitle, -3 with lines linetype 4 notitle
unset multiplot
