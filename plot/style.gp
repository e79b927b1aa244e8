# ============================================================================
# style.gp  Common look of the datasheet plots
# ============================================================================

set terminal pngcairo size 640,400 font 'DejaVu Sans,10' linewidth 1
set encoding utf8

set border linewidth 1
set style line 10 linecolor rgb '#d8d8d8' linewidth 1 dashtype 1
set grid xtics ytics linestyle 10
set key box linecolor rgb '#a0a0a0' opaque samplen 2 spacing 1.1 Left reverse
set tics nomirror out scale 0.6
set border 3

set linetype 1 linecolor rgb '#000000' linewidth 1.6 pointtype 7 pointsize 1.0
set linetype 2 linecolor rgb '#1f5fbf' linewidth 1.6 pointtype 5 pointsize 1.0
set linetype 3 linecolor rgb '#c0392b' linewidth 1.6 pointtype 9 pointsize 1.0
set linetype 4 linecolor rgb '#7f7f7f' linewidth 1.2 dashtype 2
