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

In the `signoff run` of the commit that added the layout, the hold SNM of the extracted cell ranged from 1.033 V (sf, 150 °C) to 1.258 V (fs, -40 °C) over the 15 corners, against the row's 0.9 V.

## 5. Layout

layout/olax_bitcell.tcl is a Magic script, run without a GUI on the kit's rc file by `make layout`. It takes every W and L from the sizes file and writes build/layout/olax_bitcell.gds and build/lef/olax_bitcell.lef. The LEF is committed as lef/olax_bitcell.lef, and the sign-off compares it with the rebuilt one, so a change to the sizes or the script must be followed by copying the new LEF.

The cell measures 6.70 × 5.56 µm (37.25 µm²). All ten devices are drawn on Magic's mv layers, so the thick-oxide marker covers each of them whole. From bottom to top the cell holds the two wordlines, the row of four access devices, the p-tap under the VSS rail, the two pull-downs, the VDD2 rail, the one p-diffusion strip of the four pull-ups, and the n-tap under the VDD rail. The n-well is tied to VDD and the substrate to VSS inside the cell, because the sign-off judges each cell alone. The cross-coupling runs on local interconnect.

The metal of each port is given in the following table. The y values are the rail edges from the LEF.

| Net | Layer | Direction | Position |
|---|---|---|---|
| WL1 | metal 1 | horizontal | y 0.125 to 0.355 µm |
| WL2 | metal 1 | horizontal | y 0.495 to 0.725 µm |
| VSS | metal 1 | horizontal | y 1.725 to 1.955 µm |
| VDD2 | metal 1 | horizontal | y 4.140 to 4.370 µm |
| VDD | metal 1 | horizontal | y 5.030 µm to the top edge |
| BL | metal 2 | vertical | x 0.315 to 0.635 µm |
| BLB | metal 2 | vertical | x 6.065 to 6.385 µm |

The cell abuts its mirror in both directions. The horizontal rails run across the whole width and join those of the neighbouring cell in the row, and the bitlines run the whole height. Of the horizontal rails only VDD reaches the top or bottom edge, at the top, where it is shared with the mirrored row. WL1 stays 0.125 µm inside the bottom edge, so the wordlines of mirrored rows are 0.25 µm apart and never merge, and VDD2 lies inside the cell. QL and QR carry plain labels on metal 1 pads above the VSS rail, so a bench reaches them by name under any layout fault. The tiled array olax_array8x8, which will prove abutment in the sign-off, is not built yet.

Two planted faults guard the layout. They are patches in tests/faults/ that the sign-off applies to a copy before `make layout`, as given in the following table.

| Fault | Change | Must fail |
|---|---|---|
| open_vdd2_strap | the contact from the VDD2 pull-up sources to the VDD2 rail removed | lvs |
| wordline_spacing | WL2 drawn 0.12 µm from WL1, under the 0.14 µm metal 1 spacing | drc |

## 6. Tests

| Suite | File | What it checks |
|---|---|---|
| snm | tests/snm_test.tcl | the hold bench on behavioural inverter pairs with hand-known SNM |
| sizes | tests/sizes_test.tcl | netlist sizes against the sizes file |
| labels | tests/labels_test.py | port labels and the QL and QR labels in the GDS |
| layout | tests/layout_test.py | the layout script stops on a size that is off the 5 nm grid, zero, garbled or missing |

A case that fails stays in and is listed as a `miss:` row of signoff/pending. A suite fails when a case fails that is not listed, or when a listed case passes.
