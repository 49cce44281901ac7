* ============================================================================
* snm_no_qr.spice    inverter pair whose node QR is named otherwise
* ============================================================================

.subckt olax_bitcell BL BLB WL1 WL2 VDD VDD2 VSS
Bright qx_drive 0 V = volr + (vohr - volr) * min(max((vmr + dl - v(ql)) / (2 * dl), 0), 1)
Rright qx_drive qx 1k
Bleft  ql_drive 0 V = voll + (vohl - voll) * min(max((vml + dl - v(qx)) / (2 * dl), 0), 1)
Rleft  ql_drive ql 1k
.ends olax_bitcell
