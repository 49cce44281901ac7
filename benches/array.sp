olax array bench
* ============================================================================
* array.sp    checkerboard and inverse on the 8x8 array with its amplifiers
* ============================================================================
* The driver inputs, the run and the reads come from array_stimulus.inc,
* which tool/array types from the vector file. The post step counts the
* amplifier outputs that differ from the data that the vectors expect.

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
.subckt array_driver in out vdd vss wp=2 wn=1
XP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
XN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
.ends array_driver

* precharge and write driver of one bit line; both off leaves it floating
.subckt array_line line pub pd vdd vss
XP line pub vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XN line pd  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends array_line

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------
Xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ wl1_0 wl2_0 vdd2_0 wl1_1 wl2_1 vdd2_1 wl1_2 wl2_2 vdd2_2 wl1_3 wl2_3 vdd2_3
+ wl1_4 wl2_4 vdd2_4 wl1_5 wl2_5 vdd2_5 wl1_6 wl2_6 vdd2_6 wl1_7 wl2_7 vdd2_7
+ sae q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 vdd vss
+ olax_array8x8

* ----------------------------------------------------------------------------
* Row drivers
* ----------------------------------------------------------------------------
Xwl1_0  wl1_0_in  wl1_0  vdd vss array_driver
Xwl2_0  wl2_0_in  wl2_0  vdd vss array_driver
Xvdd2_0 vdd2_0_in vdd2_0 vdd vss array_driver wp=8 wn=4
Xwl1_1  wl1_1_in  wl1_1  vdd vss array_driver
Xwl2_1  wl2_1_in  wl2_1  vdd vss array_driver
Xvdd2_1 vdd2_1_in vdd2_1 vdd vss array_driver wp=8 wn=4
Xwl1_2  wl1_2_in  wl1_2  vdd vss array_driver
Xwl2_2  wl2_2_in  wl2_2  vdd vss array_driver
Xvdd2_2 vdd2_2_in vdd2_2 vdd vss array_driver wp=8 wn=4
Xwl1_3  wl1_3_in  wl1_3  vdd vss array_driver
Xwl2_3  wl2_3_in  wl2_3  vdd vss array_driver
Xvdd2_3 vdd2_3_in vdd2_3 vdd vss array_driver wp=8 wn=4
Xwl1_4  wl1_4_in  wl1_4  vdd vss array_driver
Xwl2_4  wl2_4_in  wl2_4  vdd vss array_driver
Xvdd2_4 vdd2_4_in vdd2_4 vdd vss array_driver wp=8 wn=4
Xwl1_5  wl1_5_in  wl1_5  vdd vss array_driver
Xwl2_5  wl2_5_in  wl2_5  vdd vss array_driver
Xvdd2_5 vdd2_5_in vdd2_5 vdd vss array_driver wp=8 wn=4
Xwl1_6  wl1_6_in  wl1_6  vdd vss array_driver
Xwl2_6  wl2_6_in  wl2_6  vdd vss array_driver
Xvdd2_6 vdd2_6_in vdd2_6 vdd vss array_driver wp=8 wn=4
Xwl1_7  wl1_7_in  wl1_7  vdd vss array_driver
Xwl2_7  wl2_7_in  wl2_7  vdd vss array_driver
Xvdd2_7 vdd2_7_in vdd2_7 vdd vss array_driver wp=8 wn=4

* ----------------------------------------------------------------------------
* Column drivers and SAE
* ----------------------------------------------------------------------------
Xbl0  bl0  pub_bl0  pd_bl0  vdd vss array_line
Xblb0 blb0 pub_blb0 pd_blb0 vdd vss array_line
Xbl1  bl1  pub_bl1  pd_bl1  vdd vss array_line
Xblb1 blb1 pub_blb1 pd_blb1 vdd vss array_line
Xbl2  bl2  pub_bl2  pd_bl2  vdd vss array_line
Xblb2 blb2 pub_blb2 pd_blb2 vdd vss array_line
Xbl3  bl3  pub_bl3  pd_bl3  vdd vss array_line
Xblb3 blb3 pub_blb3 pd_blb3 vdd vss array_line
Xbl4  bl4  pub_bl4  pd_bl4  vdd vss array_line
Xblb4 blb4 pub_blb4 pd_blb4 vdd vss array_line
Xbl5  bl5  pub_bl5  pd_bl5  vdd vss array_line
Xblb5 blb5 pub_blb5 pd_blb5 vdd vss array_line
Xbl6  bl6  pub_bl6  pd_bl6  vdd vss array_line
Xblb6 blb6 pub_blb6 pd_blb6 vdd vss array_line
Xbl7  bl7  pub_bl7  pd_bl7  vdd vss array_line
Xblb7 blb7 pub_blb7 pd_blb7 vdd vss array_line
Xsae  sae_in sae vdd vss array_driver wp=8 wn=4

.option klu
.include array_stimulus.inc

.end
