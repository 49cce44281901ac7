# olax-ratio

olax-ratio sizes, draws and signs off a tunable 10-transistor SRAM bit cell and its latch-type sense amplifier on SKY130. The memory runs at 3.3 V on the thick-oxide devices `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` and must work from -40 to 150 °C. The cell is the tunable cell of the SiC SRAM dissertation (section 4.2), with two pull-ups per side (one on VDD, one on a second supply VDD2) and two access devices per side (on WL1 and WL2). Dropping VDD2 and raising WL2 during a write weakens the pull-up and strengthens the access path, so the cell ratio can be chosen for read stability and the pull-up ratio for writability.

The figures of the three blocks, worst over the corners, predicted beside simulated, under mismatch and at the crossings, are collected in the datasheet, doc/olax_datasheet.md. This file covers set-up and the flow.

## 1. Set-up

The flow needs the sky130A kit under `PDK_ROOT`, ngspice, Magic, Netgen, KLayout, Tcl 8.6 with tcllib, Icarus Verilog (iverilog and vvp) for the column model, SciPy 1.17.1 in `PYTHON_EXE` for the cost benchmark's optimiser, and the sign-off command `signoff`, which the project does not build. `.ci/run` installs the Debian packages and SciPy when they are missing and stops with a message when a kit tool is absent.

The commands are given in the following table. Make runs as many corner sweeps at once as `nproc` reports, or `JOBS` when it is set.

| Command | What it does |
|---|---|
| `make sweep` | one ngspice run per corner writes the I-V tables under build/sweep |
| `make size` | `olax size` scores every grid cell, picks L, CR and PR, rewrites design/olax_bitcell.sizes.tcl and writes the map build/size/map.tsv |
| `make sizing-map` | `make size`, then gnuplot draws the map at the chosen length into runs/sizing_map.svg |
| `make size-sense` | `olax size-sense` sizes the sense amplifier and rewrites design/olax_senseamp.sizes.tcl |
| `make` | sweeps, sizing, layout from the sizes file, `signoff run signoff/olax.toml`, then `olax compare` |
| `make array-schematic` | draws the array when it is out of date and copies the schematic typed by its script to cells/olax_array8x8.spice |
| `make column-check` | after the sign-off, compares the column model's reads of the vectors with those of the array bench's tt_27 run (section 8) |
| `make size-column` | `olax size-column` sizes the column's precharge, write stack and replica timer, picks k and rewrites design/olax_column16.sizes.tcl (section 13) |
| `tclsh cells/column16_netlist.tcl` | types cells/olax_column16.spice and cells/olax_replica16.spice from the sizes files |
| `make column-schematic` | `tclsh runs/column.tcl` runs the column bench on the schematic at the 15 corners outside CI and rewrites runs/column.md |
| `make compare` | `olax compare` sets the predictions beside the sign-off figures and rewrites runs/prediction.md |
| `make crossings` | the corner crossing study of section 10 on a copy of the last commit, outside CI; it rewrites runs/crossings.md |
| `make datasheet` | after `make`, `olax datasheet` writes doc/olax_datasheet.md and its figures in doc/figures from the sign-off run, the sizing outputs and the study reports (section 11) |
| `make spread` | after the sign-off, `olax spread` sets the predicted read SNM mean and sigma under mismatch beside the sign-off's samples and rewrites runs/spread.md |
| `make cost-test` | the cost benchmark's scoring and reading tests, then the short form of its three searches (section 12) |
| `tclsh runs/cost.tcl run -workers N` | the cost benchmark of section 12 outside CI: the tool from cold, a full-butterfly grid search and an optimiser, side by side; it rewrites runs/cost.md |
| `make test` | unit tests, the cost benchmark's tests and short form on the schematic, sweeps, the reproduction checks of the three sizes files, of the column's two netlists and of the map figure, the column's tests, the sense sizing tests, the second simulations, layout, layout tests, the array schematic tests and reproduction check, the whole sign-off, the column model against the array bench's tt_27 run, the outline area against the sign-off's, the prediction, spread and datasheet reproduction checks, then prints signoff/pending. These checks run `JOBS` at a time, the sign-off first, so that it runs beside the sweeps and the sizing checks; the bench tests beside the cost short form, and the sense, second-simulation and spread tests, also run two at a time (`make bench-cost` and `make sweep-tests`) |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, which is the one list of what is not built or not met.

## 2. Bit cell

The ports of olax_bitcell are given in the following table.

| Port | Direction | Function |
|---|---|---|
| BL, BLB | inout | bitlines, vertical |
| WL1 | input | read and write wordline, horizontal |
| WL2 | input | write wordline, horizontal |
| VDD | supply | 3.3 V, n-well bias of all four PFETs |
| VDD2 | supply | second pull-up supply, one per row, never above VDD |
| VSS | supply | ground and p-substrate |

The devices are named after the dissertation's Fig. 13: XQ1L and XQ1R are the pull-downs, XQ2 the pull-ups on VDD, XQ3 the pull-ups on VDD2, XQ4 the access devices on WL1 and XQ5 those on WL2. The storage nodes are QL and QR.

The sizes are chosen by `olax size` and written to design/olax_bitcell.sizes.tcl. The netlist cells/olax_bitcell.spice is written by hand to the same sizes, and a unit test compares the two. The sizes in use are given in the following table.

| Device | Function | W (µm) | L (µm) |
|---|---|---|---|
| Q1 | pull-down | 0.90 | 1.00 |
| Q2 | pull-up on VDD | 1.25 | 1.00 |
| Q3 | pull-up on VDD2 | 1.25 | 1.00 |
| Q4 | access on WL1 | 0.42 | 1.00 |
| Q5 | access on WL2 | 0.42 | 1.00 |

The cell ratio CR, Q1 over Q4 in W/L, is 2.14, and the pull-up ratio PR, Q2 over Q4 and Q5 together, is 1.49.

The operating modes are given in the following table. Logic high is VDD.

| Mode | WL1 | WL2 | VDD2 | BL, BLB |
|---|---|---|---|---|
| Hold | 0 | 0 | VDD | precharged to VDD |
| Read | VDD | 0 | VDD | precharged, then floating |
| Write | VDD | VDD | 0 V, driven | data and its complement |

## 3. Sense amplifier

olax_senseamp is the latch-type voltage sense amplifier at the foot of a column, the improved latch of the dissertation (section 4.3, Fig. 15) without its precharge. While SAE is low, the PMOS isolation devices connect the latch nodes SL and SLB to BL and BLB, and the tail switch is off. When SAE rises, the tail switch enables the cross-coupled pair and the isolation devices open, so the latch resolves the difference it holds without discharging the bitlines. Output inverters buffer the latch nodes, and Q follows BL. The ports are given in the following table.

| Port | Direction | Function |
|---|---|---|
| BL, BLB | inout | bitlines, precharged to VDD before sensing |
| SAE | input | sense enable, active high |
| Q, QB | output | data and its complement, Q high when BL is above BLB |
| VDD | supply | 3.3 V, n-well bias of every PFET |
| VSS | supply | ground and p-substrate |

The sizes are chosen by `olax size-sense` and written to design/olax_senseamp.sizes.tcl, and cells/olax_senseamp.spice is written by hand to the same sizes. They are given in the following table.

| Device | Instances | Function | W (µm) | L (µm) |
|---|---|---|---|---|
| PAIR | XPAIRL, XPAIRR | cross-coupled NMOS input pair | 2.30 | 0.50 |
| LATCH | XLATCHL, XLATCHR | cross-coupled PMOS pull-ups | 0.60 | 0.50 |
| TAIL | XTAIL | NMOS tail switch on SAE | 2.00 | 0.50 |
| ISO | XISOL, XISOR | PMOS isolation, gate on SAE | 1.50 | 0.50 |
| OUTN, OUTP | XOUTNL, XOUTPL, XOUTNR, XOUTPR | output inverters | 0.42, 0.84 | 0.50 |

The predicted and simulated offset sigma, one-step offset and resolve time are set side by side in runs/sense.md.

layout/olax_senseamp.tcl draws the amplifier in Magic from the same sizes file and writes build/layout/olax_senseamp.gds and build/lef/olax_senseamp.lef, of which lef/olax_senseamp.lef is the committed copy. The cell is 6.70 × 9.565 µm (64.086 µm²), one bit cell column wide, and takes its width and bitline tracks from the bit cell's outline procedure, so BL and BLB continue the column's metal 2 lines. From bottom to top it holds the VSS rail over the p-tap, the tail switch (two 1.00 µm fingers) between the two output NMOS, the input pair in two rows, the PMOS strip of isolation devices and latch pull-ups, the SAE line and the n-tap under the VDD rail. Each pair device has one 1.15 µm finger in each row, in the order SL, PAIRL, TAIL, PAIRR, SLB in the upper row and mirrored in the lower one, so the two devices share one centroid. A 1.15/0.50 µm dummy with gate, source and drain on VSS closes each end of each row, and LVS drops it as a shorted device. The latch pull-ups, 0.60 µm wide, are too narrow for two fingers and are drawn as a mirrored pair about a shared VDD source.

The wiring of SL and SLB is drawn as a mirror image with one crossing between the two pair rows. In the first drawing the SAE and VDD coupling to SL and SLB differed by about 40 aF, which gave an offset of up to 14.9 mV (ss_150) on the extracted amplifier, against ±0.02 mV with the wire capacitances removed. In the mirrored wiring SL and SLB carry 3.58 fF each, and their couplings to SAE differ by 3 aF and to VDD by 5 aF (signoff extract of the committed layout). That wire is the dict's latch node wire, with which `olax size-sense` widened the isolation devices from 1.20 to 1.50 µm. The ports lie on metal as given in the following table.

| Port | Layer | Position |
|---|---|---|
| BL, BLB | metal 2, vertical | the bit cell's tracks, x 0.315 to 0.635 and 6.065 to 6.385 µm, up to the top edge |
| SAE | metal 1, horizontal | below the n-tap |
| Q, QB | metal 1 | beside the output devices |
| VDD | metal 1, horizontal | top edge |
| VSS | metal 1, horizontal | bottom edge |

SL and SLB carry plain labels on metal, so a bench reaches them under a layout fault. The script stops before drawing on a size that is off the 5 nm grid, not positive, garbled or missing, on a pair or tail width that does not split into two fingers on the grid, and on a pair and latch of different lengths, which share one poly column.

## 4. Specification

The specification is signoff/olax.limits.toml, an exact copy of the locked file. Its rows hold at the 15 corners (tt, ff, ss, sf and fs at -40, 27 and 150 °C) on the extracted netlist. `signoff run` judges them, and signoff/olax.toml lists the cells, benches, committed views and planted faults.

## 5. Sizing

The sizing tool `olax` (tool/olax, Tcl 8.6 with tcllib) predicts the cell from device curves. It reads design/olax.dict and the limits file, writes neither, and is run from the project's root. Its verbs are given in the following table.

| Verb | What it does |
|---|---|
| `olax sweep -corner NAME` | writes and runs the sweep deck of one corner, and packs its tables |
| `olax size` | picks L, CR and PR, checks them on the read and write benches, writes the sizes file and build/size/predicted.tsv, and prints the figures per corner |
| `olax size-sense` | sizes the sense amplifier from the same sweeps, writes design/olax_senseamp.sizes.tcl (`-sizes`) and build/size/sense.tsv, and prints the figures per corner; the bitline load takes the access size of the bit cell's sizes file (`-cell`) |
| `olax predict` | prints the predicted figures of a sizes file (`-sizes`) at the corners given (`-corners`) |
| `olax compare` | sets the predictions (`-predicted`, build/size/predicted.tsv) beside the figures of a sign-off run (`-report`, build/signoff/olax/report.json), checks the prediction proof, the guard bands and the pending row proof:prediction (`-pending`, signoff/pending), and writes the report (`-out`, runs/prediction.md) |

### 5.1 Input

design/olax.dict is a Tcl dict. It names the kit and its model library, lists the 15 corners, which must equal those of the specification, and holds the targets, the device grid and the point counts. Each target is its specification row's limit plus a guard band, and the tool stops when a target is looser than the limit. The targets are given in the following table.

| Target | Row | Limit | Target | Guard band |
|---|---|---|---|---|
| hold SNM | hold_snm | ≥ 0.90 V | 0.96 V | 60 mV |
| read SNM | read_snm | ≥ 0.30 V | 0.36 V | 60 mV |
| write trip | write_trip | ≥ 0.50 V | 0.56 V | 60 mV |
| retention voltage | retention_voltage | ≤ 1.00 V | 0.90 V | 100 mV |
| hold leakage at 150 °C | leakage | ≤ 2 nA | 1.5 nA | 0.5 nA |

Each guard band exceeds the largest prediction error of its figure that `olax compare` measured on the extracted cell, which was 0.6 mV for the hold SNM, 0.9 mV for the read SNM, 7.6 mV for the write trip, 21.3 mV for the retention voltage and 0.0011 nA for the leakage (runs/prediction.md), and the comparison fails when one does not.

The guard bands of the margins and the write trip stay at the 60 mV that the prediction proof allows.

The grid gives the W and L values of each device type: pd for Q1, pu for Q2 and Q3, and ax for Q4 and Q5. Every value must lie on the 5 nm grid and obey W ≥ 0.42 µm and L ≥ 0.50 µm. The five devices share one length from 0.50 to 1.20 µm. The pull-down widths run from 0.42 to 1.50 µm, the pull-up widths from 0.42 to 4.00 µm, and the access widths are 0.42 and 0.50 µm.

The sense grid gives the W and L values of the six devices of the sense amplifier (pair, latch, tail, iso, out_n and out_p) under the same rules, and every role must be present. Each step between neighbouring pair widths must be at least 4 % of the larger width. The capacitance biases (`sweep caps`) must be numbers that rise strictly and lie between 0 and VDD.

The search settings are given in the following table.

| Key | Value | Meaning |
|---|---|---|
| size tolerance | 0.010 V | scores closer than this to the best are not told apart, and the smallest cell among them wins |
| size predictions | 12000 | bound on the predictions of one `olax size` run, which fails when it is reached |
| size screen hold_snm | ff_150, fs_150, sf_150, ss_150 | corners at which every cell's hold SNM is first predicted |
| size screen read_snm | ff_150, sf_150, sf_m40 | the same for the read SNM |
| size screen write_trip | fs_m40, fs_27, fs_150, ss_150 | the same for the write trip |

The tolerance exceeds the largest measured prediction error of the three scored figures, 7.6 mV for the write trip. The screen corners are those that were the worst of each figure for some cell of the L = 1.00 µm grid when all 216 cells were predicted at the 15 corners. The dict check refuses a tolerance that is missing, garbled or outside 0 to 1 V, a bound that is not a whole number of at least 1, and a screen that lacks a figure, names no corner or names a corner that its row does not hold.

### 5.2 Sweeps

`olax sweep` writes one ngspice deck per corner into build/sweep/CORNER and runs it there with one thread. The grid devices of the tables sit in that deck, and one nested DC sweep moves their two terminal voltages from 0 to VDD in 133 points (25 mV). Every corner sweeps the lengths of the dict's `sweep lengths` (1.00 µm). Every cell of the shorter lengths lies over the leakage target, and `olax size` reaches a longer length only when no cell of the listed ones qualifies, so the other lengths are read by the leakage prediction alone. They are swept at the five 150 °C corners of the leakage row, and there only for the hold tables pd, pu and axoff, which the hold state and its leakage read. A prediction that needs a table that its corner lacks stops `olax size` and names the table. The table pu2on (Q3 with VDD2 on) is the same circuit as pu, so it is read from the pu devices and points at the same file. The access tables at a shifted gate are swept at the mismatch corners alone, and the bitline-end probes of the access devices at the listed lengths alone. gmin is 1e-17 S, because at -40 °C the default 1 pS carries more current than an off pull-up. Each terminal carries the diffusion area and perimeter of the layout: a contacted end reaches 0.29 µm past the gate, and a device owns half of a storage-node diffusion that it shares. In the extracted cell of the timed CI run of commit 35ac9d0 every terminal followed this rule but the VDD2 end of Q3, which Magic extracted 0.44 µm long. That junction sits at zero bias in hold.

Every ngspice run of the project goes through one runner, `olax::sweep::ngspice`, which writes a .spiceinit into the run's folder. The decks of the project do not load the kit's whole model section. `olax::models::section` writes the section of the corner's process out into build/models/PROCESS.spice, with every parameter of the section and only the subcircuits and model cards that the two thick-oxide devices reach, each line as the kit has it. In the bench mode a whole section took ngspice 6 to 9 s to load, longer than most short benches, and the cut one takes about 0.1 s. The leakage bench printed the same figure to every digit from both (tests/models_test.tcl), as did a write bench and a sense offset bench at tt_27 in a trial of commit cba5244. `signoff` loads the kit's whole section for its own runs. The sweeps run in ngspice's default mode. Every bench run outside `signoff` (the short benches of `olax size`, and the bench, SNM, sense and second-simulation tests) runs in the mode that `signoff` sets for its own runs: one thread, `ngbehavior=hsa`, `ng_nomodcheck`, `norefvalue` and `numdgt=10`. The hsa mode doubled the run time of a sweep deck (runs/ci-minutes.md). The table currents of the second simulations, taken in the hsa mode, lay within 0.011 % of the default-mode tables at tt_27 and sf_150, and the one-step offsets of runs/sense.md did not move by 0.01 mV at any corner.

The tables are given in the following table. A pull-up is stored in NMOS coordinates, with ID_N = -ID_P at VGS = VDD - V1 and VDS = VDD - V2, where V1 is the inverter's input and V2 its output.

| Table | Device | Bias | First axis | Second axis | Value |
|---|---|---|---|---|---|
| pd | Q1 | S = B = 0 | gate | drain | current into the drain |
| pu | Q2 | S = B = VDD | VDD - gate | VDD - drain | current out of the drain |
| pu2on | Q3 | S = VDD2 = VDD, B = VDD | VDD - gate | VDD - drain | current out of the drain |
| pu2off | Q3 | S = VDD2 = 0, B = VDD | gate | drain | current out of the drain |
| axon | Q4, Q5 | G = VDD, B = 0 | bitline | storage node | current into the node |
| axoff | Q4, Q5 | G = 0, B = 0 | bitline | storage node | current into the node |
| axb | Q4, Q5 | G = 0, B = 0 | bitline | storage node | current out of the body |
| pair, tail, out_n | sense NMOS | S = B = 0 | gate | drain | current into the drain |
| latch, iso, out_p | sense PMOS | S = B = VDD | VDD - gate | VDD - drain | current out of the drain |
| wd, inv_n, buf_n | column NMOS | S = B = 0 | gate | drain | current into the drain |
| pre, inv_p, buf_p | column PMOS | S = B = VDD | VDD - gate | VDD - drain | current out of the drain |
| axonlo, axonhi | Q4, Q5 | G = VDD - 25 mV, VDD + 25 mV, B = 0 | bitline | storage node | current into the node |
| pairvsb | sense pair | S = 0, B = -0.15 V | gate | drain | current into the drain |

A sense table is named after its role in the sense grid and takes the bias of pd or pu by the polarity of its model. The sense devices form a second circuit, sense.sp, which the same ngspice run sources after the bit cell's sweep. In one shared circuit the solver's iterations changed, and bit cell table points moved by up to 0.1 % and two predicted hold SNMs by 0.1 mV. With two circuits, all 3825 bit cell tables of the 15 corners came out identical byte for byte to a sweep without the sense devices.

After each DC sweep, both swept terminals are set to every bias of `sweep caps`, and the gate and then the drain are driven by a 1 MHz small signal. Each capacitance is the imaginary part of a branch current over ω, so overlap and junction capacitance are counted (the operating-point values cgg and capbd of the kit's models leave the overlap out, which made the predicted regeneration time constant half the simulated one). For every sense device cgg (gate total), cdd (drain total) and cgd (gate current per drain voltage) are printed, each through a 0 V source in series with its gate or drain. Each access size is also probed in the sense circuit the other way round and off (key axbl), for the capacitance of its bitline end. The sweep fails when a value is missing, printed twice or not finite. The values are written in farads to caps.tcl, a Tcl dict with the keys given in the following table.

| Key | Value |
|---|---|
| corner | the corner name |
| bias | the biases of `sweep caps` (V) |
| devices | for each table key (pair_w2.400_l0.500, axbl_w0.500_l1.000), a dict of cgg, cdd and cgd (cdd alone for axbl), each a list with one value per bias |

`olax::tables::capacitance KEY PARAM BIAS` returns a value of the open corner, interpolated linearly between biases. It fails on a missing or garbled caps.tcl, an unknown key or parameter and a bias outside the listed range.

Each table is stored as packed doubles (`binary format d*`), 141 kB for 133 × 133 points, with an index of sizes and bounds in tables.tcl. A corner outside the leakage and mismatch corners holds 111 tables in 99 files, 18 of them the pair at a biased body, and tt_150 holds the most, 263 tables in 203 files, 22 of them at a shifted gate or body (section 5.7). The 15 corners fill 275 MB, where every length at every corner had filled 690 MB. The sweep fails when ngspice prints an error, when the raw file is missing or short, when its point count differs from the dict or its sweep order from the one the tables assume, and when a table is short. The engine opens one corner at a time, reads only the tables that a prediction needs, and refuses a lookup outside the swept range.

### 5.3 Engine

A half cell is the sum of the currents that its five devices drive into the output node. The sum falls as V2 rises, and currents between table points are interpolated bilinearly, so for each input V1 the sum is linear in V2 between the grid points of V2 and of the supply less V2. The output is found by bisection over those points and then solved exactly in the interval that holds the balance. At the full supply the two sets of points coincide. The rows of the access devices, whose gate and bitline do not follow the input, are read once per curve. The write trip draws a dozen curves of the same cell that differ only in the bitline, so the rows of the devices that follow the input are kept from one curve to the next. In one timing of three cells at three corners, on a machine running other work, a write trip took 0.06 to 0.16 s against 0.5 to 0.8 s before and a retention voltage 0.3 to 0.4 s against 0.6 to 1.3 s. The changes left hold SNM, read SNM, write trip and retention voltage unchanged to 1 µV on three cells at three corners. The leakage moved by less than 0.0001 nA at 150 °C, and the exact balance took out the 3 nV resolution of the former 30-step bisection, which had set the leakage at -40 °C (0.0002 against 0.00003 nA). Each curve takes 133 inputs from 0 to the supply. Inputs up to 10 % beyond either rail keep the output at that rail, so that the outer crossings at the stable points fall inside the sampled range.

The butterfly is built as in the hold bench. Both curves are rotated by 45°, resampled at 881 points of QL - QR, and the gap between them at equal abscissa, divided by √2, is searched for its largest value between consecutive crossings. The SNM is the smaller lobe, or minus the largest gap of the wrong sign when fewer than three crossings remain. The cell's two halves are drawn alike, so one curve serves as both.

The figures are predicted as given in the following table.

| Figure | Conditions | Method |
|---|---|---|
| hold SNM | WL1 = WL2 = 0, VDD2 = VDD, bitlines at VDD | butterfly |
| read SNM | WL1 = VDD, WL2 = 0, VDD2 = VDD, bitlines at VDD | butterfly |
| write trip | WL1 = WL2 = VDD, VDD2 = 0, BLB at VDD, QL holding 1 | highest BL at which no stable crossing with QL above QR is left, 10 bisection steps; VDD when none is left at VDD, an error when one is left at 0 V |
| retention voltage | hold with VDD = VDD2 = BL = BLB | lowest supply at which both lobes exceed 10 mV, bisected to 10 mV |
| hold leakage | hold, QL at 0 | current into VSS through both pull-downs and the bodies of the four access devices |

### 5.4 Search

`olax size` keeps Q3 at the size of Q2 and Q5 at that of Q4, and scores every cell of the grid (Q1 width, Q2 width, Q4 width) at one length, from the shortest length up. The score is the least of three noise margins, each the worst-corner value of hold SNM, read SNM or write trip less its target, in volts. Retention voltage and leakage are constraints. A cell qualifies when every prediction meets its target at every corner, and the first length with a qualifying cell is taken. Among the qualifying cells, the one with the greatest score wins. Among those within the tolerance of it, the smaller area wins, then the greater second-least margin, then grid order, so the choice never depends on the order of the corners or the candidates. The area of a candidate comes from `olax::outline::size`, which the layout script draws with.

The leakage of every cell is predicted at the five 150 °C corners, and cells over its target go no further. The other cells are screened: hold SNM, read SNM and write trip are predicted at the screen corners of the dict. A screened score can only fall when more corners are added, so it bounds the full score from above. The cells screened within the tolerance of the best are predicted at all 15 corners, with retention, and this repeats against the best full score until no screened cell can come within the tolerance of it. A worst corner outside the screen is printed and is taken into that cell's score. A cell whose old data still holds with the bitline at 0 V has no write trip, so it is marked in the map and passed over, and any other engine error stops the run. Every prediction is kept, and each one made is counted against the dict's bound. The predictions are shared out over as many worker processes as `JOBS` or `nproc` gives, in runs of one corner, each worker in its own folder under build/size/work. A worker's values come back in the order of its jobs, and the run stops when a worker fails or writes a value that is short, garbled or out of order. The tool says so when the chosen cell sits at an end of a device's grid or of the length grid.

`olax size` writes every scored cell to build/size/map.tsv, with its widths, CR, PR, area, worst leakage, the three margins, the score, whether the score comes from the screen or from every corner, and whether the cell qualifies. `make sizing-map` draws runs/sizing_map.svg from it with gnuplot (runs/sizing_map.gp), and `make test` draws it again into build/size and fails unless it equals the committed figure. runs/sizing.md gives the search of the committed sizes, the map and the chosen cell beside two others.

Before the sizes are written, the read bench runs at the three corners with the least predicted read SNM and the write bench at the three with the least predicted write trip (equal predictions in corner name order), each on a netlist of the chosen cell with the sweep's diffusion geometry and in its own folder under build/size/bench. A bench that misses its target shows that the prediction erred by more than the guard band. `olax size` then stops, names the figure, the corner and the error, and writes nothing, and the guard band of that figure must be raised in the dict past the error. It also stops when a bench fails or prints no number.

`make test` reruns `olax size` from fresh sweeps into build/size and fails unless the sizes file it writes equals the committed one byte for byte.

### 5.5 Comparison

`olax compare` reads the sign-off report for the worst figure and status of the hold SNM, read SNM, write trip, retention voltage and leakage rows, and spec/values.csv beside it for their values per corner on the extracted netlist. It stops when a row was not measured, when a corner is missing, duplicated or garbled in either file, when a value comes from another netlist, and when the worst value per corner differs from the report's figure by more than 1e-6 of it, because the two files then come from different runs. The leakage is compared at the corners of its row, the other figures at all 15.

A prediction is within when it lies no more than 60 mV from the simulated value, and the proof is met when the hold SNM, the read SNM and the write trip are each within at 12 or more corners. The tool fails when the guard band of a target is smaller than the largest error of its figure over its corners, and when signoff/pending disagrees with the proof (an unmet proof without the row proof:prediction, or a met proof with it). An unmet proof that is listed does not fail the run. The report is written only when every check holds, and it holds no date, path or host name, so `make test` writes it again into build/compare and fails when it differs from the committed runs/prediction.md.

### 5.6 Sense amplifier sizing

`olax size-sense` works on the tables of the same sweeps. All six devices are 0.50 µm long. The trip point of the enabled latch is found by nested bisection: the latch node voltage at which a pull-up carries the current of a pair device, and the tail voltage at which the tail switch carries both pair currents. The pair's source sits on the tail node, 0.05 to 0.12 V above its body, so its current and slopes are interpolated linearly in the source-body bias between the pair table at zero bias and a second table, pairvsb, swept with the body at minus the dict's tail drop (0.15 V), and held at that table beyond it. At tt_27 the predicted trip point is then 1.187 V against 1.188 V in an operating point of the schematic amplifier (tests/sense_test.tcl), where the tables without body bias had put it 13 mV low.

The offset sigma is a Pelgrom estimate. The kit's models shift the threshold of each thick-oxide device by sw_mm_vth0 over the square root of W·L (8.2 mV·µm for the NMOS and 12 mV·µm for the PMOS), which `olax size-sense` reads from the kit's mismatch file. The threshold difference of the pair is √2 times that of one device, and the latch pull-ups add theirs weighted by gm_p/gm_n at the trip point. The resolve time is the regeneration time constant, the latch node capacitance over the net transconductance gm_n + gm_p - gds_n - gds_p, times ln(0.9 VDD / 100 mV), plus the common-mode fall from VDD to the trip point. Until the isolation devices open on the SAE edge, that fall also discharges the bitline, eight rows of bit cell wire (1.38 fF a cell, from the extracted cell) and the bitline ends of two access devices a row. The node capacitance sums the gate capacitance of the far pair and pull-up devices and of the output inverter, the drain capacitance of the pair, pull-up and isolation devices, the gate-drain capacitance of the pair and pull-up once more (the far node swings the other way), and 1 fF of wire. Each comes from the sweep's small-signal capacitances at the trip point's bias. The common-mode fall leaves out the capacitance between the two latch nodes, which carries no current while both fall together. The one-step offset is the difference in pair current when XPAIRL is one grid step wider, divided by gm_n at the trip point.

The search takes pair widths from the smallest up. For each, the pull-ups take the first grid width of at least a quarter of the pair, the tail switch the smallest width that holds the tail node under 0.15 V at every corner, and the isolation devices the smallest width whose on-conductance charges the latch node within 0.1 ns. The pair is the first whose worst offset sigma over the 15 corners meets the 13 mV target, and the tool stops when the worst resolve time then misses its 1.5 ns target. `make test` reruns `olax size-sense` from fresh sweeps and fails unless the sizes file equals the committed one byte for byte. With the pair's body effect in the tables the predicted offset sigma fell by about 0.3 mV, and the pair came out 2.30 µm (12.99 mV at ff_150) where it had been 2.40 µm, so the amplifier, its layout and the planted fault sense_pair_mismatch were redrawn to the new size.

### 5.7 Mismatch prediction

`olax spread` predicts the spread of the read SNM under threshold mismatch from the same sweeps, at the three typical corners of the dict's mismatch section, and sets it beside the read bench's 40 fixed-seed samples in the sign-off. Each of the four devices of a half cell that conduct in read mode (Q1, Q2, Q3 and Q4; Q5 is off) takes a threshold sigma of the kit's sw_mm_vth0 coefficient over the square root of its area, as in section 5.6. The slope of each lobe of the read butterfly to one device's threshold comes from two predictions with that threshold 25 mV higher and lower. The pull-down and pull-up tables are shifted along their gate axis, and the access device, whose gate sits at the fixed wordline level, takes the tables axonlo and axonhi, swept with the gate 25 mV below and above VDD. A shifted gate that reaches past the swept range extends the last two rows of the table linearly. The sweep runs these tables and pairvsb in a third circuit of the same ngspice run, so the tables of the first two circuits are byte for byte those of a sweep without them (tt_27 compared file by file).

The lobes' variances and covariance follow to first order from the slopes and the device sigmas, the two halves' devices being independent. The figure is the smaller lobe, so its mean and sigma are those of the minimum of two correlated normal variables (Clark's moments), as in Shinohara, Nii and Onodera, "Analytical Model of Static Noise Margin in CMOS SRAM for Variation Consideration" (section 3). A prediction is within when its sigma lies inside ±22 % of the sampled sigma, the 95 % band of a sigma from 40 samples, and its mean within one sampled sigma. `make spread-check` reruns `olax spread` after the sign-off and fails unless its report equals runs/spread.md byte for byte, and the corners outside their band stand in signoff/pending as miss:spread/CORNER rows, which `olax spread` checks.

## 6. Benches

The benches are ngspice decks in benches/. Each prints its figures as `name = value`, and `signoff run` runs them on the extracted cell at every corner of the rows that read them. They are given in the following table.

| Bench | Figures | Method |
|---|---|---|
| hold | hold.snm_v | butterfly of both half-cells in the rotated frame, WL1 and WL2 low, VDD2 on |
| read | read.snm_v, read.current_ua | butterfly as in hold with WL1 at VDD, and the current into BL at VDD with QL at 0 V |
| write | write.trip_v | one cell per side, both wordlines raised, VDD2 driven to 0 V, then the bitline of the stored 1 lowered in 5 mV steps, the lower trip of the two sides |
| retention | retention.drv_v | VDD = VDD2 = BL = BLB bisected to 10 mV for the lowest supply at which both hold lobes exceed 10 mV |
| leakage | leakage.current_na | hold mode, current from VDD, VDD2, BL and BLB, the larger of the two stored states |
| sense_offset | sense_offset.offset_mv | input difference V(BL) - V(BLB) at which Q flips, bisected over ±100 mV in 12 steps, one transient per trial |
| sense_resolve | sense_resolve.time_ns | SAE at 50 % to an output difference of 0.9 VDD at 100 mV input, each bitline loaded by eight bit cells in hold, the slower of the two polarities |
| array | array.errors | the extracted olax_array8x8 with drivers of kit devices, every row written with the checkerboard and then read, then the same for the inverse, the count of wrong amplifier outputs |

The hold bench traces both half-cells in the 45° rotated frame. A behavioural source drives one storage node so that QL - QR follows the swept abscissa, and the other node settles on its inverter, so both curves share each abscissa. The gap between the curves, divided by √2, is the side of a square. benches/lobes.inc searches its largest value between consecutive crossings, and the smaller of the two lobes is the SNM. With fewer than three crossings the pair is monostable and the SNM is minus the largest gap of the wrong sign inside the supply square. A run whose sweep is incomplete or whose lobes have the wrong orientation prints an error and no figure. The read bench uses the same arithmetic. Curve A comes from the right half of one instance and curve B from the left half of another, so under mismatch the butterfly is still made of independent devices.

Every bench that needs a stored state sets it with a nodeset in hold mode and reaches the measuring mode by a DC sweep, so the solver carries the state over. The write bench sweeps one source through three phases: the wordlines rise, VDD2 falls to 0 V, and then the bitline of the stored 1 falls to 0 V. A side fails the run unless its first point holds the 1 by at least 90 % of VDD, exactly one crossing of QL - QR follows, and the last point holds the new data. The trip is the bitline voltage at that crossing, found by linear interpolation between the two points around it. The read current is taken while WL1 of a third instance rises. The run fails unless QL starts at 0 V by 90 % of VDD below QR and QR stays above QL at every point, because a weak pull-down may lift QL far above 0 V without a flip. The leakage bench holds each state in its own cell and fails unless both cells hold their states by 90 % of VDD.

The retention bench builds its butterfly from open-loop transfer curves, each half-cell with its input driven from -0.3 to 1.3 times the supply. Curve B is interpolated to the rotated abscissa of curve A (benches/resample.inc), and benches/lobes.inc reads the lobes. At supplies near 0.4 V and -40 °C the node currents are femtoamperes, and the rotated loop of the hold bench gave isolated points off by millivolts, which split the lobes. The transfer sweeps gave monotonic curves there. A trial passes only when the butterfly is bistable with lobes of the right orientation and the smaller exceeds 10 mV, and any other trial counts as closed, which can only raise the figure. The bisection runs at gmin 1e-17 S and again at 1e-18 S, and the run fails when the two results differ by 10 mV or more. Both passes halve the same range from 0 V to the full supply, so the second first tries the two ends of the first pass's last bracket (benches/retention_trial.inc holds one trial). When the upper end is still open and the lower end still closed at the smaller gmin, a bisection of its own would end on the same bracket, and the second pass stops there after two trials in place of nine. Otherwise it bisects from the full supply. The leakage bench also runs at gmin 1e-17 S, as the sweeps do.

In the `signoff run` of the working tree of commit f0b1dc3 (the one that wrote runs/prediction.md), every bit cell row held at all its corners on the extracted cell. The worst values are given in the following table.

| Row | Worst value | Corner | Limit |
|---|---|---|---|
| hold_snm | 1.105 V | ff_150 | ≥ 0.9 V |
| read_snm | 0.737 V | sf_150 | ≥ 0.30 V |
| write_trip | 1.088 V | fs_27 | ≥ 0.5 V |
| retention_voltage | 0.554 V | sf_m40 | ≤ 1.0 V |
| leakage | 0.916 nA | sf_150 | ≤ 2 nA |
| area | 42.143 µm² | | ≤ 80 µm² |
| read_current (stretch) | 73.0 µA | ss_m40 | ≥ 20 µA |
| read_snm_mc (stretch) | 0.766 V | tt_150 | ≥ 0.15 V |

signoff samples read_snm_mc at tt_m40 only, while the specification asks for 40 runs at each typical corner, so signoff/olax.toml adds the stretch rows read_snm_mc_tt_27 and read_snm_mc_tt_150 at the other two. The mean less three standard deviations was 0.846 V at tt_m40, 0.818 V at tt_27 and 0.766 V at tt_150. In that run signoff noted that an operating point of the retention bench converged only by ngspice's transient fallback. The figure was accepted because the tenfold smaller gmin moved no corner by a step or more and the engine's prediction lay within 21.3 mV of it at every corner.

`olax compare` sets the predictions beside these figures in runs/prediction.md. Every hold SNM, read SNM and write trip lay within 60 mV of its prediction at all 15 corners, the largest errors being 0.6 mV, 0.9 mV and 7.6 mV.

The sense offset bench holds the higher bitline at VDD and the lower one a drop below it, both from ideal sources. Each trial is one transient of one SAE edge from its own operating point, in which the latch nodes have settled to the bitlines, and the decision is read 3 ns after SAE crosses 50 %. The two ends of the range are tried first and must give opposite decisions. The bisection then leaves an interval of 0.049 mV, and the figure is its middle, positive when BL must exceed BLB before Q goes high. A run fails when an output is high before SAE, when Q and QB are less than 0.8 VDD apart at the read, or when the flip lies outside the range. A run of the sign-off is one mismatch sample, so every trial of a run sees the same devices. The resolve bench senses with two amplifiers at once, one with BL and one with BLB 100 mV low. Each bitline floats from an initial condition with eight bit cells in hold on it, so under the sign-off the load is the extracted cell's own bitline wire and access junctions. The run fails unless each side ends 0.9 VDD apart in its own direction.

The array bench drives the extracted olax_array8x8 from devices of the kit. Each row's WL1, WL2 and VDD2 come from an inverter of its own (VDD2 from one four times wider), each bitline has a PMOS pull-up for precharge and an NMOS pull-down for writes (both 4 µm wide), and SAE comes from one inverter for all eight amplifiers. Ideal sources drive only the inputs of these drivers. The stimulus comes from the vector file tests/cases/array_pattern.vec, one line for each cycle, which the column model's testbench also reads (section 8). `tool/array stimulus` turns it into benches/array_stimulus.inc, the driver inputs, the transient and the measures at each read, and `make array-stimulus` rewrites it. The stimulus also measures BL0, BLB0, SAE, Q0 and QB0 every 50 ps over the first read of row 0 (81 points each, named wave_NODE_INDEX), which `tool/array wave` writes out for the datasheet's figure. The run's time step is 0.2 ns, so most of these points are interpolated by ngspice. The vectors write rows 0 to 7 with the checkerboard, read rows 0 to 7, and repeat both for the inverse, 32 cycles of 4 ns after a 2 ns start.

The cycles follow the mode table of section 2. A write drives one bitline of each column low at the start of its cycle, raises WL1 and WL2 at 0.3 ns, drops VDD2 at 0.6 ns and restores it at 2.6 ns, lowers the wordlines at 3.0 ns and releases the bitlines to precharge at 3.3 ns. A read turns the precharge off at the start, raises WL1 alone at 0.3 ns, and at 1.3 ns raises SAE, which isolates the latch from the bitlines, and lowers WL1. The outputs are read at 2.6 ns, and SAE falls and the precharge returns at 3.0 ns. Every edge takes 0.1 ns. The run's time step is 0.2 ns, and the deck selects ngspice's KLU solver. The step and the solver were set from timed runs at ss_m40, and the cycle was then shortened from 6 ns to 4 ns, which leaves each phase two thirds of its former time and so makes the test harsher (runs/ci-minutes.md).

After each run the bench's post step (`tool/array errors`) reads the values that the run printed and counts the amplifier outputs that differ from the data that the vectors expect. An output is right when Q is at least 0.9 VDD and QB at most 0.1 VDD for a 1, and the other way round for a 0. An output between those levels is undecided and counts as wrong. The step fails, and with it the run, when the vector file has a garbled line, reads a row before writing it or is missing, when benches/array_stimulus.inc is not the one that the vectors give, and when a read value is missing, repeated, not a number or not asked for. It also prints the number of reads and the least bitline difference at SAE in the direction of the expected data (split_mv), which the rows do not judge.

In the sign-off of the `.ci/run` of commit 696193a (runs/ci-minutes.md), array_pattern held at its five corners on the RC-extracted array with no wrong output in 128 reads. The least bitline difference at SAE was 1.83 V at tt_27, 2.11 V at ss_m40, 1.41 V at ff_150, 1.32 V at sf_150 and 2.20 V at fs_m40, so the amplifiers sensed far above their ±15 mV offset row. The sign-off notes that the deck holds kit devices that are in no layout, which are the bench's drivers.

## 7. Layout

layout/olax_bitcell.tcl is a Magic script, run without a GUI on the kit's rc file by `make layout`. It takes every W and L from the sizes file and writes build/layout/olax_bitcell.gds and build/lef/olax_bitcell.lef. The LEF is committed as lef/olax_bitcell.lef, and the sign-off compares it with the rebuilt one, so a change to the sizes or the script must be followed by copying the new LEF.

With the sizes of section 2 the cell measures 6.70 × 6.29 µm (42.143 µm²). Its outline comes from layout/olax_bitcell_outline.tcl, whose procedure `olax::outline::plan` turns the sizes and the layout rules into every floor-plan value. The layout script draws from that plan, and `olax size` takes each candidate's area from it, so the predicted and the drawn area are one number. All ten devices are drawn on Magic's mv layers, so the thick-oxide marker covers each of them whole. From bottom to top the cell holds the two wordlines, the row of four access devices, the p-tap under the VSS rail, the two pull-downs, the VDD2 rail, the one p-diffusion strip of the four pull-ups, and the n-tap under the VDD rail. The n-well is tied to VDD and the substrate to VSS inside the cell, because the sign-off judges each cell alone. The cross-coupling runs on local interconnect.

The metal of each port is given in the following table. The y values are the rail edges from the LEF.

| Net | Layer | Direction | Position |
|---|---|---|---|
| WL1 | metal 1 | horizontal | y 0.125 to 0.355 µm |
| WL2 | metal 1 | horizontal | y 0.495 to 0.725 µm |
| VSS | metal 1 | horizontal | y 1.725 to 1.955 µm |
| VDD2 | metal 1 | horizontal | y 4.455 to 4.685 µm |
| VDD | metal 1 | horizontal | y 5.760 µm to the top edge |
| BL | metal 2 | vertical | x 0.315 to 0.635 µm |
| BLB | metal 2 | vertical | x 6.065 to 6.385 µm |

The cell abuts its mirror in both directions. The horizontal rails run across the whole width and join those of the neighbouring cell in the row, and the bitlines run the whole height. Of the horizontal rails only VDD reaches the top or bottom edge, at the top, where it is shared with the mirrored row. WL1 stays 0.125 µm inside the bottom edge, so the wordlines of mirrored rows are 0.25 µm apart and never merge, and VDD2 lies inside the cell. QL and QR carry plain labels on metal 1 pads above the VSS rail, so a bench reaches them by name under any layout fault.

Four planted faults guard the two cells. They are patches in tests/faults/ that the sign-off applies to a copy before `make layout`, which redraws only the cells whose sources changed and the array when a cell is redrawn. The faults are given in the following table.

| Fault | Change | Must fail |
|---|---|---|
| open_vdd2_strap | the contact from the VDD2 pull-up sources to the VDD2 rail removed | lvs |
| wordline_spacing | WL2 drawn 0.12 µm from WL1, under the 0.14 µm metal 1 spacing | drc |
| shrink_pulldown | Q1L and Q1R 0.42 µm wide and 20 µm long in the sizes file and the netlist | spec:read_snm |
| sense_pair_mismatch | XPAIRL of the amplifier 2.40 µm wide, one pair grid step over XPAIRR, in the netlist and the layout | spec:sense_offset |

shrink_pulldown takes Q1 to the 0.42 µm width rule and then weakens it by length. The kit's models stop at 20.2 µm for that width. Q1 20 µm long at 0.90 µm wide left the read SNM at 0.311 V at sf_m40 on the schematic, over the row. In the fault run that caught it (the `signoff run` of commit f0b1dc3's working tree), the extracted read SNM was 0.242 V at sf_m40, two corners lay under the 0.30 V row, and the highest corner gave 0.610 V. The layout script places the p-tap as far out as the longer of the two n rows beside it, so a long pull-down stays within the latch-up distance of a tap. At the design's own sizes both rows end at the same place and the drawn cell is unchanged.

sense_pair_mismatch leaves the sizes file alone, because PAIR sizes both devices. Each of XPAIRL's two fingers grows from 1.15 to 1.20 µm, and its diffusion steps back down one poly spacing short of XPAIRR's gate. To hold that step within the rules, the patch widens the centre regions of the diffusion strips and moves the gates of each half 40 nm outwards, so the faulted cell is 50 nm taller, and it passes DRC and LVS. In the fault run that caught it (the faults section of the `signoff run` of commit 0015739), the extracted offset was 12.72 to 16.38 mV over the 15 corners and exceeded the ±15 mV row at four corners, by up to 1.38 mV at ss_150. At the former pair of 2.40 µm, with the fingers growing from 1.20 to 1.25 µm, the same fault had given 11.7 to 15.1 mV and exceeded the row at ss_150 alone, by 0.11 mV.

### 7.1 Array

layout/olax_array.tcl tiles the two cells into olax_array8x8, an array of eight columns of eight bit cells with one sense amplifier at the foot of each column. `make layout` runs it after the cells, on build/layout/olax_bitcell.gds and build/layout/olax_senseamp.gds, which it places as subcells, and it writes build/layout/olax_array8x8.gds. The script takes the column width, the cell heights, the rails and the bitline tracks from the cells' outlines and port labels, so a change to either cell redraws the array to match. It deletes its outputs and stops with an error when a cell GDS is missing.

The columns are 6.70 µm wide, with column 0 at the left. Odd columns are mirrored left to right, so neighbouring columns face each other with their BLB or their BL tracks, and each amplifier is mirrored like its column. The eight amplifiers fill y 0 to 9.565 µm, and rows 0 to 7 of bit cells lie above them, row 0 nearest the amplifiers. Even rows are mirrored top to bottom. Row 0 thus turns its VDD rail and n-well down to those at the amplifiers' top edge, rows 0 and 1 face each other with WL1 0.25 µm apart, rows 1 and 2 share a VDD rail, and row 7 ends with VDD at the top edge. WL1, WL2 and VDD2 stay within each row. The amplifiers' VDD rail is joined to row 0's with metal 1 across the 0.30 µm between them.

The VDD and VSS rails of the rows and of the amplifiers run past both edges of the array onto vertical metal 2 straps, 0.50 µm wide, one per supply on each side. The VSS straps lie 0.50 µm outside the cells and the VDD straps 1.50 µm, and the VDD rails cross the VSS straps on metal 1. Rails that touch are merged and take one via on each strap. The array measures 57.60 × 59.96 µm with the straps (3453.7 µm²), of which 53.60 µm of the width is cells.

The ports lie on metal in the top cell as given in the following table. They are numbered in the order of the schematic's port list, which is the order of the table (r is the row and c the column).

| Port | Layer | Position |
|---|---|---|
| BLc, BLBc | metal 2 | the column's bitline tracks, at the top edge |
| WL1_r, WL2_r, VDD2_r | metal 1 | the row's rails, at the left edge |
| SAE | metal 1 | the amplifiers' SAE rail, at the left edge |
| Qc, QBc | metal 1 | the outputs of the column's amplifier |
| VDD, VSS | metal 2 | the left straps |

The schematic cells/olax_array8x8.spice holds the bit cells XR0C0 to XR7C7 (row, then column) and the amplifiers XSA0 to XSA7. It is typed by layout/olax_array_netlist.tcl, a plain Tcl file that the layout script sources and that also gives the port order of the labels. `make layout` writes it to build/layout/olax_array8x8.spice, `make test` fails when the committed copy differs, and `make array-schematic` refreshes the committed copy.

The sign-off lists the array as a cell with wire resistance (`parasitics = "rc"`), because the wordline and bitline resistance shapes its timing, and without a LEF, because nothing places it as a block. On the committed layout, `signoff run signoff/olax.toml --only drc,lvs,pex` found no DRC violation in the array, matched its 728 devices and 59 ports, and extracted 833.7 fF of wiring. In copies of the project with a fault patch applied, the redrawn array failed DRC (metal 1 spacing) under wordline_spacing and LVS (VDD2 sources) under open_vdd2_strap, and passed DRC and LVS under the other two.

## 8. Column model

verilog/olax_column8.v (module olax_column8) is the behavioural view of one column of olax_array8x8, eight bit cells and their sense amplifier, for digital simulation. Eight instances that share the row lines make the array. The ports are given in the following table.

| Port | Direction | Function |
|---|---|---|
| wl1[7:0], wl2[7:0] | input | WL1 and WL2 of rows 0 to 7 |
| vdd2[7:0] | input | VDD2 of rows 0 to 7, 1 at VDD and 0 when driven to 0 V |
| pre | input | bitline precharge on |
| we | input | write driver on |
| d | input | write data, 1 for QL high |
| sae | input | sense enable, active high |
| q | output | amplifier output, 1 for a stored 1 (QL high) |

A write follows the mode table of section 2. The data is driven with the precharge off, WL1 and WL2 of one row rise, VDD2 falls after both and returns before either wordline falls. A read turns the precharge off and raises WL1 of one row, and q takes the stored bit when SAE rises and holds it while SAE is high. While SAE is low, q is X, because the amplifier then gives no data (both of its outputs are low). The floating bitlines keep the split of the row that was read after WL1 falls, until the precharge or the write driver returns, so SAE may rise in the same step as WL1 falls, as it does in the array bench. A pulse of WL1 alone never writes, even with the write driver on.

The model judges a write over the whole wordline pulse (review case C1), not at one instant. The inputs are judged once per time step, after every change of that step has landed, so edges at the same instant count as simultaneous. The rules are given in the following table, and an unknown row line counts as an illegal level.

| Condition | Result |
|---|---|
| WL1 and WL2 stop being both high, and the last data driven in the pulse was driven while VDD2 was low | the row stores that data |
| The write driver is on with the precharge on while WL1 and WL2 are both high | the data driven then is X, so the row stores X unless data is driven again with the precharge off while VDD2 is low |
| WL1 and WL2 stop being both high, and VDD2 never went low in the pulse, no data was driven, or the last data was driven only after VDD2 returned | the row stores X |
| VDD2 low while WL1 and WL2 are not both high | the row stores X, and so does every write pulse until the row is back in hold (WL1 and WL2 low, VDD2 up) |
| WL1 or WL2 high in two or more rows | every selected row stores X, and the bitlines carry no split |
| WL1 and WL2 high with VDD2 up (a read with WL2 high) | the row stores X, as in a write with VDD2 on |
| WL1 of one row rises with no precharge since the last write or the last read, and the split held on the bitlines is not that row's bit | the bitlines carry no split, so a read gives X |
| SAE rises after a read with WL2 high or with two rows, with the precharge or the write driver on, or on a row that stores X | q is X |

The testbench verilog/olax_column8_tb.v places eight columns on shared row lines and reads the vector file given by `+vectors=PATH` (tests/cases/array_pattern.vec by default). It refuses a file as olax::array::read_vectors does: a missing file, a line other than a comment, a blank line or exactly `W|R ROW DATA` with ROW 0 to 7 and DATA eight bits of 0 or 1, a read of a row not yet written, and a file without a read. It reads the file as bytes and so takes only ASCII spaces and digits, where Tcl's reader also takes other Unicode ones. A refusal stops the run with `$fatal`, which makes vvp 13 exit with status 1. The cycles are driven with the plan and times of the array bench (section 6), and at the strobe, 2.6 ns into each read, one line `R ROW DATA` is printed in the format of `tool/array reads`, DATA being the eight q bits of columns 0 to 7 as 0, 1 or X. The last line, `column testbench: N reads of M cycles`, is printed only by a run that reaches the end of the vectors.

`tool/column reads` compiles the model and the testbench with `iverilog -g2005` into build/column/model, runs them with vvp and prints the read sequence. It fails when either tool is missing or fails, and when the output does not end in the closing line, holds any other line or counts a different number of reads. `tool/column compare MODEL SPICE` compares two read sequences bit by bit, an X matching only an X, and fails on any difference, on a missing or extra line and on an empty sequence. `make column-check` runs after the sign-off. It takes the read sequence of the array bench's tt_27 run with `tool/array reads -log build/signoff/olax/spec/array/tt_27/run.log -vdd 3.3`, the model's with `tool/column reads`, compares the two, and then runs the planted model bug against the same tt_27 sequence.

Two deliberate model bugs are kept as patches in tests/cases/column. tests/column_test.tcl applies each to a copy of the model under build/tests/column, and the product holds no switch for them. The comparison must catch the first one, and the directed bench is the only check that catches the second one. They are given in the following table.

| Bug | Change | Caught by |
|---|---|---|
| write_instant | the write is judged at the instant its wordlines fall, the fault of review case C1; VDD2 has returned by then in a legal write, so every write stores X and every read of the vectors gives X | the comparison, against the ss_m40 run values of tests/cases/array in the unit suite and against the tt_27 run in `make column-check` |
| ignore_sae | q follows the bitlines at every instant | the directed read case, which looks at q before SAE rises; the bitlines keep their split from the fall of WL1 at 1.3 ns until the precharge returns at 3.0 ns, after the strobe at 2.6 ns, so the read sequence of the vectors is unchanged and the comparison cannot see this bug |

## 9. Tests

| Suite | File | What it checks |
|---|---|---|
| snm | tests/snm_test.tcl | the hold bench, and the transfer sweeps and resampling of the retention bench, on behavioural inverter pairs with hand-known SNM |
| bench | tests/bench_test.tcl | the sense offset with XPAIRL and with XPAIRR one grid step wider, which must have opposite signs; a pair three times wider on either side, an early read and a resolve bench without SAE or tail, which must fail; the slower resolve side picked with either output made weaker; the write bench, the read current and the leakage bench started from the wrong state, which must fail; a read turned into a write, which must fail; pull-downs 0.42 µm wide and 20 µm long, which must still give both read figures; the lower write side and the larger leakage state with the two sides unequal in both orders; the retention bench with its second pass at gmin 1e-12 S at sf_m40, and with lobes closed at the full supply, which must fail; and every run condition of the benches just inside and just past its threshold on the stand-in cells of tests/cases/edges, as given below |
| sizes | tests/sizes_test.tcl | netlist sizes of both cells against their sizes files, a device one step wider or longer, a missing instance, a garbled width and an ideal source in the amplifier, which must be reported |
| sense | tests/sense_test.tcl | the Pelgrom arithmetic against a hand calculation, the kit coefficient missing or garbled, a wrong kit (nokit), sense settings missing or garbled, the worst corner with unequal values in both orders, sweeps missing, truncated or garbled, the offset sigma target just past and just inside the chosen pair, the predicted resolve time against the resolve bench at tt_27 and the predicted one-step offset against the offset bench with either pair device one step wider (each within a factor of 2) |
| labels | tests/labels_test.py | port labels on pin shapes and the plain QL, QR, SL and SLB labels in the GDS of both cells; a missing QR, SLB or Q label, a VDD2 port without a label and SAE labelled but not made a port, which must be reported; a garbled or missing GDS |
| array | tests/array_test.tcl | the committed array schematic's port order, its 64 bit cells and 8 amplifiers and the nets of each |
| array_bench | tests/array_bench_test.tcl | the committed vectors (32 cycles, the second half the inverse of the first), the committed stimulus against the vectors, the mode order of the cycle plan; on the values of the ss_m40 run in tests/cases/array, no error, exactly one with one expected bit flipped either way or with a wrong Q or QB, outputs at 0.9 and 0.1 VDD and 1 mV inside them; vectors with a missing write, rewrite or read, a garbled op, row, data or field, a read before its row is written and no file, and run values missing, failed, repeated, extra or without a file, and a garbled supply, which must fail; the read sequence of the run, with an undecided output and with Q and QB agreeing, each of which must read X; the least bitline difference with unequal values in both orders; a row written as 08, which the vector reader itself must refuse; the read waveform of row 0 read back point by point from a log of the committed stimulus, the read values unaffected by it and the data file repeated byte for byte, a point missing, repeated, garbled, failed or extra and no log, which must fail, vectors that never read row 0, which the stimulus must refuse, and the figure drawn twice alike |
| column | tests/column_test.tcl | directed runs of one column model (tests/cases/column/directed_tb.v): writes in the legal order, with WL1 and WL2 rising and falling apart, with new data while VDD2 is low and beside another row, which must store the data; VDD2 never low, falling before or between the wordline rises, returning after or between their falls, data changed after VDD2 returns, data released before VDD2 falls and two rows selected, which must store X; q X before SAE rises and after it falls and held while SAE is high; a read with WL2 high, with two rows, with the write driver or the precharge on at SAE and of an unwritten row, which must give X; a read with no precharge since a write or a read of the other data and a write with the precharge on, which must give X, and the same read after the same data and a write whose data is driven again once the precharge is off, which must not; the ignore_sae bug, which the directed read must see; the testbench's cycle plan against olax::array::timing and its reads of the committed vectors; vector files that the Tcl reader and the testbench must both refuse at the same line (no file, an empty file, no read, a garbled or lower-case op, row 8, 08 or +3, short, long or garbled data, X in the data, an extra, missing or joined field, NUL inside a line, trailing text, a read before its write) or both read alike (CR and CRLF line ends, tabs and leading zeros, no final newline, an indented comment); vvp's exit status on a refused file; testbench output without the closing line, with a wrong count or a stray line, and a model that does not compile, which must fail; the comparison of equal sequences, and of one bit, a row, a missing or extra line, an X for a 0 or a 1 and empty sequences, which must fail; the model against the read sequence of the ss_m40 run of tests/cases/array, which must be equal, and the write_instant bug against it, which must differ |
| column_signoff | tests/column_test.tcl --signoff | the write_instant bug against the read sequence of the array bench's tt_27 run, which must differ (in `make column-check`) |
| layout | tests/layout_test.py | each layout script stops on a width or a length off the 5 nm grid and on a zero, garbled or missing size, and the amplifier's also on a negative length and on a pair width that does not split into two fingers, each case leaving no GDS and no LEF; a width on the grid is drawn |
| outline | tests/outline_test.py | the committed cell and two other grid cells drawn by Magic, whose LEF size and GDS outline must equal `olax::outline::size` to the nm, and a garbled size, which must be refused; with `--signoff`, the committed cell's area against the sign-off's olax_bitcell.area_um2, and a report that is missing, not JSON, without the figure or with a figure that is not a number, which must fail |
| dict | tests/dict_test.tcl | the dict check refuses a target looser than its limit, a grid size off the grid or under the rules, a missing sense role, an off-grid pair width, pair steps under and at 4 %, garbled and out-of-range capacitance biases, a corner list that differs from the specification, a wrong kit (nokit), a search tolerance or prediction bound that is missing, garbled or out of range, a mismatch shift that is missing, garbled or over 0.1 V, mismatch corners that are empty or name a corner outside the dict, a screen that lacks a figure, names no corner or names a corner outside its row, and a missing, empty, truncated or garbled dict or limits file |
| engine | tests/engine_test.tcl | the engine's SNM on the hold bench's inverter pairs, each target one step either side, the worst-corner pick and the worst margin of a min and a max row on set values, with the worst corner first and last, and a corner without a write trip, tables and raw files that are missing, short or garbled, capacitances between biases, outside them and in a caps.tcl that is missing, truncated or garbled, printed capacitances that are missing or not finite, and a deck that ngspice refuses |
| size_bench | tests/size_bench_test.tcl | the pick: the greatest score with unequal values in both orders, two cells within the tolerance with the smaller area first and second, a score at the tolerance and one 0.1 mV past it in both orders, equal areas falling to the second-least margin in both orders, and grid order; the search on stand-in predictions over a small grid: no cell under the leakage target at the first length, so the next is taken, no cell at any length, which must fail, a cell whose old data holds at 0 V, passed over without stopping the run, any other engine error, which must stop it, a cell worse at a corner outside the screen, whose score must come from every corner, a retention miss, and the prediction bound at and one over the count needed; stand-in workers whose values come back in order, and one that writes a garbled value, too few values or fails, which must stop the run; the three worst corners with unequal values in both orders and with ties, benches at the read and write targets, and 0.1 mV under them, which must stop the run naming figure, corner and error; the deck and netlist, and a bench that fails or prints a missing, garbled or repeated figure, which must stop `olax size` before it writes anything |
| compare | tests/compare_test.tcl | `olax compare` on hand-made sign-off runs: errors of 59.9, 60.0 and 60.1 mV, 11 and 12 corners within, the largest error first and second, a guard band just under and just over the largest error of a min row and a max row, the pending row in both proof states, and missing, truncated, garbled, duplicated or unmeasured inputs |
| second_sim | tests/second_sim_test.tcl | predictions against direct ngspice runs, as given below |
| spread | tests/spread_test.tcl | the minimum of two equal independent lobes against its hand mean μ - σ/√π and sigma, unequal lobes in both orders, a lobe far below the other and lobes that move as one; a covariance over the product of the sigmas, a negative sigma and a garbled mean, which must fail; the sample mean and sigma by hand; the sample reader with a missing, extra, garbled and failed sample, which must fail; the band with the sigma 22 % off either way and the mean one sigma off either way, inside and just past; the kit coefficient garbled or missing, which must fail, and Q1's sigma by hand; and the slope of the smaller read lobe to Q1L's threshold against the read bench with Q1L's gate behind a 25 mV source at tt_27, within a quarter |
| column16 | tests/column16_test.tcl | `olax size-column`'s picks, refusals and second simulations (section 13.3) |
| datasheet | tests/datasheet_test.tcl | the sign-off values with a row removed, a corner removed, a corner repeated, a garbled value, a short line, a wrong unit, a wrong header, a schematic value and no file, which must fail; the worst figure of a min row and of a two-sided row; margins at and just past a lower bound, an upper bound and either end of a window, and a negative margin printed; the worst place with unequal values in both orders for a min row and a window; the least-margin table of the crossing report, and a report without it or with a garbled line, which must fail; the LEF reader, a missing macro and a pin without USE, which must fail, and a LEF pin that the datasheet does not describe; the faults of a sign-off report, a fault not caught and a report without faults, which must fail; the digest against a one-byte change and in either order of patterns, and a pattern that matches nothing; and the offset sigma misses against the pending list, unlisted, stale and listed |
| curves | tests/curves_test.tcl | the datasheet's curve readers on a behavioural hold run with a curve known by hand, a missing run folder, a garbled data line and a failed ngspice run, which must fail; and, after the sign-off, the read butterfly rerun at tt_27 against the engine's predicted curve at QL = 2.0 V within 5 mV, with the curve halved and the halves swapped, which must fall outside, and the engine's read current at ss_m40 against the sign-off's within 2 %, with QL taken at the high node, which must fall outside (in `make curves-test`) |
| cost | tests/cost_test.tcl | the cost benchmark's score on set values, retention and leakage at their limits and 0.001 past them, a margin 1 mV under target and a cell without a write trip; the pick with unequal scores in both orders, two cells 5 mV apart with the smaller area first and second, and 10.1 mV apart; the cells sent to every corner with the best first and second; the grid's best in both orders and with no qualifying cell, which must fail; the tool's verdict at 9.9 and 10.1 mV from the best and for a cell failing a constraint; the row miss:cost/choice listed and not, with the choice within the tolerance and not, and no signoff/pending, which must fail; the runs the optimiser took to reach a score, in log order and reversed and 1 mV past the tolerance; the ratio text; worker values NaN, Inf, empty, with a unit and nowrite for a hold SNM, an optimiser log with a short cell, a skipped index, a NaN and no file, a garbled values file, a garbled jobs file, a bench log without or with a garbled figure, a missing result and one without its run count, and a grid index off the grid, which must fail; the ngspice counter on two starts; the CPU seconds of a child against the child's own from /proc; and the short form of the three searches (three cells at tt_27, two workers) with its runs against a hand count, its CPU seconds above zero and within two workers' share of its wall time, the tool's predicted score of its cell against the grid's simulated one within 20 mV, and the optimiser's scores against the grid's screen scores of the same cells |
| cost_evolution | tests/cost_evolution_test.py | the optimiser's reader of score files on a good file, and on NaN, Inf, another cell, swapped lines, a short file, a unit, letters in a cell, an empty file and no file, which must fail |
| render | tests/render_test.py | the layout pictures of the three cells at a fixed width, their size against the cell's bounding box, two renders byte for byte, and a missing GDS, a missing cell, an unreadable GDS, no layer properties and a width under 16 pixels, which must fail |
| crossings | tests/crossings_test.tcl | the crossing study's wire factors against the kit's rule tables by hand and on fixture rules with the extremes on either layer; rule files missing, garbled, short, unordered, without a layer or with coupling in the last entry, which must fail; the scaling of every R and C with devices unchanged, and a garbled value, a short line, an unknown element, no subcircuit, no capacitor and no netlist, which must fail; the bitline sum on a hand-summed netlist, before and after scaling, and with only the bitline's capacitors scaled; the bitline check with a factor of 2, a swapped factor and an unscaled netlist, which must fail; each row 1 % past and 1 % inside its limit; the least margin with unequal values in both orders and with a failed run; the output of signoff sim with a failed run, a line cut short, and a garbled value, a missing corner or figure, a repeated corner, an unknown line and no output, which must fail; the study's corners; the report with a row just past its limit at either crossing; and the scaled-wire bench on the schematic cell at typ settings against the hold deck itself, at high settings with the kit's factors, and with an unknown setting or no netlist, which must fail |

The threshold cases of the bench suite put behavioural stand-ins in place of the cells, so that each answer follows by hand from the case's parameters. A case inside its threshold must pass with that answer, and a case past it must fail with the bench's own message. They are given in the following table, at 3.3 V.

| Bench | Condition | Threshold | Inside | Past | Answer inside |
|---|---|---|---|---|---|
| write | stored 1 at the first point | QL - QR ≥ 2.970 V | 2.971 V | 2.969 V | trip 2.0025 V |
| write | crossings of QL - QR | exactly 1 | 1 | 2 | trip 2.0025 V |
| write | new data at the last point | QL - QR ≤ -1.650 V | -1.651 V | -1.649 V | trip 1.10046 V |
| read | stored 0 at the first point | QR - QL ≥ 2.970 V | 2.971 V | 2.969 V | 3.3 µA |
| read | no flip as WL1 rises | QR - QL > 0 at every point | +1 mV at the last point | -1 mV | 3.3 µA |
| leakage | stored state of each cell | held ≥ 2.970 V | 2.971 V | 2.969 V | 3.3 nA |
| retention | move at the tenfold smaller gmin | < 10 mV | one 6.4 mV step | two steps, 12.9 mV | a move of 6.4 mV |
| sense_offset | decided at the read | \|Q - QB\| ≥ 2.640 V | 2.641 V | 2.639 V | 10 mV |
| sense_offset | outputs low before SAE | Q, QB ≤ 0.330 V | 0.329 V | 0.331 V | 10 mV |
| sense_resolve | each side apart in its own direction | ≥ 2.970 V at the end | 2.971 V | 2.969 V | 0.04997 ns |

The second simulations run after the sweeps and take the committed sizes. They are given in the following table.

| Case | Corner | Prediction | Second simulation | Allowed |
|---|---|---|---|---|
| current_pd, _pu, _pu2off, _axon | tt_27 | one table current on the grid | operating point of the same device | 0.1 % |
| current_pd_between | tt_27 | a current between grid points | operating point | 2 % |
| current_axoff, current_axb | sf_150 | off and body currents of an access device | operating point | 0.1 % |
| current_pair, current_latch | tt_27 | one sense table current on the grid, at the committed sense amplifier sizes | operating point | 0.1 % |
| cgg_pair | tt_27 | cgg of the committed pair at 1.6 V from caps.tcl | 1 MHz small signal of the same device with its own gate source | 0.1 % |
| curve_read, curve_write | tt_27 | half-cell transfer curve in read mode and in write mode with BL at 1 V | DC sweep of the same half cell | 5 mV at 45° |
| leakage_sf_150 | sf_150 | hold leakage | operating point of the cell from a nodeset | 5 % |
| write_trip_tt_27 | tt_27 | write trip | DC sweep of BL in 5 mV steps from the old state | 10 mV |
| retention_sf_m40 | sf_m40 | retention voltage | the hold bench bisected to 10 mV | 20 mV |
| workers | tt_27, sf_150 | all five figures of the committed cell made by two worker processes of `olax size` | the same figures made in the test's own process | equal |

A case that fails stays in and is listed as a `miss:` row of signoff/pending. A suite fails when a case fails that is not listed, or when a listed case passes.

## 10. Crossing study

The sign-off holds every row at the 15 corners of the specification, all at 3.3 V and, as signoff applies them, with nominal wires. The crossing study runs the shortest bench of each block once more at the crossings that the ranges allow, outside CI. `make crossings` runs `tclsh runs/crossings.tcl` on a copy of the last commit, and the script writes runs/crossings.md, which gives every figure and margin of the run.

The crossings are the supply at 3.0 and 3.6 V (3.3 V less and more the customary 10 %) with slow devices cold, fast devices hot and the skewed devices at both temperature ends, and the extracted wires scaled high and low under slow devices at -40 °C and fast devices at 150 °C. They are given in the following table.

| Crossing | Devices | Temperature | VDD | Wires |
|---|---|---|---|---|
| ss_m40_3v0 | ss | -40 °C | 3.0 V | nominal |
| ff_150_3v0, ff_150_3v6 | ff | 150 °C | 3.0, 3.6 V | nominal |
| sf_m40_3v0, sf_m40_3v6, fs_m40_3v0, fs_m40_3v6 | sf, fs | -40 °C | 3.0, 3.6 V | nominal |
| sf_150_3v0, sf_150_3v6, fs_150_3v0, fs_150_3v6 | sf, fs | 150 °C | 3.0, 3.6 V | nominal |
| ss_m40_wires_high, ss_m40_wires_low | ss | -40 °C | 3.3 V | R and C high, low |
| ff_150_wires_high, ff_150_wires_low | ff | 150 °C | 3.3 V | R and C high, low |

signoff/crossings.toml includes signoff/olax.toml, so the cells, benches and the 15 corners are those of the sign-off, and adds the crossings as corners. The study runs each bench with `signoff sim signoff/crossings.toml BENCH --samples 0 --corner LIST`: hold, read, write, the sense offset without mismatch, the sense resolve time and the array pattern at every crossing and at the sign-off corners of their rows, and leakage at the 150 °C ones.

signoff applies a corner's res and cap settings by choosing the kit's passive-device sections, which the extracted R and C elements never use, so the bench decks run nominal wires at every corner. signoff/pending carries this as the `tool:` row wires:corners. For the wire crossings the configuration adds a bench of the command form for each deck, `tool/crossings wires BENCH`. It reads the extracted netlist that signoff hands it, scales every resistor and every capacitor by the factor of the corner's res and cap setting, writes the scaled netlist into the run folder and runs the unchanged deck on it, with signoff's header and ngspice settings. The array's error count comes from the same post step as in the sign-off. The factors are the ratios of the kit's OpenRCX rule files (min, nom and max, the calibre set under the kit's openlane folder) for li1, met1 and met2, the layers that the cells draw. The extracted elements carry no layer, so high wires take the largest ratio of the three layers (R × 1.3451 on met1 and met2, C × 1.0786 on li1) and low wires the smallest (R × 0.7472 and C × 0.9240, both on li1). The factors apply to poly and diffusion pieces too, and the device junctions keep their model capacitance. The study configuration holds the rows of the specification at the wire crossings as its own rows (hold_snm_wires and the others), with the specification's limits.

Three checks guard the scaled-wire benches in each run of the study. At tt_27, whose settings are typ, every scaled-wire bench must print exactly what its deck prints. At every wire crossing the extracted capacitance on all pieces of array bitline BL0 is summed in the extracted and in the scaled netlist, and the ratio must equal the factor that the corner asks for within 0.01 %. At ss_m40_wires_high ngspice measures the capacitance of BL0 in the unpowered array at 1 MHz, on the extracted netlist and on a copy with only BL0's capacitors scaled, and the difference must lie within 2 % of the factor's share of the summed capacitance. In the run that wrote runs/crossings.md, BL0 holds 11.877 fF of extracted capacitance (12.811 fF high, 10.974 fF low), and the simulated difference was 0.9322 fF against 0.9339 fF from the sum.

In that run every block met every row at every crossing. The least margin of each row at the crossings is given beside its least at the sign-off corners in the following table.

| Row | Limit | Least margin at the crossings | Crossing | Least margin at the sign-off corners | Corner |
|---|---|---|---|---|---|
| hold_snm | ≥ 0.9 V | 0.1332 V | ff_150_3v0 | 0.2049 V | ff_150 |
| read_snm | ≥ 0.30 V | 0.3876 V | sf_150_3v0 | 0.4370 V | sf_150 |
| write_trip | ≥ 0.5 V | 0.4211 V | fs_150_3v0 | 0.5882 V | fs_27 |
| leakage | ≤ 2 nA | 1.071 nA | sf_150_3v6 | 1.084 nA | sf_150 |
| read_current (stretch) | ≥ 20 µA | 39.1 µA | ss_m40_3v0 | 53.0 µA | ss_m40 |
| sense_offset | ±15 mV | 14.63 mV | fs_150_3v6 | 14.63 mV | ss_27 |
| sense_resolve (stretch) | ≤ 2 ns | 1.626 ns | fs_150_3v0 | 1.625 ns | ss_150 |
| array_pattern | ≤ 0 reads | 0 | every crossing | 0 | every corner |

The supply sets the cell's margins. At 3.0 V the hold SNM falls to 1.033 V at ff_150 and the write trip to 0.921 V at fs_150, and the array's least bitline split at SAE to 872 mV at fs_150, still far above the amplifier's offset. The bit cell's benches are DC sweeps on an extraction without resistance, so its figures do not move with the wires. High wires slow the resolve time at ss_m40 from 0.226 to 0.232 ns and cut the array's least split there from 2120.9 to 1980.2 mV, and low wires raise it to 2253.7 mV.

tests/crossings_test.tcl (section 9) runs in `make test`. The study itself does not run in CI, where the array alone would add about 20 runs of 4 to 5 minutes.

## 11. Datasheet

doc/olax_datasheet.md is the user's document for the three blocks, with its figures in doc/figures. `olax datasheet` (tool/lib/datasheet.tcl) writes it after `make` from the sign-off run (report.json, spec/values.csv and the run folders of the read, sense offset and array benches), build/size/predicted.tsv and sense.tsv, the sweeps, the sizes files, the LEF, the array schematic, the project's own rows in signoff/olax.toml, and runs/crossings.md and runs/sense_mc.md. The tables of the prediction comparison come from the same writer as runs/prediction.md (tool/lib/report.tcl), and the read SNM spread from the same collection as runs/spread.md. Every table and figure names the command that made it and a digest of the committed inputs, the first 12 hex digits of a SHA-256 over the names and bytes of the files of one source. The datasheet names no commit, because it is committed before its commit exists.

The figures are given in the following table.

| Figures | Drawn by | From |
|---|---|---|
| corners_ROW.svg, one for each row with a value at every corner of its own | doc/figures/corners.gp | the sign-off's values |
| curves_hold.svg, curves_read.svg, curves_write.svg | doc/figures/butterfly.gp, doc/figures/write_sweep.gp | the sign-off's deck of the worst corner, rerun with its curves written out (tool/lib/curves.tcl), which must give the sign-off's figure to 1e-6, and the engine's curves at that corner |
| histogram_read_snm.svg, histogram_sense_offset.svg | doc/figures/histogram.gp | the 40 samples at tt_27 and the predicted normal curve |
| array_read.svg | doc/figures/array_read.gp | the waveform points that the array bench's tt_27 run prints (section 6) |
| olax_bitcell.png, olax_senseamp.png, olax_array8x8.png | layout/render.py in KLayout with the kit's layer properties | the GDS of `make layout` |

The datasheet also sets the engine's read current at ss_m40 beside the sign-off's (73.1 against 73.0 µA in the sign-off of the commit that added it) and the outline procedure's bit cell area beside the drawn one.

`make datasheet-check`, in `make test`, writes the datasheet into build/datasheet/doc from the run's own sign-off and fails unless the text and every SVG equal the committed ones byte for byte and the same figures are drawn. The PNG files hold KLayout's own view rectangle as text, so they are compared by image size only. Two renders of each cell on this machine were equal byte for byte. The generator stops, writing nothing, on a missing or garbled value, a row without a value at one of its corners, a missing report section (the faults, the least-margin table of the crossing report, the 400-sample table), an unparsed table line, a LEF pin that it does not describe, a curve rerun that does not give the sign-off's figure, and an offset sigma outside its band without its `miss:sense_sigma/CORNER` row in signoff/pending, or such a row where the sigma is within.

## 12. Cost benchmark

runs/cost.md measures the sizing's claim, that the load-line engine reaches the cell of a full-butterfly search for a small part of its simulations (architecture, section 4.12). It is written by runs/cost.tcl, which runs three searches one after the other on the L = 1.00 µm grid (216 cells) with the same number of ngspice runs at once, one thread each:

- the tool from cold: the 15 sweeps, then `olax size` with its short benches, in a build folder of its own;
- a full-butterfly grid search, the procedure of `olax size` with simulation in place of prediction: the hold, read and write benches on the schematic of every cell at the dict's screen corners, then the cells screened within the tolerance (10 mV) of the best every-corner score at all 15 corners with the retention and leakage benches, until no such cell is left, each cell scored and picked by the rule of section 5.4;
- SciPy's differential evolution (runs/cost_evolution.py) on the integer indexes of the three widths, with seed 7, a population of 15, 10 generations after the first and no polishing, on the grid search's screen score simulated a generation at a time.

A counting ngspice placed first on PATH notes every start, and the CPU seconds are those of each search's process and all its children from /proc/self/stat. After the searches, each chosen cell is scored at every corner with retention and leakage, from the grid search's values where they are held; the runs this needs are charged to no search. The report gives each search's runs, CPU seconds, chosen cell and scores, each count beside its hand count, and the ratios as "N x fewer". When the tool's cell is not within the tolerance of the grid search's best every-corner score, the report says so and the row `miss:cost/choice` must stand in signoff/pending; the report fails when the row and the verdict disagree.

The run of commit edcd5a2 with six ngspice runs at once, on the 8-core machine while CI and tests ran on the other two cores for part of it, gave the figures of the following table (runs/cost.md).

| Search | ngspice runs | CPU s | Cell (Q1 / Q2 / Q4, µm) | Every-corner score (V) |
|---|---|---|---|---|
| `olax size` from cold | 21 | 1668.0 | 0.90 / 1.25 / 0.42 | 0.1449 |
| grid search | 3996 | 32161.0 | 0.90 / 1.25 / 0.42 | 0.1449 |
| differential evolution | 891 | 6205.2 | 1.50 / 2.00 / 0.50 | 0.1529 |

The tool made 190 x fewer runs than the grid search and spent 19 x fewer CPU seconds, and 42 x fewer runs and 3.7 x fewer CPU seconds than the optimiser. Its cell is the one that the grid search's own rule chose, 8.0 mV below the grid's best (1.50 / 2.00 / 0.50, the optimiser's choice), which is within the tolerance; the rule takes the smaller area there. The CPU ratio is smaller than the run ratio because the sweeps are long runs and the engine's predictions take CPU time in Tcl. The score is flat near the top: 30 of the 216 cells screen within 10 mV of the best, and the optimiser's third cell already did, after 33 runs, though it cannot tell so and runs to its limit.

In that run the tool's chosen sizes kept the layout of the sizes file, so the every-corner check did not find them under the grid's keys and ran the tool's cell again at every corner (the 65 runs of runs/cost.md). Those 65 values, compared one by one with the grid search's values of the same cell, were equal. Commit 6b64ca0 makes the sizes plain so that later runs find them, and the searches were not run again after it.

The benchmark runs outside CI (about 2.1 hours on six cores). `make cost-test` runs tests/cost_evolution_test.py and tests/cost_test.tcl (section 9), whose last part runs the short form, `tclsh runs/cost.tcl short`: the same three searches on three cells at tt_27 with two runs at once. Its counts are checked against the hand count: 3 runs for the tool (one sweep, the read and write benches), 9 for the grid's screen and 2 for each cell screened within the tolerance of the best, and 3 for each distinct cell in the optimiser's log.

## 13. Column and replica timer

The next release's column, olax_column16, stacks 16 bit cells on one bitline pair with the precharge and equaliser at the top and the write driver and sense amplifier at the foot. Its sense enable comes from the replica timer olax_replica16: a column of 16 replica cells, a threshold inverter and a two-stage SAE buffer, which drives the tails and isolation gates of 16 amplifiers. Both netlists are typed by cells/column16_netlist.tcl from design/olax_column16.sizes.tcl and design/olax_bitcell.sizes.tcl. They are listed in signoff/olax.toml with no layout, so the sign-off only notes them, and the column bench is run by `signoff sim` alone until the column is laid out. The column's ports are given in the following table.

| Port | Direction | Function |
|---|---|---|
| WL1_r, WL2_r, VDD2_r (r = 0 to 15) | input | row lines, as in the bit cell |
| PREB | input | precharge and equalise, active low |
| WE | input | write enable, active high |
| D | input | write data; D = 0 pulls BL low and D = 1 pulls BLB low |
| SAE | input | sense enable from the replica timer |
| Q, QB | output | read data and its complement; both rest low before SAE |
| VDD, VSS | supply | |

The replica timer's ports are RWL, PREB, SAE (output), VDD and VSS. A replica cell is the bit cell with QR on VDD, WL2 on VSS and VDD2 on VDD inside the cell, so QL holds 0 through the cell's own pull-down and its read path is a data cell's. WL1 of the first k replica cells is on RWL and of the others on VSS. The replica bitline carries the same precharge, equaliser and write-stack drains as a data bitline, with the write stack's gates on VSS, and the threshold inverter's gate in place of the amplifier.

### 13.1 Sizing

`olax size-column` sizes the column from the same sweeps. Its devices are swept as the column grid of the dict (pre, wd, inv_n, inv_p, buf_n, buf_p, all 0.50 µm long) in a fourth circuit of the sweep deck, column.sp, sourced after the others. The tables and capacitances of the first three circuits came out byte for byte as before at tt_27 and tt_150, and the column circuit lengthened a sweep at tt_27 from 15.0 to 20.8 s of CPU time. The choices are made in the following order, each at the worst of the 15 corners.

| Device | Rule |
|---|---|
| PRE, EQ | the smallest precharge that lifts a data bitline and the amplifier's latch node behind it from 0 V to 0.1 V under VDD within 0.6 ns, the precharge window after a write; the equaliser the first grid width of at least half of it |
| WD | the smallest pair of series devices that pulls a precharged data bitline to 0.33 V within 0.6 ns, before VDD2 falls; the tables carry no body effect, so the top device's source above VSS is not counted |
| BUF2P, BUF2N | the smallest last stage whose SAE rises from 10 to 90 % within 0.4 ns behind a step; NMOS half the PMOS |
| BUF1P, BUF1N | one fanout (4) under the last stage |
| INVN, INVP | an NMOS one fanout under the first stage, and the PMOS that puts the switching point nearest VDD/2 at tt_27 |
| DINVN, DINVP | the data inverter of the write driver, the least NMOS and a PMOS twice its width |
| k | the greatest number of replica cells on RWL whose worst split meets the split target of 150 mV |

The read is integrated in steps of 5 ps from WL1 at 50 %, taken as a step. The data bitline falls by one cell's read current (QL solved where the access devices and the pull-down carry the same current, QR at VDD), and the replica bitline by k times it. The threshold inverter and both buffer stages are integrated from the tables behind it until SAE reaches 50 %. The replica term is the data split when the replica bitline crosses the inverter's switching point, and the delay term the split gained from there to SAE at 50 %. The access time adds the amplifier's resolve time of `olax size-sense`, shortened by τ ln(split / 100 mV) for the larger input.

A data bitline carries 16 rows of the bit cell's extracted wire (1.38 fF) and two access drains, the precharge, equaliser and top write-stack drains off, and the amplifier's extracted wire on BL, its isolation drain and its latch node's wire. The latch node follows the bitline through the open isolation device, but in a read's small swing its devices move with the floating tail node, and in a write the PMOS isolation device stops passing the line once it falls under its threshold. Counted whole in the read, the node made the predicted slope half the simulated one, and in the write it made the predicted fall 1.8 times the simulated one, so only the precharge's lift carries it. SAE carries the buffer's drains and, for each of 16 amplifiers, its tail gate, two isolation gates, its extracted SAE wire (3.58 fF) and 1 fF of wire along the tile.

The targets are the rows of the next release (architecture, section 7.5) with guard bands: a split of at least 150 mV (limit 90 mV), an access time of at most 2.0 ns (limit 2.5 ns) and a largest split of at most 100 mV (stretch limit 600 mV, reported only). On the schematic the split was predicted 82 to 482 mV low and never high, and the access time up to 0.056 ns short, which the guard bands cover. The tool stops when no k meets the split or when the access time misses. It says so when every replica cell is on RWL, because the split is then set by the buffer's delay rather than by the replica. It writes design/olax_column16.sizes.tcl and its predictions at every corner to build/size/column.tsv. With `-schematic` it predicts the committed sizes with no extracted wire on the bitlines and SAE, for the schematic bench, into build/size/column_schematic.tsv; the amplifier's latch node and resolve time stay those that `olax size-sense` predicts for the extracted amplifier. `make test` reruns it from fresh sweeps, fails unless the sizes file equals the committed one byte for byte, and retypes both netlists and compares them with the committed ones.

With the committed sizes k is 16, and the tool predicts a split of 573 to 889 mV and an access time of at most 0.862 ns (ss_150) on the extracted loads. The largest split misses the stretch target.

### 13.2 Column bench

benches/column.sp runs the column with the replica timer beside it and 15 more amplifiers on SAE, 622 kit devices in all. Every row line, RWL, PREB, WE and D is driven through a kit-device inverter, and the RWL driver is k times a row driver. tool/column16 types the stimulus and the measures into benches/column_stimulus.inc. The bench runs two 21 ns transients, each from initial conditions with every row holding one background: it writes the other data into row 0, reads it, writes row 15, reads it and reads row 0 again, on the 4 ns cycle of the array bench. A read raises WL1 and RWL from 0.3 to 1.8 ns and precharges from 2.0 ns. SAE falls only once the precharge lifts the replica line, and the amplifier resets after it, so with the precharge from 3.0 ns an output still stood at 1.2 V when the next read began at ss_150. A read is right only when Q and QB both stand at their levels at 1.95 ns. The bench prints `errors`, `split_mv` (the bitlines' difference at SAE 50 %), `access_ns` (WL1 at 50 % to 90 % of VDD on whichever of Q and QB rises), the terms of section 13.1 for each read, the bitlines' largest rise above VDD when the precharge turns off and the outputs' largest excursion before SAE.

`make column-schematic` runs `tclsh runs/column.tcl`, which runs the bench through `signoff sim` on the schematic at the 15 corners and writes runs/column.md beside the predictions on schematic loads. In the run of runs/column.md every read of every corner was right, the access time was 0.40 to 0.68 ns and the split 1.23 to 2.39 V, which misses the 600 mV stretch row at every corner (listed in signoff/pending). The schematic has no wire, so its bitlines fall at 2.8 to 6.1 V/ns and rise 0.47 to 0.56 V over VDD when the precharge turns off. The outputs stayed within 18 mV of VSS before SAE. The predicted slope lay within 15 % and the inverter and buffer delay within 6 % of the bench at every corner, but the replica term was 2.2 to 2.6 times its prediction, because the precharge's turn-off and RWL lift the wire-less replica line about 0.5 V over VDD before it falls, which the tool leaves out (the listed miss column16/replica_time_bench_edges). The split was predicted 6 to 31 % low and the access time 5 to 12 % short.

### 13.3 Tests

tests/column16_test.tcl runs in `make column-size-check`. It checks the greatest k with unequal candidates in both orders and with the best not last, a split at its target and just under it, the access time at its target and 1 ps over it, the largest split just inside and just past its target, the smallest width at, just inside and just past a limit, and refuses an empty, short or garbled candidate, a target looser than its limit, a missing or garbled setting, a missing column role, a sizes file with k = 17, a garbled width or no file, which the netlist script must refuse too, a missing sweep and a read span too short for SAE to fire. Second simulations at tt_27 on the schematic set each kind of predicted figure beside ngspice, within 25 %, as given in the following table (ratios of the run of the committed sizes).

| Case | Second simulation | Simulated over predicted |
|---|---|---|
| bitline_slope | one cell reads 0 onto the column's own bitline, the other rows holding 1 | 1.20 |
| inverter_buffer_delay | the timer alone with a stepped RWL and 16 amplifiers on SAE, from the switching point to SAE at 50 % | 1.03 |
| replica_time_single | the same timer with one replica cell on RWL, from RWL at 50 % to the switching point | 0.95 |
| precharge_time | the column's precharge lifting a bitline from 0 V to 0.1 V under VDD | 0.83 |
| write_time | the column's write stack pulling a precharged bitline to 0.33 V | 0.91 |
| sae_rise_step | the last buffer stage behind a step with 16 amplifiers on SAE, 10 to 90 % | 1.17 |
| replica_time_bench_edges | the timer with PREB and RWL through the bench's drivers, from RWL at 50 % to the switching point | 2.96, a listed miss |
