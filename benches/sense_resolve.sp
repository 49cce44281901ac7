olax sense resolve bench
* ============================================================================
* sense_resolve.sp    resolve time of the sense amplifier on a loaded column
* ============================================================================
* Two amplifiers sense at once, xsa1 with BL 100 mV low and xsa2 with BLB
* 100 mV low. Each bitline floats with eight bit cells in hold as its load,
* set to its level by .ic. The figure is the larger time from SAE at 50 %
* to an output difference of 0.9 VDD in the expected direction.

* ----------------------------------------------------------------------------
* Supplies and SAE
* ----------------------------------------------------------------------------
Vvdd   vdd   0  {vdd}
Vvss   vss   0  0
Vwl    wl    0  0
Vsae   sae   0  PULSE(0 {vdd} 0.5n 0.1n 0.1n 10n 20n)

* ----------------------------------------------------------------------------
* Column 1: BL low
* ----------------------------------------------------------------------------
xsa1  bl1 blb1 sae q1 qb1 vdd vss olax_senseamp
xc11  bl1 blb1 wl wl vdd vdd vss olax_bitcell
xc12  bl1 blb1 wl wl vdd vdd vss olax_bitcell
xc13  bl1 blb1 wl wl vdd vdd vss olax_bitcell
xc14  bl1 blb1 wl wl vdd vdd vss olax_bitcell
xc15  bl1 blb1 wl wl vdd vdd vss olax_bitcell
xc16  bl1 blb1 wl wl vdd vdd vss olax_bitcell
xc17  bl1 blb1 wl wl vdd vdd vss olax_bitcell
xc18  bl1 blb1 wl wl vdd vdd vss olax_bitcell
.ic v(bl1)={vdd-0.1} v(blb1)={vdd}

* ----------------------------------------------------------------------------
* Column 2: BLB low
* ----------------------------------------------------------------------------
xsa2  bl2 blb2 sae q2 qb2 vdd vss olax_senseamp
xc21  bl2 blb2 wl wl vdd vdd vss olax_bitcell
xc22  bl2 blb2 wl wl vdd vdd vss olax_bitcell
xc23  bl2 blb2 wl wl vdd vdd vss olax_bitcell
xc24  bl2 blb2 wl wl vdd vdd vss olax_bitcell
xc25  bl2 blb2 wl wl vdd vdd vss olax_bitcell
xc26  bl2 blb2 wl wl vdd vdd vss olax_bitcell
xc27  bl2 blb2 wl wl vdd vdd vss olax_bitcell
xc28  bl2 blb2 wl wl vdd vdd vss olax_bitcell
.ic v(bl2)={vdd} v(blb2)={vdd-0.1}

* ----------------------------------------------------------------------------
* Stored states, alternating down each column
* ----------------------------------------------------------------------------
.nodeset v(xc11.ql)={vdd} v(xc11.qr)=0 v(xc12.ql)=0 v(xc12.qr)={vdd}
.nodeset v(xc13.ql)={vdd} v(xc13.qr)=0 v(xc14.ql)=0 v(xc14.qr)={vdd}
.nodeset v(xc15.ql)={vdd} v(xc15.qr)=0 v(xc16.ql)=0 v(xc16.qr)={vdd}
.nodeset v(xc17.ql)={vdd} v(xc17.qr)=0 v(xc18.ql)=0 v(xc18.qr)={vdd}
.nodeset v(xc21.ql)={vdd} v(xc21.qr)=0 v(xc22.ql)=0 v(xc22.qr)={vdd}
.nodeset v(xc23.ql)={vdd} v(xc23.qr)=0 v(xc24.ql)=0 v(xc24.qr)={vdd}
.nodeset v(xc25.ql)={vdd} v(xc25.qr)=0 v(xc26.ql)=0 v(xc26.qr)={vdd}
.nodeset v(xc27.ql)={vdd} v(xc27.qr)=0 v(xc28.ql)=0 v(xc28.qr)={vdd}

.control
tran 1p 4.5n 0 2p

let rail   = v(vdd)[0]
let half   = 0.5 * rail
let level  = 0.9 * rail
let last   = length(time) - 1
let split1 = v(qb1) - v(q1)
let split2 = v(q2) - v(qb2)
let end1   = split1[last]
let end2   = split2[last]
set ok = 1

* outputs low before SAE
if v(q1)[0] gt 0.1 * rail or v(qb1)[0] gt 0.1 * rail or v(q2)[0] gt 0.1 * rail or v(qb2)[0] gt 0.1 * rail
  echo "Error: sense resolve, an output is high before SAE"
  set ok = 0
end

* SAE high, each side 0.9 VDD apart in its own direction at the end
if vecmax(v(sae)) lt half
  echo "Error: sense resolve, SAE never reaches 50 %"
  set ok = 0
end
if end1 lt level
  echo "Error: sense resolve, the BL-low side resolves the wrong way or not at all, QB - Q = $&end1 V at the end"
  set ok = 0
end
if end2 lt level
  echo "Error: sense resolve, the BLB-low side resolves the wrong way or not at all, Q - QB = $&end2 V at the end"
  set ok = 0
end

* The measures run only once the checks above have found each crossing,
* so none of them can fail.
if $ok gt 0
  meas tran tsae when v(sae)=$&half rise=1
  meas tran t1 when split1=$&level rise=1
  meas tran t2 when split2=$&level rise=1
  let low_bl  = (t1 - tsae) * 1e9
  let low_blb = (t2 - tsae) * 1e9
  echo "sense resolve BL low $&low_bl ns, BLB low $&low_blb ns"

* the larger of the two times
  let time_ns = low_bl
  if low_blb gt time_ns
    let time_ns = low_blb
  end
  print time_ns
end
.endc

.end
