# ============================================================================
# butterfly.gp    hold or read butterfly, predicted over simulated
# ============================================================================
# gnuplot -e "simulated='S.dat'; predicted='P.dat'; heading='TEXT'; out='F.svg'" doc/figures/butterfly.gp

if (!exists("simulated") || !exists("predicted") || !exists("out")) {
    print "butterfly.gp: simulated, predicted and out must be set with -e"
    exit status 1
}
if (!exists("heading")) heading = ""
if (!exists("vdd")) vdd = 3.3

set terminal svg size 640,480 font "sans,12" background "white"
set output out
set size ratio -1
set key outside right top box
set grid
set xrange [0:vdd]
set yrange [0:vdd]
set xlabel "QL (V)"
set ylabel "QR (V)"
set title heading noenhanced

plot simulated using 1:2 with lines lw 2 lc rgb "#2c7bb6" title "QR from QL, simulated", \
     simulated using 3:4 with lines lw 2 lc rgb "#d7191c" title "QL from QR, simulated", \
     predicted using 1:2 with lines lw 2 dt 2 lc rgb "#000000" title "QR from QL, predicted", \
     predicted using 3:4 with lines lw 2 dt 3 lc rgb "#000000" title "QL from QR, predicted"
