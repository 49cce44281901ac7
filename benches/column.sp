olax column bench
* ============================================================================
* column.sp    column writes and reads with the replica timer
* ============================================================================
* The driver inputs, the initial conditions and the two transients come
* from column_stimulus.inc, which tool/column16 types. Each transient starts
* with every row holding one background and writes and reads the other
* data in rows 0 and 15.

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
.subckt column_driver in out vdd vss wp=2 wn=1
XP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
XN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
.ends column_driver

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* ----------------------------------------------------------------------------
* Column and replica timer
* ----------------------------------------------------------------------------
Xcol wl1_0 wl2_0 vdd2_0 wl1_1 wl2_1 vdd2_1 wl1_2 wl2_2 vdd2_2 wl1_3 wl2_3
+ vdd2_3 wl1_4 wl2_4 vdd2_4 wl1_5 wl2_5 vdd2_5 wl1_6 wl2_6 vdd2_6 wl1_7 wl2_7
+ vdd2_7 wl1_8 wl2_8 vdd2_8 wl1_9 wl2_9 vdd2_9 wl1_10 wl2_10 vdd2_10 wl1_11
+ wl2_11 vdd2_11 wl1_12 wl2_12 vdd2_12 wl1_13 wl2_13 vdd2_13 wl1_14 wl2_14
+ vdd2_14 wl1_15 wl2_15 vdd2_15 preb we d sae q qb vdd vss olax_column16
Xrep rwl preb sae vdd vss olax_replica16

* ----------------------------------------------------------------------------
* SAE load
* ----------------------------------------------------------------------------
* With the column's own, SAE drives 16 amplifiers, as in a tile.
Xload1  vdd vdd sae q_load1  qb_load1  vdd vss olax_senseamp
Xload2  vdd vdd sae q_load2  qb_load2  vdd vss olax_senseamp
Xload3  vdd vdd sae q_load3  qb_load3  vdd vss olax_senseamp
Xload4  vdd vdd sae q_load4  qb_load4  vdd vss olax_senseamp
Xload5  vdd vdd sae q_load5  qb_load5  vdd vss olax_senseamp
Xload6  vdd vdd sae q_load6  qb_load6  vdd vss olax_senseamp
Xload7  vdd vdd sae q_load7  qb_load7  vdd vss olax_senseamp
Xload8  vdd vdd sae q_load8  qb_load8  vdd vss olax_senseamp
Xload9  vdd vdd sae q_load9  qb_load9  vdd vss olax_senseamp
Xload10 vdd vdd sae q_load10 qb_load10 vdd vss olax_senseamp
Xload11 vdd vdd sae q_load11 qb_load11 vdd vss olax_senseamp
Xload12 vdd vdd sae q_load12 qb_load12 vdd vss olax_senseamp
Xload13 vdd vdd sae q_load13 qb_load13 vdd vss olax_senseamp
Xload14 vdd vdd sae q_load14 qb_load14 vdd vss olax_senseamp
Xload15 vdd vdd sae q_load15 qb_load15 vdd vss olax_senseamp

* ----------------------------------------------------------------------------
* Row drivers
* ----------------------------------------------------------------------------
Xwl1_0   wl1_0_in   wl1_0   vdd vss column_driver
Xwl2_0   wl2_0_in   wl2_0   vdd vss column_driver
Xvdd2_0  vdd2_0_in  vdd2_0  vdd vss column_driver wp=8 wn=4
Xwl1_1   wl1_1_in   wl1_1   vdd vss column_driver
Xwl2_1   wl2_1_in   wl2_1   vdd vss column_driver
Xvdd2_1  vdd2_1_in  vdd2_1  vdd vss column_driver wp=8 wn=4
Xwl1_2   wl1_2_in   wl1_2   vdd vss column_driver
Xwl2_2   wl2_2_in   wl2_2   vdd vss column_driver
Xvdd2_2  vdd2_2_in  vdd2_2  vdd vss column_driver wp=8 wn=4
Xwl1_3   wl1_3_in   wl1_3   vdd vss column_driver
Xwl2_3   wl2_3_in   wl2_3   vdd vss column_driver
Xvdd2_3  vdd2_3_in  vdd2_3  vdd vss column_driver wp=8 wn=4
Xwl1_4   wl1_4_in   wl1_4   vdd vss column_driver
Xwl2_4   wl2_4_in   wl2_4   vdd vss column_driver
Xvdd2_4  vdd2_4_in  vdd2_4  vdd vss column_driver wp=8 wn=4
Xwl1_5   wl1_5_in   wl1_5   vdd vss column_driver
Xwl2_5   wl2_5_in   wl2_5   vdd vss column_driver
Xvdd2_5  vdd2_5_in  vdd2_5  vdd vss column_driver wp=8 wn=4
Xwl1_6   wl1_6_in   wl1_6   vdd vss column_driver
Xwl2_6   wl2_6_in   wl2_6   vdd vss column_driver
Xvdd2_6  vdd2_6_in  vdd2_6  vdd vss column_driver wp=8 wn=4
Xwl1_7   wl1_7_in   wl1_7   vdd vss column_driver
Xwl2_7   wl2_7_in   wl2_7   vdd vss column_driver
Xvdd2_7  vdd2_7_in  vdd2_7  vdd vss column_driver wp=8 wn=4
Xwl1_8   wl1_8_in   wl1_8   vdd vss column_driver
Xwl2_8   wl2_8_in   wl2_8   vdd vss column_driver
Xvdd2_8  vdd2_8_in  vdd2_8  vdd vss column_driver wp=8 wn=4
Xwl1_9   wl1_9_in   wl1_9   vdd vss column_driver
Xwl2_9   wl2_9_in   wl2_9   vdd vss column_driver
Xvdd2_9  vdd2_9_in  vdd2_9  vdd vss column_driver wp=8 wn=4
Xwl1_10  wl1_10_in  wl1_10  vdd vss column_driver
Xwl2_10  wl2_10_in  wl2_10  vdd vss column_driver
Xvdd2_10 vdd2_10_in vdd2_10 vdd vss column_driver wp=8 wn=4
Xwl1_11  wl1_11_in  wl1_11  vdd vss column_driver
Xwl2_11  wl2_11_in  wl2_11  vdd vss column_driver
Xvdd2_11 vdd2_11_in vdd2_11 vdd vss column_driver wp=8 wn=4
Xwl1_12  wl1_12_in  wl1_12  vdd vss column_driver
Xwl2_12  wl2_12_in  wl2_12  vdd vss column_driver
Xvdd2_12 vdd2_12_in vdd2_12 vdd vss column_driver wp=8 wn=4
Xwl1_13  wl1_13_in  wl1_13  vdd vss column_driver
Xwl2_13  wl2_13_in  wl2_13  vdd vss column_driver
Xvdd2_13 vdd2_13_in vdd2_13 vdd vss column_driver wp=8 wn=4
Xwl1_14  wl1_14_in  wl1_14  vdd vss column_driver
Xwl2_14  wl2_14_in  wl2_14  vdd vss column_driver
Xvdd2_14 vdd2_14_in vdd2_14 vdd vss column_driver wp=8 wn=4
Xwl1_15  wl1_15_in  wl1_15  vdd vss column_driver
Xwl2_15  wl2_15_in  wl2_15  vdd vss column_driver
Xvdd2_15 vdd2_15_in vdd2_15 vdd vss column_driver wp=8 wn=4

* ----------------------------------------------------------------------------
* Column controls
* ----------------------------------------------------------------------------
* RWL drives rwl_cells replica cells where a row's WL1 drives one, so its
* driver is that many times a row driver and both edges match.
Xrwl     rwl_in     rwl     vdd vss column_driver wp={2*rwl_cells} wn={rwl_cells}
Xpreb    preb_in    preb    vdd vss column_driver wp=8 wn=4
Xwe      we_in      we      vdd vss column_driver
Xd       d_in       d       vdd vss column_driver

.option klu
.include column_stimulus.inc

.end
