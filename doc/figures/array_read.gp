# ============================================================================
# array_read.gp    bit lines, SAE and outputs over one array read
# ============================================================================
# gnuplot -e "data='build/array_read.dat'; out='build/array_read.svg'" doc/figures/array_read.gp

if (!exists("data")) data = 'build/array_read.dat'
if (!exists("out")) out = 'build/array_read.svg'

# Check the points before the output is opened, because gnuplot leaves a
# partial SVG behind when a plot finds no data.
points = system(sprintf("awk '/^#/ {next} NF != 6 {bad = 1} {n++} END {print bad ? 0 : n + 0}' '%s' 2>/dev/null", data))
if (strlen(points) == 0 || points + 0 < 2) {
    print sprintf("array_read.gp: %s holds no waveform of six columns", data)
    exit status 1
}

set terminal svg size 720,540 font "sans,12" background "white"
set output out
set grid
set xrange [0:6]
set yrange [-0.5:4.0]
set xtics 0.5
set ytics 0.5
set key outside right top box width 1

# ----------------------------------------------------------------------------
# Panels
# ----------------------------------------------------------------------------
# The two panels share the time axis, so their margins are fixed by hand.
set multiplot title "olax\\_array8x8, first read of row 0, column 0"
set lmargin 10
set rmargin 14

set origin 0, 0.5
set size 1, 0.45
set format x ""
set xlabel ""
set ylabel "bit line (V)"
plot data using 1:2 with lines lw 2 lc rgb "#2c7bb6" title "BL0", \
     data using 1:3 with lines lw 2 lc rgb "#d7191c" title "BLB0", \
     data using 1:4 with lines lw 1 dt 2 lc rgb "black" title "SAE"

set origin 0, 0.05
set size 1, 0.45
set format x "%g"
set xlabel "time from the start of the read cycle (ns)"
set ylabel "amplifier (V)"
plot data using 1:4 with lines lw 1 dt 2 lc rgb "black" title "SAE", \
     data using 1:5 with lines lw 2 lc rgb "#2c7bb6" title "Q0", \
     data using 1:6 with lines lw 2 lc rgb "#d7191c" title "QB0"

unset multiplot
