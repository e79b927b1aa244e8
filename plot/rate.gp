# ============================================================================
# rate.gp  Pulse rate against sensed current
# ============================================================================
# gnuplot -c plot/rate.gp OUT.png GAIN BENCH_POINTS TITLE ?MODEL_SWEEP?
# Both point files hold the sensed current in A and the rate in Hz.

load 'plot/style.gp'
set output ARG1

gain = real(ARG2)
ideal(current_ua) = gain * current_ua * 1e-12

set xlabel 'Sensed current (µA)'
set ylabel 'Pulse rate (MHz)'
set key top left

# A missing or empty file only warns in gnuplot, so each is counted and the
# script stops with an error below two points, to avoid dropping a curve.
largest = 0
do for [i in '3 5'] {
    if (ARGC >= int(i)) {
        file = ARGV[int(i)]
        undefine STATS_*
        stats file using ($1 * 1e6) nooutput
        if (!exists('STATS_records') || STATS_records < 2) {
            print sprintf('rate.gp: %s holds fewer than two points', file)
            exit status 1
        }
        largest = (STATS_max > largest) ? STATS_max : largest
    }
}

# Axes from zero to a tenth past the largest current
set xrange [0:1.1 * largest]
set yrange [0:*]
set format y '%.1f'

gain_title = sprintf('design gain, %.2f kHz/µA', gain * 1e-9)

if (ARGC >= 5) {
    plot ideal(x) with lines linetype 4 title gain_title, \
         ARG5 using ($1 * 1e6):($2 * 1e-6) with lines linetype 2 title 'model', \
         ARG3 using ($1 * 1e6):($2 * 1e-6) with points linetype 1 title ARG4
} else {
    plot ideal(x) with lines linetype 4 title gain_title, \
         ARG3 using ($1 * 1e6):($2 * 1e-6) with points linetype 1 title ARG4
}
