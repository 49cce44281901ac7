olax hold bench
* ============================================================================
* hold.sp    hold static noise margin of the bit cell
* ============================================================================
* Both half-cells are traced in the 45-degree rotated frame (Seevinck's
* method): for every rotated abscissa u the source drives one storage node
* so that QL - QR = s * VDD, with s = sqrt(2) * u / VDD, and the other node
* settles on its inverter. Both curves then share the abscissa, so the gap
* needs no interpolation.

* ----------------------------------------------------------------------------
* Hold mode
* ----------------------------------------------------------------------------
Vvdd   vdd   0  {vdd}
Vvdd2  vdd2  0  {vdd}
Vvss   vss   0  0
Vwl1   wl1   0  0
Vwl2   wl2   0  0
Vbl    bl    0  {vdd}
Vblb   blb   0  {vdd}
Vs     s     0  0

* curve of the right inverter, QR from QL
xa  bl blb wl1 wl2 vdd vdd2 vss olax_bitcell
Ba  xa.ql 0 V = v(s)*{vdd} + v(xa.qr)

* curve of the left inverter, QL from QR
xb  bl blb wl1 wl2 vdd vdd2 vss olax_bitcell
Bb  xb.qr 0 V = v(xb.ql) - v(s)*{vdd}

.control
dc Vs -1.1 1.1 0.0025
.endc

.include $ROOT/benches/snm.inc

.end
