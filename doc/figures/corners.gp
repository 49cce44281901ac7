# ============================================================================
# corners.gp    one specification row at every corner
# ============================================================================
# gnuplot -e "data='...'; out='...'; title='...'; label='...'; low='0.9'; high='NaN'" doc/figures/corners.gp

set terminal svg size 720,360 font "sans,12" background "white"
set output out
set key outside right top box
set grid ytics
set title title noenhanced
set ylabel label noenhanced
set xtics rotate by -45 noenhanced
set offsets 0.5, 0.5, 0, 0
set yrange [*<0:*]
set style fill solid 0.6 border -1
set boxwidth 0.6

lower = real(low)
upper = real(high)
bound(value) = (value == value) ? value : NaN

plot data using 1:3:xtic(2) with boxes lc rgb "#2c7bb6" title "extracted", \
     bound(lower) with lines dt 2 lw 2 lc rgb "#d7191c" title "lower bound", \
     bound(upper) with lines dt 2 lw 2 lc rgb "#fdae61" title "upper bound"
