* crossings fixture: a two-piece bitline with hand-known capacitance
.subckt olax_fixture BL0 BLB0 WL VDD VSS
X0 BL0__a WL QL VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=1
X1 BLB0 WL QR VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=1
Rw0 BL0 BL0__a 100
Rw1 BLB0 BLB0__a 250.5
Cw0 BL0 VSS 1e-15
Cw1 BL0__a QL 2e-15
Cw2 BL0 BL0__a 5e-15
Cw3 BLB0 VSS 7e-15
Cw4 bl0__b vss 0.5e-15
Cw5 BLB0__a BL0 0.25e-15
.ends olax_fixture
