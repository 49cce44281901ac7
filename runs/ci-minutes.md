# olax-ratio CI minutes

## 1. Run

Every part below was timed on one clean clone of commit 696193a with an empty HOME, pinned to two cores with `taskset -c 2,3` (nproc reports 2 inside the run). Wall time and peak resident memory were read with `/usr/bin/time -f "%e s %M kB"`, which gives the largest single process of a part. The machine has 8 cores. While the parts ran, the whole `.ci/run` of section 5 ran on two other cores, and short test runs of the working tree ran on the remaining ones. CI must end within 60 minutes on two cores.

## 2. Parts of `make test`

Each part was run with `make PART` in test order. Parts whose make target names a phony part already run (map-check, outline-check, column-check and compare-check) were run with `make -o` on that part, so that they did their own work alone. The times are given in the following table.

| Part            | What it runs                                                         | Wall time | Minutes | Peak memory |
|-----------------|----------------------------------------------------------------------|-----------|---------|-------------|
| `unit`          | SNM, sizes, dict, engine, short-bench, compare, array bench and column tests | 18.15 s | 0.30 | 14 MB |
| `bench-test`    | bench tests (41) on the schematic                                    | 309.59 s  | 5.16    | 133 MB      |
| `sweep`         | `olax sweep` at 15 corners, two at a time                            | 446.43 s  | 7.44    | 400 MB      |
| `size-check`    | `olax size` with its short benches, compared with the sizes file     | 228.49 s  | 3.81    | 79 MB       |
| `map-check`     | gnuplot draws the sizing map, compared with runs/sizing_map.svg      | 0.09 s    | 0.00    | 13 MB       |
| `sense-check`   | `olax size-sense`, compared with its sizes file                      | 70.29 s   | 1.17    | 16 MB       |
| `sense-test`    | sense sizing tests                                                   | 168.03 s  | 2.80    | 133 MB      |
| `second-sim`    | second simulations                                                   | 93.36 s   | 1.56    | 79 MB       |
| `layout`        | Magic draws both cells and the array, and writes GDS, LEF and the array schematic | 1.16 s | 0.02 | 72 MB |
| `layout-test`   | labels, layout script and outline tests                              | 6.64 s    | 0.11    | 81 MB       |
| `array-check`   | array schematic tests and its reproduction check                     | 0.01 s    | 0.00    | 5 MB        |
| `signoff`       | `signoff run signoff/olax.toml`, all sections                        | 1355.98 s | 22.60   | 411 MB      |
| `column-check`  | the column model's reads against the array bench's tt_27 run, and the planted model bug | 0.50 s | 0.01 | 11 MB |
| `outline-check` | the outline area against the sign-off's                              | 1.48 s    | 0.02    | 78 MB       |
| `compare-check` | `olax compare` into build/compare, then `cmp`                        | 0.12 s    | 0.00    | 7 MB        |

The parts add up to 2700 s (45.0 minutes). The sign-off takes half of it, and the array bench, new in this commit range, about 12 minutes of the sign-off.

Each sweep deck holds the bit cell's 245 devices, whose 265 currents are swept over 133 × 133 points, and then sources a second circuit of the 42 sense devices and 10 access probes, which is swept the same way and measured by small signals at 11 biases. The tables of all corners fill 612 MB under build/sweep. The sweep decks keep ngspice's default mode, because the hsa compatibility mode that `signoff` uses for its benches doubled the run time of a deck (65 s against 36 s, one deck timed both ways on one core, on commit 35ac9d0).

`olax size` made 8078 predictions, under the bound of 12000 in the design dict. The lengths 0.50, 0.60 and 0.80 µm cost 1080 predictions each, because all 216 cells of each lie over the leakage target, and 1.00 µm cost 4828, with 28 cells taken to all 15 corners. The part took 3.81 minutes on two cores, within the five minutes that the search was given, and holds one corner's tables at a time.

## 3. Sign-off sections

The sections of the `signoff run` of section 2, as it printed them, are given in the following table. It rounds to whole seconds.

| Section | Items | Seconds |
|---------|-------|---------|
| lef     | 6     | 0       |
| rebuilt | 2     | 0       |
| lock    | 3     | 0       |
| drc     | 3     | 6       |
| lvs     | 3     | 7       |
| pex     | 3     | 11      |
| spec    | 9     | 1242    |
| faults  | 4     | 114     |

The spec section makes 340 ngspice runs: hold, read, write and retention at 15 corners, leakage at the five 150 °C corners, 40 mismatch samples of the read bench at each typical corner, the sense offset at 15 corners with 40 samples at each typical corner, the sense resolve bench at 15 corners, and the array bench at the five corners of array_pattern. Against the sign-off in the whole `.ci/run` of commit 68fd5e1, before the array, the array added 8 s to pex, 4 s to LVS, 1 s to DRC and 710 s to the spec section in the `.ci/run` of section 5. The fault runs redraw the array with each patched cell, and the two layout faults repeat DRC or LVS of all three cells.

The bit cell and sense benches were last timed alone on earlier commits, as given in the following table (`signoff sim signoff/olax.toml BENCH`, pinned with `taskset -c 2,3`).

| Bench              | Runs | Wall time | Commit | Note |
|--------------------|------|-----------|--------|------|
| hold               | 15   | 8.8 s     | 5bf4d83 | |
| read               | 15   | 10.6 s    | 5bf4d83 | `--samples 0` |
| read with mismatch | 135  | 87.8 s    | 5bf4d83 | the 15 nominal runs and the 120 samples |
| write              | 15   | 17.5 s    | 5bf4d83 | two DC sweeps of 1321 points a run |
| retention          | 15   | 257.2 s   | 5bf4d83 | 20 DC sweeps a run, 9 bisection steps and the full supply at each of two gmin values |
| leakage            | 5    | 1.5 s     | 5bf4d83 | one operating point a run |
| sense_offset       | 135  | 100.8 s   | 27fcf43 | 15 corners and 120 samples, 14 transients a run, on the schematic amplifier |
| sense_resolve      | 15   | 21.3 s    | 27fcf43 | on the schematic amplifier |

## 4. Array bench

The array bench is the longest single run. The extracted olax_array8x8 holds 728 devices, 10378 resistors and 9160 capacitors. Its cycle, time step and solver were set from runs at ss_m40 on one core of the working tree between commits e5bc671 and 3fad8d9, given in the following table. The analysis time is ngspice's own (`.option acct`). The least split is the smallest bitline difference at SAE in the direction of the expected data over the 128 reads.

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

KLU gave the same value as Sparse at 20 ns to seven digits, with a fourteenth of the matrix factor time, which had been nine tenths of the run. The 6 ns cycle drives the wordlines, VDD2, SAE and the bitline drivers at fewer distinct instants than the 8 ns cycle. Halving the step from 0.2 to 0.1 ns moved no read and changed the least split by 19 mV, and doubling it to 0.5 ns saved 6 % of the time, so the bench runs at 6 ns and 0.2 ns. The split is far above the amplifier's ±15 mV offset row at every step, and a schematic run at ss_m40 with the same read timing gave 3260 mV.

In the sign-off of section 2 the five array runs took 261 to 306 s each of analysis time (ss_m40 the longest), about 12 minutes on two cores.

## 5. Whole `.ci/run`

The whole `.ci/run` of commit 696193a, from a fresh clone with an empty HOME and `CI=true`, pinned with `taskset -c 6,7`, took 2682 s (44.7 minutes) and ended with exit status 0 and `SIGNOFF PASS`, while the parts of section 2 ran on two other cores. No apt package was missing, so the install step did no work. The whole `.ci/run` of commit 68fd5e1, before the array, took 1853 s in the same set-up.

## 6. Crossing study

The crossing study adds tests/crossings_test.tcl to the `unit` part. Timed alone on commit 51079d6 with `/usr/bin/time` and `taskset -c 6,7`, it took 12.82 s at a peak of 79 MB, most of it two ngspice runs of the hold bench. The study itself runs outside CI. Its run on a copy of commit 51079d6, with six ngspice runs at a time on the 8-core machine while other work shared it, took 22.7 minutes, of which the array bench at 16 corners took 914 s and the scaled-wire array bench at 5 corners most of the rest. Its run on a copy of commit a827bad, with the amplifier at 2.30 µm and four ngspice runs at a time while CI and other work shared the machine, took 37.0 minutes, of which the array bench at 16 corners took 1495 s.

## 7. Spread prediction

The spread prediction of commit 0015739 adds a third circuit to every sweep deck (the access tables at a shifted gate and the pair table at a body bias), the `spread-test` and `spread-check` parts, and more work to `sense-test`. Timed on commit 0015739 with `/usr/bin/time` and `taskset -c 6,7`, the parts that changed took the times given in the following table.

| Part          | Before (section 2) | Commit 0015739 | Peak memory |
|---------------|--------------------|----------------|-------------|
| `sweep`       | 446.43 s           | 615.02 s       | 411 MB      |
| `sense-check` | 70.29 s            | 95.48 s        | 17 MB       |
| `sense-test`  | 168.03 s           | 270.05 s       | 133 MB      |
| `spread-test` | none               | 14.25 s        | 79 MB       |

Together they add 5.2 minutes to the 45.0 of section 2. `spread-check` reads the read bench's samples of the sign-off and makes no ngspice run; it was not timed alone.

## 8. Datasheet

The datasheet adds three suites and one reproduction check to `make test`. Timed alone on commit 278c0b9 with `/usr/bin/time` and `taskset -c 4,5`, while other work shared the machine, they took the times given in the following table.

| Part or suite                    | Where             | Wall time | Peak memory |
|----------------------------------|-------------------|-----------|-------------|
| tests/datasheet_test.tcl         | `unit`            | 0.21 s    | 8 MB        |
| tests/render_test.py             | `layout-test`     | 2.90 s    | 99 MB       |
| tests/curves_test.tcl            | `curves-test`     | 2.02 s    | 38 MB       |
| `olax datasheet` into build/     | `datasheet-check` | 9.87 s    | 99 MB       |

The datasheet's own run reruns the hold, read and write decks once each at their worst corners and draws 13 SVG figures and 3 pictures. The array bench's 605 waveform measures added no time that could be told from the machine's noise (376 s for one run at tt_27 with them and 414 s without, on the same two cores with other work running).

The whole `.ci/run` of commit 278c0b9, from a fresh clone with an empty HOME and `CI=true`, pinned with `taskset -c 6,7`, took 3054 s (50.9 minutes) and ended with exit status 0 and `SIGNOFF PASS`, while a four-core benchmark run shared the machine on other cores. Its sign-off spent 1214 s in the spec section and 94 s on the faults. The `.ci/run` of commit a827bad before it, with the crossing study and a second sign-off sharing the machine, failed at spread-check after 3310 s, on the locale fault that commit 278c0b9 mends.

## 9. Cost benchmark

The cost benchmark adds `cost-test` to `make test`: tests/cost_evolution_test.py, the unit cases of tests/cost_test.tcl, and the short form of the three searches (one sweep at tt_27 and two benches for the tool, 11 bench runs for the grid search and 9 for the optimiser, two at a time). Timed alone on commit c3aef2d with `/usr/bin/time` and `taskset -c 6,7`, while the full benchmark ran six ngspice runs at a time on six other cores, `make cost-test` took 189.96 s at a peak of 410 MB. Of the short form, the tool took 106.6 s (nearly all of it the sweep), the grid search 54.4 s and the optimiser 26.9 s. The full benchmark, `tclsh runs/cost.tcl run`, runs outside CI.

The whole `.ci/run` of commit c3aef2d, from a fresh clone with an empty HOME and `CI=true`, pinned with `taskset -c 6,7`, took 3327.53 s (55.5 minutes) and ended with exit status 0 and `SIGNOFF PASS`, while the full benchmark shared the machine on six other cores. It installed gnuplot-nox, which this machine lacked; SciPy was already in `PYTHON_EXE`, so its install step did no work.

The whole `.ci/run` of commit 9cfb609, the same way but with the machine otherwise idle, took 3931.91 s (65.5 minutes), over the 60-minute limit, and ended with exit status 0 and `SIGNOFF PASS`. Every part ran slower than in the run of c3aef2d (the sign-off's spec section 1525 s against 1355 s, its faults 114 s against 86 s), so the machine's speed moves the total by several minutes. Commit 1822a40 therefore runs parts of `make test` that are one ngspice run at a time for most of their length two at a time with `make -j2 --output-sync=target`: `bench-cost` runs `bench-test` beside `cost-test`, and `sweep-tests` runs `sense-test`, `second-sim` and `spread-test` side by side after the sweeps. Timed on commit 9cfb609's build with the same make commands, `/usr/bin/time` and `taskset -c 0,1`, while CI ran on two other cores, the pair took 290.37 s at a peak of 410 MB, where `bench-test` alone took 309.59 s (section 2) and `cost-test` alone 189.96 s, and the three took 260.10 s at a peak of 132 MB, where they had taken 270.05, 93.36 and 14.25 s one after the other (sections 2 and 7). The whole `.ci/run` of commit 1822a40 and of the commit after it that adds this paragraph are timed in the closing note of the cost benchmark's issue, because they ended after this paragraph was committed.
