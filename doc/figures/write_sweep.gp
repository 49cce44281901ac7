# ============================================================================
# write_sweep.gp    stored nodes against the falling bitline
# ============================================================================
# gnuplot -e "simulated='S.dat'; predicted='P.dat'; heading='TEXT'; out='F.svg'" doc/figures/write_sweep.gp

if (!exists("simulated") || !exists("predicted") || !exists("out")) {
    print "write_sweep.gp: simulated, predicted and out must be set with -e"
    exit status 1
}
if (!exists("heading")) heading = ""
if (!exists("vdd")) vdd = 3.3

set terminal svg size 640,480 font "sans,12" background "white"
set output out
set key left center box
set grid
set xrange [vdd:0]
set yrange [0:vdd]
set xlabel "bitline (V), falling"
set ylabel "storage node (V)"
set title heading noenhanced

plot simulated using 1:2 with lines lw 2 lc rgb "#2c7bb6" title "node that held 1, simulated", \
     simulated using 1:3 with lines lw 2 lc rgb "#d7191c" title "node that held 0, simulated", \
     predicted using 1:2 with lines lw 2 dt 2 lc rgb "#000000" title "node that held 1, predicted", \
     predicted using 1:3 with lines lw 2 dt 3 lc rgb "#000000" title "node that held 0, predicted"
