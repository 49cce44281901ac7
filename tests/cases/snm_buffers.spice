* ============================================================================
* snm_buffers.spice    non-inverting pair, a garbled bit cell
* ============================================================================

.subckt olax_bitcell BL BLB WL1 WL2 VDD VDD2 VSS
Bright qr_drive 0 V = voh * min(max((v(ql) - vmr + dl) / (2 * dl), 0), 1)
Rright qr_drive qr 1k
Bleft  ql_drive 0 V = voh * min(max((v(qr) - vml + dl) / (2 * dl), 0), 1)
Rleft  ql_drive ql 1k
.ends olax_bitcell
