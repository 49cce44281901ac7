* curves fixture: the hold bench on a piecewise-linear inverter pair
.param vdd=3.3
.param vmr=1.65 vml=1.65 volr=0 voll=0 vohr=3.3 vohl=3.3 dl=0.4
.include cells.spice
Vvdd   vdd   0  {vdd}
Vvdd2  vdd2  0  {vdd}
Vvss   vss   0  0
Vwl1   wl1   0  0
Vwl2   wl2   0  0
Vbl    bl    0  {vdd}
Vblb   blb   0  {vdd}
Vs     s     0  0
xa  bl blb wl1 wl2 vdd vdd2 vss olax_bitcell
Ba  xa.ql 0 V = v(s)*{vdd} + v(xa.qr)
xb  bl blb wl1 wl2 vdd vdd2 vss olax_bitcell
Bb  xb.qr 0 V = v(xb.ql) - v(s)*{vdd}
.control
dc Vs -1.1 1.1 0.0025
.endc
.include $ROOT/benches/snm.inc
.end
