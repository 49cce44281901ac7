# olax-ratio

olax-ratio sizes, draws and signs off a tunable 10-transistor SRAM bit cell and its latch-type sense amplifier on SKY130. The memory runs at 3.3 V on the thick-oxide devices `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` and must work from -40 to 150 °C. The cell is the tunable cell of the SiC SRAM dissertation (section 4.2), with two pull-ups per side (one on VDD, one on a second supply VDD2) and two access devices per side (on WL1 and WL2). Dropping VDD2 and raising WL2 during a write weakens the pull-up and strengthens the access path, so the cell ratio can be chosen for read stability and the pull-up ratio for writability.

## 1. Set-up

The flow needs the sky130A kit under `PDK_ROOT`, ngspice, Magic, Netgen, KLayout, Tcl 8.6 with tcllib, and the sign-off command `signoff`, which the project does not build. `.ci/run` installs the Debian packages that are missing and stops with a message when a kit tool is absent.

The two commands are given in the following table.

| Command | What it does |
|---|---|
| `make` | draws the layout from the committed sizes and runs `signoff run signoff/olax.toml` |
| `make test` | unit tests, layout, label test, the whole sign-off, then prints signoff/pending |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, which is the one list of what is not built or not met.

## 2. Bit cell

The ports of olax_bitcell are given in the following table.

| Port | Direction | Function |
|---|---|---|
| BL, BLB | inout | bitlines, vertical |
| WL1 | input | read and write wordline, horizontal |
| WL2 | input | write wordline, horizontal |
| VDD | supply | 3.3 V, n-well bias of all four PFETs |
| VDD2 | supply | second pull-up supply, one per row |
| VSS | supply | ground and p-substrate |

The devices are named after the dissertation's Fig. 13: XQ1L and XQ1R are the pull-downs, XQ2 the pull-ups on VDD, XQ3 the pull-ups on VDD2, XQ4 the access devices on WL1 and XQ5 those on WL2. The storage nodes are QL and QR. The sizes in use are those of design/olax_bitcell.sizes.tcl, a first sizing set by hand until the sizing tool exists.

The operating modes are given in the following table. Logic high is VDD.

| Mode | WL1 | WL2 | VDD2 | BL, BLB |
|---|---|---|---|---|
| Hold | 0 | 0 | VDD | precharged to VDD |
| Read | VDD | 0 | VDD | precharged, then floating |
| Write | VDD | VDD | 0 V, driven | data and its complement |

## 3. Specification

The specification is signoff/olax.limits.toml, an exact copy of the locked file. Its rows hold at the 15 corners (tt, ff, ss, sf and fs at -40, 27 and 150 °C) on the extracted netlist. `signoff run` judges them, and signoff/olax.toml lists the cells, benches, committed views and planted faults.

## 4. Benches

The benches are ngspice decks in benches/. Each prints its figures as `name = value`.

The hold bench traces both half-cells in the 45° rotated frame. A behavioural source drives one storage node so that QL - QR follows the swept abscissa, and the other node settles on its inverter, so both curves share each abscissa. The gap between the curves, divided by √2, is the side of a square. benches/snm.inc searches its largest value between consecutive crossings, and the smaller of the two lobes is the SNM. With fewer than three crossings the pair is monostable and the SNM is minus the largest gap of the wrong sign inside the supply square. A run whose sweep is incomplete or whose lobes have the wrong orientation prints an error and no figure.

## 5. Layout

layout/olax_bitcell.tcl is a Magic script, run without a GUI on the kit's rc file. It takes every W and L from the sizes file and writes build/layout/olax_bitcell.gds and build/lef/olax_bitcell.lef. The LEF is committed as lef/olax_bitcell.lef and the sign-off compares it with the rebuilt one.

## 6. Tests

| Suite | File | What it checks |
|---|---|---|
| snm | tests/snm_test.tcl | the hold bench on behavioural inverter pairs with hand-known SNM |
| sizes | tests/sizes_test.tcl | netlist sizes against the sizes file |
| labels | tests/labels_test.py | port labels and the QL and QR labels in the GDS |

A case that fails stays in and is listed as a `miss:` row of signoff/pending. A suite fails when a case fails that is not listed, or when a listed case passes.
