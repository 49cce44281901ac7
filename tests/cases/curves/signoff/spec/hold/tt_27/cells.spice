* curves fixture: piecewise-linear inverters in the bit cell's ports
.subckt olax_bitcell BL BLB WL1 WL2 VDD VDD2 VSS
Bright qr_drive 0 V = volr + (vohr - volr) * min(max((vmr + dl - v(ql)) / (2 * dl), 0), 1)
Rright qr_drive qr 1k
Bleft  ql_drive 0 V = voll + (vohl - voll) * min(max((vml + dl - v(qr)) / (2 * dl), 0), 1)
Rleft  ql_drive ql 1k
.ends olax_bitcell
