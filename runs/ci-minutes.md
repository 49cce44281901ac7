# olax-ratio CI minutes

## 1. Run

Every figure below comes from one clean clone of commit 405a3ab with an empty HOME, pinned to two cores with `taskset -c 0,1` (nproc reports 2 inside the run). Wall time and peak resident memory were read with `/usr/bin/time -f "%e s %M kB"`. The machine has 8 cores, of which only the two pinned ones were used. CI must end within 60 minutes on two cores.

## 2. Parts of `make test`

Each part was run on its own, in test order, from an empty build/ folder.

| Part          | What it runs                                          | Wall time | Minutes | Peak memory |
|---------------|-------------------------------------------------------|-----------|---------|-------------|
| `unit`        | SNM arithmetic (13) and sizes file (6) tests          | 2.13 s    | 0.04    | 11 MB       |
| `layout`      | Magic paints olax_bitcell, writes GDS and LEF         | 0.28 s    | 0.00    | 67 MB       |
| `layout-test` | labels (5) and layout script (6) tests                | 2.17 s    | 0.04    | 75 MB       |
| `pending`     | prints signoff/pending                                | 0.00 s    | 0.00    | 3 MB        |
| `signoff`     | `signoff run signoff/olax.toml`, all sections         | 11.85 s   | 0.20    | 401 MB      |

The sections of that `signoff run`, as it printed them, are listed next. It rounds to whole seconds.

| Section | Items          | Seconds |
|---------|----------------|---------|
| lock    | 3              | 0       |
| rebuilt | 1              | 0       |
| lef     | 3              | 0       |
| pex     | 1              | 0       |
| lvs     | 1              | 0       |
| drc     | 1              | 3       |
| spec    | 9              | 7       |
| faults  | 2              | 4       |

The spec section runs the hold bench at all 15 corners on the extracted cell. Three of its nine items pass (hold_snm, area and the corner list). Its other six rows have no bench yet and are on the pending list, so this time will grow with the read, write, retention, leakage, array and sense benches.

## 3. Whole `.ci/run`

The whole `.ci/run` on the same commit, from a fresh clone with an empty HOME and `CI=true`, took 16.6 s (0.28 minutes) with a peak of 401 MB, and ended with exit status 0 and SIGNOFF OPEN. No apt package was missing, so the install step did no work. A whole run of the earlier commit 7062ec0, without the layout script tests and under other load on the machine, took 25.5 s.
