# ============================================================================
# histogram.gp    mismatch samples beside the predicted normal
# ============================================================================
# gnuplot -e "data='...'; out='...'; title='...'; label='...'; width='..'; mean='..'; sigma='..'; count='40'" doc/figures/histogram.gp

set terminal svg size 720,400 font "sans,12" background "white"
set output out
set key outside right top box
set grid
set title title noenhanced
set xlabel label noenhanced
set ylabel "samples per bin"
set style fill solid 0.5 border -1
set samples 400

bin = real(width)
centre = real(mean)
spread = real(sigma)
total = real(count)
normal(x) = total * bin * exp(-0.5 * ((x - centre) / spread) ** 2) / (spread * sqrt(2 * pi))

plot data using 1:2 with boxes lc rgb "#2c7bb6" title "sampled", \
     normal(x) with lines lw 2 lc rgb "#d7191c" title "predicted"
