* ============================================================================
* read.spice    stand-in bit cell with a planted read state
* ============================================================================
* QR sits at VDD and QL at read_low, rising by read_rise as WL1 goes from 0
* to VDD. Both nodes are driven through 1 kohm, so the read bench's own
* sources may still force them. BL draws VDD / 1 Mohm, 3.3 uA at 3.3 V.

.subckt olax_bitcell BL BLB WL1 WL2 VDD VDD2 VSS
Bql  nql  0 V = read_low + read_rise * v(wl1) / vdd
Bqr  nqr  0 V = vdd
Rql  nql  ql  1k
Rqr  nqr  qr  1k
Rbl  BL   VSS 1meg
.ends olax_bitcell
