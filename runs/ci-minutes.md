# olax-ratio CI minutes

## 1. Runs

CI must end within 60 minutes, and the machine that runs it may have only two cores. Machines of the same kind differ by half as much again, so the budget is held as a ratio to the two-core time of commit 800081d on the same machine: the first release may take at most 0.65 of it before the column's layout lands.

Every run below is a whole `.ci/run` from a fresh clone with an empty HOME and `CI=true`, pinned with `taskset -c 0,1` (nproc reports 2 inside the run) on one 8-core machine with no other work running, one run after the other. `runs/ci_profile.sh COMMIT FOLDER` makes such a run. It puts shims first on PATH that time every ngspice run with `/usr/bin/time`, gives make a SHELL that times every recipe line the same way, and samples the busy and idle counts of each core every 2 s. `python3 runs/ci_profile.py FOLDER` prints the tables of this file from what the run leaves. The baseline was taken with the same shims before they were committed. The runs are given in the following table. The load averages are those of /proc/loadavg just before and just after each run.

| Run | Commit | Load average before | Load average after | Wall time | CPU time (user + system) | Result |
|---|---|---|---|---|---|---|
| baseline | 800081d | 1.05 0.65 0.26 | 1.32 1.82 1.93 | 5834.2 s (97.2 min) | 10651 s | exit 0, SIGNOFF PASS |
| first | ab28509 | 0.38 4.47 6.83 | 1.45 1.85 2.39 | 2940.9 s (49.0 min) | 5792 s | exit 0, SIGNOFF PASS |
| second | ab28509 | 0.02 0.80 1.82 | 1.45 1.84 2.19 | 3316.3 s (55.3 min) | 6544 s | exit 0, SIGNOFF PASS |
| column | db7343f | 0.37 4.59 6.18 | 1.73 2.03 2.69 | 2664.1 s (44.4 min) | 5275 s | exit 0, SIGNOFF PASS |

The limit of 0.65 of the baseline is 3792 s (63.2 minutes) on this machine. The first run took 0.504 of the baseline and the second 0.568. The two runs did the same work, yet the second took 13 % more CPU time (6544 s against 5792 s, the array runs 2832 s against 2551 s), so the machine's speed alone moved them by 6 minutes. The 5- and 15-minute load averages before the first run still held a check run on all eight cores that had ended just before it; the 1-minute figure shows the machine idle at its start.

The baseline's 97.2 minutes exceed the 80.9 minutes that commit 800081d took on the slower machine of the design review, so this machine is slower still. On two cores of it the whole first release now takes 49.0 to 55.3 minutes, inside the specification's hour, and the next release's 0.28 of 800081d would add about 27 minutes here, which would take it past the hour.

## 2. Budget

The parts of `make test` are given in the following table, before (the baseline) and after (the first run of section 1; the second run's parts took between 13 % less and 32 % more CPU time each, with the same runs). A part's CPU time is that of its recipe lines with all their children, and its wall time is the sum of the lengths of those lines. In the baseline the parts ran one after the other, so their wall times add up to the whole. After the change the sign-off runs beside the other parts, so their wall times overlap and add up to more than the whole. The simulator runs are the ngspice runs that the shims counted in each part's folders, the sign-off's fault runs included.

| Part | Runs before | CPU s before | Minutes before | Runs after | CPU s after | Minutes after |
|---|---|---|---|---|---|---|
| install and tool checks | 0 | - | 0.5 | 0 | - | 0.0 |
| unit | 30 | 56 | 0.9 | 32 | 32 | 0.9 |
| bench-cost (bench tests beside the cost tests and short form) | 64 | 952 | 8.6 | 64 | 211 | 3.8 |
| sweep | 15 | 2698 | 24.0 | 15 | 367 | 5.7 |
| size-check and map-check | 6 | 650 | 6.1 | 6 | 569 | 9.9 |
| sense-check | 0 | 137 | 2.3 | 0 | 155 | 5.2 |
| sweep-tests (sense tests, second simulations, spread tests) | 26 | 659 | 7.5 | 26 | 132 | 3.1 |
| layout, layout tests and array-check | 0 | 24 | 0.4 | 0 | 16 | 0.5 |
| signoff | 370 | 5413 | 46.4 | 370 | 4274 | 44.6 |
| checks after the sign-off | 7 | 29 | 0.5 | 7 | 33 | 0.6 |
| whole `.ci/run` | 518 | 10651 | 97.2 | 520 | 5792 | 49.0 |

The baseline installed gnuplot-nox and SciPy, which the machine then kept, so the later runs installed nothing. That step took 30 s of the baseline, and the later runs gain no more than that from it. The CPU time of `olax size` and `olax size-sense` rose a little in the run after the change, where they shared the two cores with the sign-off, and their wall times rose most, because they ran beside it. The unit tests gained the model section test (tests/models_test.tcl, two ngspice runs, one of them with the kit's whole section).

## 3. Profile of the baseline

### 3.1 Sign-off

The sections of the baseline's `signoff run`, as it printed them, took lock, lef and rebuilt 0 s, LVS 9 s, DRC 11 s, PEX 18 s, spec 2609 s and faults 172 s of wall time. Of the sign-off's 5413 s of CPU time, the spec section's ngspice runs took 5145 s and those of the fault runs 104 s, which leaves 164 s for DRC, LVS, PEX, the faults' layouts and checks and `signoff` itself, which the shims do not split further. The spec section's ngspice runs are given in the following table, with the CPU time of the shims.

| Bench | Runs | CPU s | Longest run |
|---|---|---|---|
| array | 5 | 3153 | 730.7 s (ss_m40) |
| retention | 15 | 812 | 72.4 s (tt_m40) |
| sense_offset | 135 | 618 | 6.8 s (tt_150, sample 7) |
| read | 135 | 362 | 4.0 s (tt_m40, sample 28) |
| fault runs | 30 | 104 | 6.4 s (ss_150) |
| sense_resolve | 15 | 95 | 7.9 s (tt_150) |
| write | 15 | 71 | 5.6 s (fs_27) |
| hold | 15 | 32 | 2.5 s (ff_m40) |
| leakage | 5 | 2 | 0.4 s (tt_150) |

The five array runs took 539 to 731 s each, against 261 to 306 s in the run of commit 696193a on the faster machine. A hold run of the sign-off takes about 2.4 s, nearly all of it the loading of the kit's model section, so the 370 short runs of the sign-off spend about 15 minutes of CPU time on loading models.

### 3.2 Project's own runs

Every ngspice run of the project's own decks loaded the kit's model library with `.lib` in the bench mode, which took 6 to 9 s a run, against about 2 s for the section that `signoff` writes out. The 41 runs of the bench tests took 480 s of CPU time, though a leakage run simulates for 0.1 s. Each sweep took 145 to 206 s, of which about 20 s went to packing its tables in Tcl, and the 15 sweeps 2698 s of CPU time. `olax size` took 650 s of CPU time in its own Tcl workers and `olax size-sense` 137 s.

### 3.3 Idle core

The stretches of 20 s or more in which the two cores were together less than 1.4 cores busy are given in the following table, 953 s in all.

| From (s) | To (s) | Length (s) | What ran |
|---|---|---|---|
| 2 | 87 | 85 | the unit tests, one process at a time |
| 525 | 602 | 76 | the bench tests alone, after the cost tests had ended |
| 1861 | 2044 | 183 | the last sweep (fs_150) alone |
| 2344 | 2545 | 201 | the end of `olax size` (its short benches, one at a time) and `olax size-sense`, one process |
| 2759 | 3022 | 264 | the sense tests alone, after the second simulations and the spread tests had ended, then the layout tests |
| 5628 | 5660 | 32 | the last fault runs of the sign-off |
| 5682 | 5707 | 24 | the last fault runs of the sign-off |
| 5747 | 5834 | 87 | the checks after the sign-off, one process at a time |

## 4. Cuts

The cuts are given below in the order of their saving. None takes out a row, corner, sample, fault or bench, none adds a time-out, and none gives a figure fewer points, cycles or bisection steps.

1. Model sections. The project's decks include the kit's section written out with only what the two thick-oxide devices reach (README section 5.2). A leakage run of the bench tests fell from 8.3 s to 0.2 s and a write run from 9.2 s to 2.7 s, with every printed figure the same (a trial on the working tree of commit cba5244, taken while the baseline ran, one run at a time on a core of its own). The bench tests and the cost short form fell from 952 s to 211 s of CPU time in the first timed run, and the sense tests, second simulations and spread tests from 659 s to 132 s, the last with the sense tests' own cut (item 6).
2. Sweeps. Lengths other than 1.00 µm are swept only at the five 150 °C corners and only for the hold tables, the table pu2on is read from the pu devices, and the shifted access tables are swept only at the three mismatch corners. A corner's deck fell from 335 devices to 103 (tt_27) or 191 (tt_150). The 15 sweeps fell from 2698 s to 367 s of CPU time in the first timed run, 16 s a corner outside the leakage corners and up to 41 s at them, against 145 to 206 s a corner before. The cost short form's own sweep at tt_27 fell with them. From those sweeps `olax size` and `olax size-sense` wrote both sizes files byte for byte as committed. Against the predictions of the baseline's sweeps, the hold SNM, write trip, retention voltage and leakage did not move at any corner and the read SNM moved by 0.2 mV at two corners (`olax size`'s build/size/predicted.tsv of both runs compared corner by corner), within the 1 mV that a sweep change may move them. One figure of build/size/sense.tsv moved in its last digit (78.5 to 78.4 at ff_150). The committed prediction, spread and datasheet reports were written again from a run of the final commit (section 5).
3. Array bench. The cycle fell from 6 ns to 4 ns, each phase to two thirds of its time, so the run spans 130 ns in place of 194 ns. On the baseline's extracted array at its five corners, the 4 ns cycle read all 128 reads right at every corner. The least bitline split at SAE fell by about half, to between 628 and 1238 mV, which is still far above the amplifier's ±15 mV offset row, as given in the following table. Those runs shared the machine with other work, so their times are not compared here. In the first timed run the five array runs took 2551 s of CPU time against 3153 s, 19 % less, with the longest run at ss_m40 542 s against 731 s.

| Corner | Wrong reads, 6 ns | Least split, 6 ns (mV) | Wrong reads, 4 ns | Least split, 4 ns (mV) |
|---|---|---|---|---|
| tt_27 | 0 | 1841.6 | 0 | 1010.5 |
| ss_m40 | 0 | 2120.9 | 0 | 1128.3 |
| ff_150 | 0 | 1422.1 | 0 | 751.0 |
| sf_150 | 0 | 1327.3 | 0 | 627.8 |
| fs_m40 | 0 | 2212.7 | 0 | 1238.0 |

4. Retention bench. Both passes halve the same range, so the second pass first tries the two ends of the first pass's last bracket and stops there when they hold as they did (README section 6). The new bench, run on the baseline's extracted decks at all 15 corners, printed every corner's figure to the last digit as the baseline did, and both passes agreed at every corner. In the first timed run the retention runs took 395 s of CPU time against 812 s.
5. Side by side. `make test` runs its checks JOBS at a time with the sign-off first, so the sign-off runs beside the unit tests, the bench tests, the sweeps and the sizing checks, and the one-process stretches of section 3.3 before the sign-off fill the other core. In the first timed run the two cores were together under 1.4 cores busy for 61 s, in two stretches at the end (the last fault runs and the checks after the sign-off), against 953 s in the baseline.
6. Sense tests. The broken-sweep cases copy the tt_27 sweep alone in place of all 15 corners (612 MB four times), and the offset target's edge is searched over the grid's pair widths from one step below the chosen pair to two above it in place of the whole grid. The sense tests fell from 447 s to 86 s of CPU time in the first timed run, with the model sections of item 1.

## 5. Reports written again

The sweeps' read SNM moved by 0.2 mV and the array's cycle changed, so runs/prediction.md, runs/spread.md, runs/sizing_map.svg and the datasheet with its figures were written again by `make all`, `make spread` and `make sizing-map` from a clone of commit 6c5edec on all eight cores, and the timed runs reproduced them. `make spread` starts the sign-off again, which empties its folder, so runs/spread.md was written by `olax spread -samples` from the read bench's samples of the baseline's sign-off instead. The read bench, the extracted cell and the seeds are the same at both commits, and the spread-check of both timed runs reproduced the report from their own samples.

## 6. Array bench timing study

The array bench's time step and solver were set from runs at ss_m40 on one core of the working tree between commits e5bc671 and 3fad8d9, given in the following table. The analysis time is ngspice's own (`.option acct`). The least split is the smallest bitline difference at SAE in the direction of the expected data over the 128 reads.

| Solver | Cycle | Step    | Span               | Analysis time | Wrong reads | Least split |
|--------|-------|---------|--------------------|---------------|-------------|-------------|
| Sparse | 8 ns  | 0.05 ns | 258 ns             | not finished when `signoff sim` stopped it at its 30-minute run limit | | |
| Sparse | 8 ns  | 0.05 ns | first 20 ns        | 574.6 s       |             | |
| KLU    | 8 ns  | 0.05 ns | first 20 ns        | 48.7 s        |             | |
| KLU    | 8 ns  | 0.1 ns  | first 20 ns        | 38.8 s        |             | |
| KLU    | 8 ns  | 0.2 ns  | first 20 ns        | 30.6 s        |             | |
| KLU    | 8 ns  | 0.2 ns  | 258 ns             | 360.2 s       | 0           | 2113.2 mV |
| KLU    | 6 ns  | 0.1 ns  | 194 ns             | 347.0 s       | 0           | 2128.7 mV |
| KLU    | 6 ns  | 0.2 ns  | 194 ns             | 294.6 s       | 0           | 2109.5 mV |
| KLU    | 6 ns  | 0.5 ns  | 194 ns             | 277.7 s       | 0           | 2075.9 mV |

KLU gave the same value as Sparse at 20 ns to seven digits, with a fourteenth of the matrix factor time, which had been nine tenths of the run. Halving the step from 0.2 to 0.1 ns moved no read and changed the least split by 19 mV, and doubling it to 0.5 ns saved 6 % of the time, so the bench runs at 0.2 ns. The 4 ns cycle of section 4 keeps that step and solver.

## 7. Earlier records

The extracted olax_array8x8 holds 728 devices, 10378 resistors and 9160 capacitors. `olax size` made 8078 predictions in the baseline, under the bound of 12000 in the design dict, and in the run of commit 696193a its peak resident memory was 79 MB, holding one corner's tables at a time. The cost benchmark's full run (runs/cost.md) was made on commit edcd5a2, before the sweeps and the model sections of section 4.

## 8. Column of the next release

The column bench (section 13 of the README) ran on the schematic at ss_m40 through `signoff sim signoff/olax.toml column --corner ss_m40 --schematic`, pinned with `taskset -c 0,1` on the 8-core machine of section 1 with nothing else running, twice one after the other. The bench holds 622 kit devices: the column 180, the replica timer 173, the 15 load amplifiers 165 and 52 drivers 104. It runs two transients of 21 ns at a largest step of 10 ps. The runs are given in the following table.

| Run | Load average before | Load average after | Wall time | CPU time (user + system) |
|---|---|---|---|---|
| first | 0.98 3.66 5.00 | 0.99 3.25 4.79 | 54.3 s | 54.2 s |
| second | 0.99 3.25 4.79 | 1.00 2.90 4.59 | 47.1 s | 47.3 s |

The two runs did the same work and differ by 15 %, as the timed CI runs of section 1 did. A copy of the deck with the transients replaced by one operating point took 2.5 s, the kit's models and the netlist, so the analysis took 45 to 52 s, or 1.7 to 2.0 ms of one core per device and simulated nanosecond.

The extracted column is not laid out yet, so its cost is estimated from the array's measured rate. In the first timed run of section 1, the array bench at ss_m40 took 542 s of CPU time for 728 devices over 130 ns on the "rc" extraction, 5.7 ms per device and simulated nanosecond, about three times the schematic column's rate. At that rate the extracted column bench takes about 149 s a corner, and its 15 corners about 2240 s of CPU time, or about 1120 s (18.7 minutes) on two cores kept busy. The next release may add 0.28 of the baseline, 1634 s (27.2 minutes) on this machine, so the column bench alone would take about 69 % of it, before the tile's trimmed pattern, DRC, LVS and extraction of the new cells and their faults. On the faster machine of the design review, where the baseline took 53.3 minutes, the same share is about 10 minutes. The whole next release, at 0.93 of the baseline, is about 90 minutes on two cores of this machine, past the specification's hour.

The parts that CI runs now are given in the following table, each pinned to two cores of the same idle machine.

| Part | Wall time | CPU time |
|---|---|---|
| `make column-size-check`: `olax size-column` from built sweeps, its reproduction check, both netlists typed again and compared, and tests/column16_test.tcl with its seven transients | 84.8 s | 84.4 s |
| the column grid in each sweep: a sweep at tt_27 on one core, before and after the column circuit was added (two runs each, 15.0 and 14.9 s against 20.9 and 20.8 s) | about 6 s a corner | about 87 s over 15 corners |

The whole `.ci/run` of db7343f, the commit that adds the column, was timed on two cores as in section 1 (the row "column" of its table). It took 2664.1 s (44.4 minutes), 0.457 of the baseline, with 5275 s of CPU time. That is less than both runs of ab28509, although db7343f does more work: its array runs took 2167 s of CPU time against 2551 and 2832 s, so the machine ran faster than in either of them, as the runs of section 1 already differed by 13 %. The 5- and 15-minute load averages before it still held a check run on all eight cores that had ended just before; the 1-minute figure shows the machine idle at its start. In that run `olax size-column` took 36.2 s and tests/column16_test.tcl 29.2 s of CPU time, 65.4 s with the rest of `make column-size-check`, whose recipe lines spanned 131.0 s beside the sign-off. The 15 sweeps took 484 s of CPU time against 367 s in the first run of ab28509, of which about 87 s is the column grid by the comparison above and the rest the machine.

`make column-size-check` runs beside the other checks of `make test`, and the sweeps JOBS at a time, so on two cores the column adds about 1.5 minutes to CI until its bench joins the sign-off.
