* ============================================================================
* leakage.spice    stand-in bit cells with planted states and currents
* ============================================================================
* The left cell holds QL - QR = leak_held and draws 3.3 nA from VDD at
* 3.3 V. The right cell, which the test names olax_bitcell_right, holds
* QR - QL = VDD and draws 1.65 nA.

.subckt olax_bitcell BL BLB WL1 WL2 VDD VDD2 VSS
Bql  ql   0 V = vdd / 2 + leak_held / 2
Bqr  qr   0 V = vdd / 2 - leak_held / 2
Rvdd VDD  VSS 1g
.ends olax_bitcell

.subckt olax_bitcell_right BL BLB WL1 WL2 VDD VDD2 VSS
Bql  ql   0 V = 0
Bqr  qr   0 V = vdd
Rvdd VDD  VSS 2g
.ends olax_bitcell_right
