olax read bench
* ============================================================================
* read.sp    read static noise margin and read current of the bit cell
* ============================================================================
* The butterfly is traced as in the hold bench, with WL1 at VDD and the
* bitlines held at VDD. Curve A uses the right half of xa and curve B the
* left half of xb, so under mismatch the two curves still come from one set
* of independent devices.

* ----------------------------------------------------------------------------
* Read mode
* ----------------------------------------------------------------------------
Vvdd   vdd   0  {vdd}
Vvdd2  vdd2  0  {vdd}
Vvss   vss   0  0
Vwl1   wl1   0  {vdd}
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

* ----------------------------------------------------------------------------
* Read current
* ----------------------------------------------------------------------------
* QL holds 0 and is set in hold mode. WL1 of xc then rises with the sweep of
* Vrd from 0 to 1, and the current into BL is read at the last point. QL
* may rise well above 0 V under a weak pull-down, so the run fails only
* when the state is not there at the first point or QR - QL reaches 0.
Vrd    rd    0  0
Vblc   blc   0  {vdd}
Bwlc   wlc   0  V = v(rd)*{vdd}
xc  blc blb wlc wl2 vdd vdd2 vss olax_bitcell
.nodeset v(xc.ql)=0 v(xc.qr)={vdd}

.control
dc Vs -1.1 1.1 0.0025
.endc

.include $ROOT/benches/snm.inc

.control
dc Vrd 0 1 0.01
let held  = v(xc.qr) - v(xc.ql)
let rail  = v(vdd)[0]
let last  = length(held) - 1
let flips = 0
let index = 0
while index <= last
  if held[index] le 0
    let flips = flips + 1
  end
  let index = index + 1
end

* stored 0 on QL in hold, and never lost as WL1 rises
if held[0] < 0.9 * rail
  echo "Error: read current, QL does not start from its stored 0"
else
  if flips > 0
    echo "Error: read current, the cell flips at $&flips of the points"
  else
    let current_ua = -i(vblc)[last] * 1e6
    print current_ua
  end
end
.endc

.end
