* ============================================================================
* olax_bitcell.spice    tunable 10T SRAM bit cell
* ============================================================================
* Sizes follow design/olax_bitcell.sizes.tcl (a unit test compares them).

.subckt olax_bitcell BL BLB WL1 WL2 VDD VDD2 VSS

* left half, storage node QL
XQ1L QL  QR  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.90 l=1.00
XQ2L QL  QR  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=1.00
XQ3L QL  QR  VDD2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=1.00
XQ4L BL  WL1 QL   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.00
XQ5L BL  WL2 QL   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.00

* right half, storage node QR
XQ1R QR  QL  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.90 l=1.00
XQ2R QR  QL  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=1.00
XQ3R QR  QL  VDD2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=1.00
XQ4R BLB WL1 QR   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.00
XQ5R BLB WL2 QR   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.00

.ends olax_bitcell
