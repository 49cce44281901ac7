# Cost of the sizing against a full-butterfly search

The sizing claims to reach the bit cell of a full-butterfly search for a small part of its simulations. This report measures the claim on the L = 1.00 µm grid of design/olax.dict (9 pull-down, 12 pull-up and 2 access widths, 216 cells). `tclsh runs/cost.tcl run -workers 6` (runs/cost.tcl) ran the three searches one after the other on commit edcd5a2, with 6 ngspice runs at once, one thread each, and `tclsh runs/cost.tcl report` wrote this report from their results on commit 9305a4d. A counting ngspice placed first on PATH counted every ngspice run of a search, and the CPU seconds are those of the search's process and all its children, read from /proc/self/stat.

## 1. Searches side by side

The following table gives the cost and the choice of each search. A cell is given by its pull-down, pull-up and access widths (Q1 / Q2 / Q4, µm) at L = 1.00 µm. The own score is what the search ranked by: the tool's predicted score, and the simulated screen-corner score for the optimiser. The every-corner score is the least of the hold SNM, read SNM and write trip margins beyond target at all 15 corners, simulated on the schematic, with retention and leakage against their targets. The ratios give the tool's saving against each search.

| Search                         | ngspice runs | CPU s   | Wall s | Cell (µm)          | Own score (V)    | Every-corner score (V) | Runs, tool against it | CPU, tool against it |
|--------------------------------|--------------|---------|--------|--------------------|------------------|------------------------|-----------------------|----------------------|
| olax size from cold            | 21           | 1668.0  | 543.7  | 0.90 / 1.25 / 0.42 | 0.1448 predicted | 0.1449                 | -                     | -                    |
| full-butterfly grid search     | 3996         | 32161.0 | 5674.6 | 0.90 / 1.25 / 0.42 | 0.1449           | 0.1449                 | 190 x fewer           | 19 x fewer           |
| differential evolution (SciPy) | 891          | 6205.2  | 1144.3 | 1.50 / 2.00 / 0.50 | 0.1529 screen    | 0.1529                 | 42 x fewer            | 3.7 x fewer          |

The tool made 190 x fewer ngspice runs than the grid search and spent 19 x fewer CPU seconds, and made 42 x fewer runs than the optimiser and spent 3.7 x fewer CPU seconds.
The every-corner check of the three chosen cells took 65 ngspice runs after the searches, for the values that the grid search's own runs did not give under the same keys; they are charged to no search.

## 2. Tool

The tool's run is the 15 I-V sweeps, `olax size` with its predictions at every length of the grid, and its six short benches (the read and write benches at the three worst predicted corners of the chosen cell). Its predictions run in Tcl and start no ngspice. It made 21 ngspice runs, which is the hand count of 15 sweeps and 6 benches. Its predicted score of 0.1448 V for its cell lies 0.1 mV from the every-corner score simulated for the same cell.

## 3. Grid search

The grid search is the procedure of `olax size` with simulation in place of prediction. It ran the hold, read and write benches of every cell at the screen corners of design/olax.dict (11 runs a cell), which gave a best screen score of 0.1529 V. The cells screened within 10 mV of the best every-corner score went to all 15 corners with the retention and leakage benches, until no such cell was left, which took 30 cells to every corner. The best every-corner score is 0.1529 V (cell 1.50 / 2.00 / 0.50), and the rule of `olax size` (the smallest area within 10 mV of the best) chose cell 0.90 / 1.25 / 0.42 at 0.1449 V. It made 3996 ngspice runs, which is the hand count of 216 cells x 11 screen runs and 30 cells x 54 further runs at every corner.

## 4. Optimiser

The optimiser is SciPy's differential evolution on the integer indexes of the three widths, with seed 7, a population of 15, 10 generations after the first and no polishing, so it asks for at most 165 scores. Its score is the screen score of the grid search's rule, from its own simulations, with a cell that cannot be written scored at -1 V, and a cell already seen is not simulated again. It simulated 81 distinct cells and chose 1.50 / 2.00 / 0.50 at a screen score of 0.1529 V. Its first cell within 10 mV of the grid search's best screen score was number 3 of its log, after 33 runs (0.1433 V). It made 891 ngspice runs, which is the hand count of 81 cells x 11 screen runs. Of the grid's 216 cells, 30 screen within 10 mV of the best, so the optimiser cannot tell when it has reached one, and it runs to its limit of scores.

## 5. The tool's choice against the grid search's best

The tool's cell 0.90 / 1.25 / 0.42 scores 0.1449 V at every corner, within the tolerance of 10 mV of the grid search's best, 0.1529 V (cell 1.50 / 2.00 / 0.50), and meets retention and leakage. It is the cell that the grid search's own rule chose.
