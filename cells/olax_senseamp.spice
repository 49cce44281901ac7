* ============================================================================
* olax_senseamp.spice    latch sense amplifier with bitline isolation
* ============================================================================
* Sizes follow design/olax_senseamp.sizes.tcl (a unit test compares them).

.subckt olax_senseamp BL BLB SAE Q QB VDD VSS

* input pair, cross-coupled on the latch nodes SL and SLB
XPAIRL  SL   SLB  TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.30 l=0.50
XPAIRR  SLB  SL   TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.30 l=0.50

* latch pull-ups
XLATCHL SL   SLB  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.60 l=0.50
XLATCHR SLB  SL   VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.60 l=0.50

* tail switch on SAE
XTAIL   TAIL SAE  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.00 l=0.50

* isolation, open while SAE is high
XISOL   BL   SAE  SL   VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.50 l=0.50
XISOR   BLB  SAE  SLB  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.50 l=0.50

* output inverters, Q follows BL
XOUTNL  QB   SL   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.50
XOUTPL  QB   SL   VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.50
XOUTNR  Q    SLB  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.50
XOUTPR  Q    SLB  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.50

.ends olax_senseamp
