* ============================================================================
* write.spice    stand-in bit cells with a planted write trip
* ============================================================================
* QL - QR of the left cell follows BL: write_start at VDD, falling linearly
* through 0 at write_trip, or with write_twice = 1 a parabola that crosses
* 0 at write_trip and again at write_again. The right cell, which the test
* names olax_bitcell_right, holds VDD and trips at 2.5025 V.

.subckt olax_bitcell BL BLB WL1 WL2 VDD VDD2 VSS
Bheld held 0 V = write_twice > 0.5
+   ? write_start * (v(bl) - write_trip) * (v(bl) - write_again) / ((vdd - write_trip) * (vdd - write_again))
+   : write_start * (v(bl) - write_trip) / (vdd - write_trip)
Bql   ql   0 V = vdd / 2 + v(held) / 2
Bqr   qr   0 V = vdd / 2 - v(held) / 2
.ends olax_bitcell

.subckt olax_bitcell_right BL BLB WL1 WL2 VDD VDD2 VSS
Bheld held 0 V = vdd * (v(blb) - 2.5025) / (vdd - 2.5025)
Bql   ql   0 V = vdd / 2 - v(held) / 2
Bqr   qr   0 V = vdd / 2 + v(held) / 2
.ends olax_bitcell_right
