olax leakage bench
* ============================================================================
* leakage.sp    standby current of the bit cell in both stored states
* ============================================================================
* Hold mode with the bitlines precharged. Each state has its own cell and
* its own supplies, set by a nodeset, because without one the operating
* point can land on the metastable point and draw tens of microamps. gmin
* is 1e-17 S, as in the sweeps, so the simulator adds no leakage of its own.

.option gmin=1e-17

* ----------------------------------------------------------------------------
* QL holds 1
* ----------------------------------------------------------------------------
Vvss    vss    0  0
Vwl     wl     0  0
Vvddl   vddl   0  {vdd}
Vvdd2l  vdd2l  0  {vdd}
Vbll    bll    0  {vdd}
Vblbl   blbl   0  {vdd}
xl  bll blbl wl wl vddl vdd2l vss olax_bitcell
.nodeset v(xl.ql)={vdd} v(xl.qr)=0

* ----------------------------------------------------------------------------
* QR holds 1
* ----------------------------------------------------------------------------
Vvddr   vddr   0  {vdd}
Vvdd2r  vdd2r  0  {vdd}
Vblr    blr    0  {vdd}
Vblbr   blbr   0  {vdd}
xr  blr blbr wl wl vddr vdd2r vss olax_bitcell
.nodeset v(xr.qr)={vdd} v(xr.ql)=0

.control
op
let rail   = v(vddl)
let left   = -(i(vvddl) + i(vvdd2l) + i(vbll) + i(vblbl)) * 1e9
let right  = -(i(vvddr) + i(vvdd2r) + i(vblr) + i(vblbr)) * 1e9
let held_l = v(xl.ql) - v(xl.qr)
let held_r = v(xr.qr) - v(xr.ql)
echo "leakage QL=1 $&left nA, QR=1 $&right nA"

* each cell must hold the state that its nodeset gave it
if held_l < 0.9 * rail or held_r < 0.9 * rail
  echo "Error: leakage, a cell does not hold its stored state"
else
  let current_na = left
  if right > left
    let current_na = right
  end
  print current_na
end
.endc

.end
