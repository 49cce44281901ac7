olax write bench
* ============================================================================
* write.sp    write trip of the bit cell, one run per side
* ============================================================================
* Each side has its own cell and its own sweep of one source t from 0 to 2.
* From t = 0 to 0.5 both wordlines rise, from 0.5 to 1 VDD2 falls to 0 V,
* and from 1 to 2 the bitline on the side that holds 1 falls from VDD to 0 V
* in 5 mV steps at 3.3 V (1/660 of the sweep). The old data is set by a nodeset in hold mode at
* t = 0, and the sweep carries it into write mode.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vvdd   vdd   0  {vdd}
Vvss   vss   0  0

* ----------------------------------------------------------------------------
* Left side: QL holds 1, BL is swept down
* ----------------------------------------------------------------------------
Vtl     tl     0  0
Bwll    wll    0  V = {vdd} * min(1, 2 * v(tl))
Bvdd2l  vdd2l  0  V = {vdd} * max(0, min(1, 2 - 2 * v(tl)))
Bbll    bll    0  V = {vdd} * min(1, 2 - v(tl))
xl  bll vdd wll wll vdd vdd2l vss olax_bitcell
.nodeset v(xl.ql)={vdd} v(xl.qr)=0

* ----------------------------------------------------------------------------
* Right side: QR holds 1, BLB is swept down
* ----------------------------------------------------------------------------
Vtr     tr     0  0
Bwlr    wlr    0  V = {vdd} * min(1, 2 * v(tr))
Bvdd2r  vdd2r  0  V = {vdd} * max(0, min(1, 2 - 2 * v(tr)))
Bblbr   blbr   0  V = {vdd} * min(1, 2 - v(tr))
xr  vdd blbr wlr wlr vdd vdd2r vss olax_bitcell
.nodeset v(xr.qr)={vdd} v(xr.ql)=0

.control
* State that outlives one DC plot is kept in shell variables, because a
* vector made by let belongs to the plot that is current and vanishes when
* the next analysis starts one.
set step = 0.00151515151515
set sides_ok = 1
set trip_0 = 1e9
set trip_1 = 1e9

foreach side 0 1
  if $side = 0
    dc Vtl 0 2 $step
    let held = v(xl.ql) - v(xl.qr)
    let line = v(bll)
  else
    dc Vtr 0 2 $step
    let held = v(xr.qr) - v(xr.ql)
    let line = v(blbr)
  end

* stored 1 at the first point, then exactly one crossing to the new data
  let rail  = v(vdd)[0]
  let npts  = length(held)
  let cross = 0
  let trip  = -1
  if held[0] < 0.9 * rail
    echo "Error: write side $side does not start from its stored 1"
    set sides_ok = 0
  end
  let index = 1
  while index < npts
    if held[index] * held[index - 1] le 0
      let cross = cross + 1
      if cross = 1
        let trip = line[index - 1] - held[index - 1] * (line[index - 1] - line[index]) / (held[index - 1] - held[index])
      end
    end
    let index = index + 1
  end
  if cross ne 1
    echo "Error: write side $side crosses $&cross times where it must cross once"
    set sides_ok = 0
  end
  if held[npts - 1] > -0.5 * rail
    echo "Error: write side $side does not end holding the new data"
    set sides_ok = 0
  end
  echo "write side $side trip $&trip"
  set trip_$side = "$&trip"
end

* the lower trip of the two sides
if $sides_ok > 0
  let trip_v = $trip_0
  if $trip_1 < trip_v
    let trip_v = $trip_1
  end
  print trip_v
end
.endc

.end
