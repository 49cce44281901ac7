# olax-ratio CI minutes

## 1. Run

Every part below was timed on one clean clone of commit 35ac9d0 with an empty HOME, pinned to two cores with `taskset -c 0,1` (nproc reports 2 inside the run). Wall time and peak resident memory were read with `/usr/bin/time -f "%e s %M kB"`, which gives the largest single process of a part. The machine has 8 cores, and the two pinned ones ran nothing else. CI must end within 60 minutes on two cores.

## 2. Parts of `make test`

Each part was run on its own, in test order, from an empty build/ folder. The simulator runs of each part are counted in the last column.

| Part          | What it runs                                              | Wall time | Minutes | Peak memory | ngspice runs |
|---------------|-----------------------------------------------------------|-----------|---------|-------------|--------------|
| `unit`        | SNM (13), sizes (6), dict (24) and engine (36) tests      | 5.38 s    | 0.09    | 14 MB       | 13           |
| `sweep`       | `olax sweep` at 15 corners, two at a time                 | 339.91 s  | 5.67    | 400 MB      | 15           |
| `size-check`  | `olax size` from the sweeps, compared with the sizes file | 81.77 s   | 1.36    | 22 MB       | 0            |
| `second-sim`  | second simulations (12)                                   | 92.48 s   | 1.54    | 79 MB       | 16           |
| `layout`      | Magic paints olax_bitcell, writes GDS and LEF             | 0.36 s    | 0.01    | 69 MB       | 0            |
| `layout-test` | labels (5) and layout script (6) tests                    | 2.69 s    | 0.04    | 77 MB       | 0            |
| `pending`     | prints signoff/pending                                    | 0.00 s    | 0.00    | 3 MB        | 0            |
| `signoff`     | `signoff run signoff/olax.toml`, all sections             | 20.50 s   | 0.34    | 410 MB      | its own      |

The parts add up to 543 s (9.05 minutes).

Each sweep deck holds 245 devices, whose 265 currents are swept over 133 × 133 points in one ngspice run. That run takes about 36 s on an idle core, and packing its 36 MB raw file into tables takes about 5 s more. The tables of all corners fill 525 MB under build/sweep. The sweep decks keep ngspice's default mode, because the hsa compatibility mode that `signoff` uses for its benches doubled the run time of a deck (65 s against 36 s, one deck timed both ways on one core).

`olax size` holds one corner's tables at a time and opens only those that a prediction needs, so its peak memory is 22 MB. It made the predictions of the search and then all five figures at every corner. Each of the 16 runs of the second simulations took about 5 s, and the ten retention runs took 61 s of that part's 92 s, as the times of their logs show.

The short benches of `olax size` were timed later, on the commit that adds them, with `make -o sweep size-check` from existing sweeps, pinned with `taskset -c 6,7` while other jobs ran on the other cores. The part took 72.4 and 67.8 s in two runs, against 86.0 and 85.1 s for commit c91766c, whose sizing code is that of the parent commit, timed the same way. It is shorter because `olax size` now keeps every prediction and no longer repeats those of the chosen cell for its final table. The six bench runs, repeated on their own at the same corners, took 34.9 s (4.9 to 6.6 s each), and one of them sets the part's peak memory of 79 MB.

The sections of the `signoff run`, as it printed them, are listed next. It rounds to whole seconds.

| Section | Items          | Seconds |
|---------|----------------|---------|
| lock    | 3              | 0       |
| rebuilt | 1              | 0       |
| lef     | 3              | 0       |
| pex     | 1              | 1       |
| lvs     | 1              | 1       |
| drc     | 1              | 4       |
| spec    | 9              | 11      |
| faults  | 2              | 9       |

The spec section runs the hold bench at all 15 corners on the extracted cell. Three of its nine items pass (hold_snm, area and the corner list). Its other six rows have no bench yet and are on the pending list, so this time will grow with the read, write, retention, leakage, array and sense benches.

## 3. Whole `.ci/run`

The whole `.ci/run` on the same commit, from a fresh clone with an empty HOME and `CI=true`, took 549.1 s (9.15 minutes) with a peak of 411 MB, and ended with exit status 0 and SIGNOFF OPEN. No apt package was missing, so the install step did no work. The sweeps take 62 % of that time.
