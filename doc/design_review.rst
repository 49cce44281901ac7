=======================================
olax-ratio design review findings
=======================================

1. Findings
===========

The plan was reviewed before design work began, for ordinary operation, for limits and mode changes, and for budgets. A second review of the plan added case C1. R13 to R18 come from the review of the sizing rule, R19 to R23 from the review of the first release's close and the next release, and R24 to R29 from the review of the budgets and the column. Each finding below is stated in the project's terms with its fix and the test or run that covers it. Where that test does not exist yet, the entry names the step that will add it, and signoff/pending carries the open part.

The findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The SNM code of the dissertation's Appendix C takes global extremes of the rotated curves without dividing by √2. It reads an ideal pair at more than 2 V against a true 1.65 V, passes a read-disturbed pair with a true 0.77 V, and gives a monostable pair a positive figure.
     - The gap is taken at equal rotated abscissa, divided by √2, and searched only between consecutive crossings. Fewer than three crossings give a negative SNM.
     - tests/snm_test.tcl runs the hold bench on ideal, skewed, read-disturbed and monostable behavioural pairs with the smaller lobe on either side, two cases 10 mV either side of the 0.9 V row, and three inputs that must fail. tests/engine_test.tcl runs the engine's butterfly on the same pairs, both lobe orders, and a pair of buffers that must fail.
   * - R2
     - high
     - A write sweep that starts in write mode with both bitlines high settles at the metastable point at sf, -40 °C, so it never trips or reports 3.3 V. The leakage bench has the same hole.
     - The state is set in hold with a nodeset before the mode switch, one run per side, and the run fails unless the first point shows the state and exactly one crossing follows.
     - benches/write.sp and benches/leakage.sp at every corner of their rows in `signoff run`. tests/bench_test.tcl starts the write bench, the read current and the leakage bench from the wrong state and each must fail, and checks that the write bench takes the lower side and the leakage bench the larger state with the two sides unequal in both orders.
   * - R3
     - high
     - The budget missed 176 runs, because a sampled row runs at all three typical corners and a spec fault reruns its row at 15 corners.
     - Run counts follow the locked file as the sign-off reads it, and measured minutes are recorded per part.
     - runs/ci-minutes.md, which holds the parts built so far.
   * - R4
     - high
     - The 8x8 array at 15 corners costs 21 to 42 minutes on two cores.
     - array_pattern runs at tt_27 and the four stressing corners, and its cycle and step come from a timed ss_m40 run.
     - benches/array.sp runs at the row's five corners in `signoff run`. Its cycle, time step and solver were set from timed runs at ss_m40 on the extracted array, recorded in runs/ci-minutes.md with the whole CI time on two cores.
   * - R5
     - high
     - I-V tables as Tcl objects need 5 to 8 GB, and re-reading them per candidate costs about two hours.
     - Tables are packed doubles, one corner is held at a time, and point counts are fixed in the input.
     - runs/ci-minutes.md records the sweeps and the sizing run on two cores with the peak memory of `olax size`. tests/engine_test.tcl refuses missing, short and garbled tables.
   * - R6
     - medium
     - Leakage is predicted without junctions, and about 0.4 nA of junction leakage after extraction pushes ff_150 past 2 nA.
     - Sweeps carry the layout's diffusion areas and perimeters, PR is bounded by leakage and retention, and short benches at the three worst corners run before sizes are committed.
     - The sweeps carry each terminal's diffusion area and perimeter, and tests/second_sim_test.tcl compares the predicted hold leakage with an operating point of the cell at sf, 150 °C. benches/leakage.sp runs on the extracted cell at the five 150 °C corners in `signoff run`. olax size runs the read and write benches at the three worst predicted corners of each before it writes the sizes, and tests/size_bench_test.tcl stops the run on a stand-in bench 0.1 mV under its target. Leakage is predicted for every grid cell (R17).
   * - R7
     - medium
     - Under a layout fault only nets labelled in the top cell keep their names, so a bench that drives QL or QR could drive a node that no longer exists.
     - QL and QR are labelled on metal as plain labels in the top cell.
     - tests/labels_test.py finds both labels in the built GDS and fails on a copy without the QR label. The shrink_pulldown fault run drives the read bench through the labelled QL and QR of the faulted layout, and its row fails at sf_m40 (0.242 V on the cell of commit f0b1dc3).
   * - R8
     - medium
     - With VDD2 at a cell edge, the mirrored row merges VDD2 of two rows, which single-cell DRC and LVS cannot see.
     - Only VDD, VSS and the bitlines may sit at an edge, and olax_array8x8 is tiled by a script and signed off as a cell.
     - The bit cell layout keeps WL1, WL2 and VDD2 clear of its top and bottom edges, where only VDD and the bitlines reach. layout/olax_array.tcl tiles olax_array8x8 with even rows mirrored, and its DRC and LVS pass in `signoff run --only drc,lvs,pex`. In copies of the project, the wordline_spacing fault failed the array's DRC and open_vdd2_strap its LVS. The array bench writes and reads every row of the extracted array at the five corners of array_pattern, with each row's VDD2 dropped in its own writes only.
   * - R9
     - medium
     - At sf, -40 °C the default gmin carries more current than the off pull-ups, so the retention figure is set by the simulator.
     - The retention deck runs at gmin 1e-17 S and is accepted only if a tenfold smaller gmin moves it by less than one 10 mV step.
     - The sweeps run at gmin 1e-17 S, and tests/second_sim_test.tcl compares the predicted retention voltage at sf, -40 °C with the hold bench bisected to 10 mV at that gmin. benches/retention.sp bisects at 1e-17 S and again at 1e-18 S at every corner and voids the figure when the two differ by a step or more, and tests/bench_test.tcl makes the second pass run at 1e-12 S at sf_m40, which must void it.
   * - R10
     - medium
     - CR and PR stop at the first ratio that meets target plus guard band, while the prediction may be 60 mV off, and the write trip is never compared.
     - Guard bands are at least the largest measured prediction error, and the write trip is compared too.
     - tests/dict_test.tcl refuses a target looser than its limit. olax compare measures the error of hold SNM, read SNM and write trip at 15 corners, and of retention voltage and leakage, and fails when a guard band is under the largest error of its figure. tests/compare_test.tcl holds that rule 0.1 mV and 0.1 pA either side of the error. In the sign-off run that wrote runs/prediction.md all three figures lay within 60 mV at all 15 corners (largest errors 0.6, 0.9 and 7.6 mV), and make test fails when a new run does not reproduce that report. olax size runs the read and write benches at the three worst predicted corners before it writes the sizes. tests/second_sim_test.tcl compares the predicted write trip with a DC sweep at tt_27.
   * - R11
     - medium
     - A one-step mismatch of the sense pair on the 5 nm grid moves the offset by only 1.4 to 3.4 mV, so sense_pair_mismatch can never trip the ±15 mV row.
     - The grid steps of the input pair are at least 4 % of its width, size-sense prints the one-step offset, and a fault that cannot trip is listed as a miss.
     - tests/dict_test.tcl refuses a pair width step under 4 % and passes one of exactly 4 %. olax size-sense writes the predicted one-step offset into design/olax_senseamp.sizes.tcl, and tests/sense_test.tcl compares it with the offset bench run on the schematic with XPAIRL and with XPAIRR one grid step wider (within a factor of 2, with the sign). Since the pair came out 2.30 µm, one step on the schematic (2.30 to 2.40 µm) moves the offset by 9.11 to 12.72 mV over the 15 corners (runs/sense.md), under the ±15 mV row. On the extracted layout, with XPAIRL's two fingers drawn 1.20 µm wide, the sense_pair_mismatch fault in the sign-off of commit 0015739 gave 12.72 to 16.38 mV and tripped the row at four corners, by up to 1.38 mV at ss_150. At the former pair of 2.40 µm the same fault had tripped it at ss_150 alone, by 0.11 mV.
   * - R12
     - low
     - The sense amplifier was drawn before it was sized, so CI drew old sizes.
     - size-sense runs before layout, and its sizes file is reproduced exactly in CI.
     - make test runs sense-check, which reruns olax size-sense from the fresh sweeps and fails unless design/olax_senseamp.sizes.tcl is reproduced byte for byte, and size-sense comes before layout in make test and in make.
   * - R13
     - high
     - CR least and then PR largest chose Q1 0.42, Q2 4.00, Q4 0.50 µm, both ratios at an end of the grid, with a hold SNM 9 % over its limit at 57.9 µm², where the same tables give 23 % at about 45 µm².
     - Every grid cell is scored by its least noise margin over hold SNM, read SNM and write trip, and the greatest score wins, then the smallest area within a tolerance.
     - olax size scores the whole grid of each length and writes the map, drawn in runs/sizing_map.svg, which make test reproduces. runs/sizing.md sets the chosen cell (Q1 0.90, Q2 1.25, Q4 0.42 µm, 42.143 µm²) beside the former choice and the hand-sized cell, each through the five benches on the schematic at 15 corners: simulated scores 0.1449, 0.0212 and 0.0734 V against predicted 0.1448, 0.0206 and 0.0730 V.
   * - R14
     - high
     - A cell whose old data holds with the bitline at 0 V makes the engine raise an error, which would stop olax size on every landing.
     - Such a cell has no write trip; it is marked in the map and passed over, and any other engine error still stops the run.
     - tests/size_bench_test.tcl plants the error in the best stand-in cell, which must be marked nowrite while another cell is chosen, and plants another engine error, which must stop the run. tests/engine_test.tcl gives a corner without a write trip no margin. On the committed sweeps one cell of the 1.00 µm grid (Q1 1.50, Q2 4.00, Q4 0.42 µm) has no write trip.
   * - R15
     - medium
     - After a short-bench miss the next cell is often the twin with the other Q4 width, whose hold SNM is the same, so the miss repeats, and a miss means the prediction erred by more than its guard band.
     - A miss stops the tool with the figure, corner and error, and the guard band of that figure is raised in the dict.
     - tests/size_bench_test.tcl runs stand-in benches at the read and write targets, which pass, and 0.1 mV under them, which must stop the run with the figure, corner and error; a failed or garbled bench must stop olax size before it writes anything.
   * - R16
     - medium
     - One pass over 216 cells took about 130 s of one core per corner, so seven screening corners and repeated searches would cost up to 54 minutes on every landing.
     - Every prediction is kept, only cells within the tolerance go to all 15 corners, the corners are shared over the cores, and the number of predictions is bounded, printed and fails when reached.
     - olax size prints its prediction count against the dict's bound, and tests/size_bench_test.tcl sets the bound at the count a stand-in search needs, which must fail, and one over it, which must pass, and plants a cell that is worse at a corner outside the screen, whose score must then come from every corner. The engine solves each node on the grid and keeps the rows that repeat between curves. runs/ci-minutes.md gives the minutes and prediction count of olax size on two cores.
   * - R17
     - medium
     - L taken from the smallest cell's leakage can miss cells that meet leakage at the next length, which is never tried.
     - Leakage is predicted for every cell, and L is the shortest length with a qualifying cell.
     - olax size predicts the leakage of every cell of each length at the five 150 °C corners. tests/size_bench_test.tcl gives every cell of the first length a leakage over target, which must take the next length, and no qualifying cell at any length, which must fail with a clear error.
   * - R18
     - low
     - Margins divided by their limits make hold SNM the whole score, and margins in guard bands would make leakage the score.
     - The score is the least of the three noise margins in volts beyond their targets; retention and leakage are constraints; near-ties go to the smaller area, then the greater second-least margin, then grid order.
     - tests/size_bench_test.tcl checks the pick with unequal scores, areas and second-least margins, each in both orders, a score at the tolerance and one 0.1 mV past it, and grid order, and a retention miss that disqualifies the best stand-in cell.
   * - R19
     - high
     - About 15 minutes of CI remain on two cores, and the array's 12 minutes stay because array_pattern is a locked row. A full checkerboard of the 16x16 tile (about 3,000 devices, 64 operations) costs 36 to 42 minutes a corner at the array's rate, over signoff's 30-minute run limit.
     - The tile's pattern is trimmed to rows 0, 1, 14 and 15 before its row is locked, its extraction mode follows a timed comparison of "c" against "rc", and every new bench is timed on two cores before its row is locked.
     - runs/ci-minutes.md section 8 gives two runs of the column bench on the schematic at ss_m40 pinned to two cores of an idle machine, its analysis time and the estimate for the extracted column from the array's rate, with the minutes of `olax size-column`, its reproduction check and its tests. The column's rows are not locked yet, and the tile is not built; signoff/pending carries todo:next-column and todo:tile16x16.
   * - R20
     - high
     - A column that takes SAE as an input measures the edge written into its bench, and at 1 to 3.5 V/ns of bitline slope the split exceeds a 90 mV floor for every replica depth, so a late SAE is never caught.
     - The column bench runs the replica timer beside the column with the SAE load of 16 amplifiers, the split is predicted as the replica term plus the bitline slope times the inverter and buffer delay, and an access-time row of 2.5 ns and a stretch row on the largest split are added.
     - benches/column.sp runs olax_column16 with olax_replica16 beside it and 16 amplifiers on SAE, through kit-device drivers. runs/column.md gives it on the schematic at the 15 corners beside the predictions of `olax size-column -schematic`, term by term, and against the rows of the next release. tests/column16_test.tcl sets the bitline slope and the inverter and buffer delay beside a transient of one cell on the column's bitline and of the timer alone at tt_27. The extracted run waits for the column's layout (todo:next-column).
   * - R21
     - high
     - signoff applies a corner's res and cap settings by choosing the kit's passive-device sections, which the extracted R and C never use. Every sign-off corner therefore simulates nominal wires, the ss corners never saw high wires, and slow devices with heavy bitlines had never been simulated.
     - The sign-off corners are stated to use nominal wires, with a tool: row in signoff/pending. The crossing study scales every extracted R and C by the kit's high and low factors itself and checks one bitline's capacitance.
     - runs/crossings.tcl and its report runs/crossings.md: the scaled-wire benches of signoff/crossings.toml (tool/crossings wires) at ss, -40 °C and ff, 150 °C with high and with low wires, each against the deck itself at typ settings; the summed capacitance of array bitline BL0 before and after scaling at every wire crossing, and a simulation of that bitline with only its own capacitors scaled. tests/crossings_test.tcl checks the factors against the kit's rule tables by hand, the scaling and the bitline sum on a hand-summed netlist, a factor of 2, a swapped factor and an unscaled netlist, which must fail, and the margins just past each row.
   * - R22
     - medium
     - A replica column that abuts the data columns with full-width row lines joins row r's WL1, WL2 and VDD2 to replica cell r, which shorts a wordline driver, raises k data wordlines on every replica pulse and discharges the replica bitline on every write.
     - The replica cell stops WL1, WL2 and VDD2 short of both side edges, straps WL1 to RWL or VSS, WL2 to VSS and VDD2 to VDD, sits at the tile edge away from the row drivers, and its bitline load is confirmed by extraction.
     - cells/olax_replica16.spice draws the replica cell as its own subcircuit with WL2 on VSS and VDD2 on VDD inside it and only BL, BLB, WL1, VDD and VSS as ports, so no row line reaches it, typed by cells/column16_netlist.tcl and checked in `make column-size-check`. LVS of the replica timer and the tile and the extracted replica bitline capacitance wait for their layout, and signoff/pending carries todo:next-column and todo:tile16x16.
   * - R23
     - medium
     - A datasheet committed in commit C is generated before C exists, so a datasheet that names its commit differs from the one that CI regenerates at C on every landing.
     - The datasheet names the command and a digest of the committed inputs, never a commit, and CI compares it with cmp.
     - make datasheet-check, in make test, regenerates doc/olax_datasheet.md and its figures from the run's own sign-off and compares the text and every SVG with cmp. Each table and figure names its command and a 12-digit SHA-256 digest of its committed inputs (section 11 of the datasheet lists them), and the text holds no commit.
   * - R24
     - high
     - The same make test took 3,327.5 s and 3,931.9 s on two runs, and commit 800081d took 53.3 and 80.9 minutes on two cores of two machines, so no fixed minute target holds across machines, and the 18 minutes planned for the next release left out its sizing and checks.
     - The budget is a ratio to 800081d's two-core time on the same machine, at most 0.65 for the first release and 0.28 more for the next one.
     - runs/ci-minutes.md: the baseline of 800081d and two runs of the final commit on two cores of one machine, with the budget per part before and after and the ratio of each run.
   * - R25
     - medium
     - A larger replica depth k fires SAE earlier, so the least k that meets the 90 mV split is always k = 1, with the largest split and the longest access time.
     - olax size-column takes the greatest k whose predicted split meets its target with its guard band at the worst corner.
     - tests/column16_test.tcl picks the greatest k from unequal candidates in both orders and with the best not last, and a split at and just under its target. `olax size-column` prints the worst split of every k from 1 to 16 and chose k = 16, and says that the split is then set by the buffer's delay. runs/column.md gives the column bench at k = 16 on the schematic at the 15 corners.
   * - R26
     - medium
     - Both amplifier outputs rest low before SAE, so on a read of 0 only QB rises, and an access time taken on Q has no edge while a read of 0 counts as right when the latch never resolved.
     - QB is a port of the column and the tile, the access time is taken on whichever output rises, and a read is right only when Q and QB both stand at their levels.
     - olax_column16 has Q and QB as ports. The column bench reads both data in rows 0 and 15, takes the access time on whichever output rises and counts a read as right only when Q and QB both stand at their levels (runs/column.md, 0 wrong reads at the 15 corners on the schematic). The tile is not built (todo:tile16x16). The array bench counts reads the same way (tool/array errors).
   * - R27
     - medium
     - Writing the opposing background of the column row by row costs about 3.1 minutes a run, 23 minutes over 15 corners on two cores.
     - The background comes from initial conditions in two transients of about five operations each.
     - benches/column.sp sets the background by initial conditions, changed between its two transients with alterparam and reset, and fails when a row does not hold its state at the start. runs/ci-minutes.md section 8 gives its timed run at ss_m40 on two cores.
   * - R28
     - medium
     - The cost benchmark running beside a timed CI run moves the result by more than the target's margin.
     - The timed runs run on an otherwise idle machine, one after the other, with the load average recorded, and the cost benchmark runs after them, never beside them.
     - runs/ci-minutes.md gives the load average before and after each timed run, and runs/cost.md says when its run was made.
   * - R29
     - low
     - A replica cell with QL tied to VSS has no read bump and no pull-down in its path, so it draws 1.3 to 1.6 times a data cell's current.
     - The replica cell ties QR to VDD, so QL holds 0 through the cell's own pull-down.
     - The replica cell ties QR to VDD (cells/olax_replica16.spice). tests/column16_test.tcl sets the replica line's time to the inverter's switching point with one replica cell on RWL beside the prediction of one data cell's current (0.95 at tt_27). runs/column.md sets the replica term of the column bench beside its prediction at the 15 corners, where it is 2.2 to 2.6 times the prediction because of the precharge's and RWL's coupling onto the wire-less schematic line, a listed miss (column16/replica_time_bench_edges).
   * - C1
     - medium
     - The column model marks a write with VDD2 on as illegal, but the required order restores VDD2 before the wordlines fall, so a correct write reads back X. The forbidden order, with VDD2 dropped before the wordlines rise, passes.
     - The model judges the whole wordline pulse. It gives X only when the final data was never driven while VDD2 was low, and X whenever VDD2 is low without both WL1 and WL2 high.
     - tests/column_test.tcl drives verilog/olax_column8.v with VDD2 falling after both wordlines rise, before them and between the rises of WL1 and WL2, returning before both fall, after them and between their falls, never falling, with new data while VDD2 is low, after it returns and released before it falls. Each legal order must store the data and each other order X. The planted bug write_instant judges the write at the instant the wordlines fall, and the comparison of read sequences must catch it against the ss_m40 run values in that suite and against the array bench's tt_27 run in make column-check.
   * - C2
     - low
     - The column model read a row's bit over a split left by a write or read, and stored the data of a write against the precharge.
     - Both give X.
     - Five directed cases in tests/column_test.tcl.
   * - C3
     - medium
     - VDD2 above VDD, also while the supplies ramp, forward-biases the sources of the pull-ups on VDD2 into the n-well on VDD.
     - The datasheet forbids VDD2 above VDD.
     - Datasheet section 3; no bench runs this state.
