# Cell sigma

Each cell below has its own section, written by `python -m swems.cell.report CELL`, and the playback of every cell comes last, written by `python -m swems.cell.report --playback`. Each section names the runs that made its figures.

## sky130_fd_sc_hd__nor3_2

Each arc of sky130_fd_sc_hd__nor3_2 is propagated by first-order sensitivity. Every transistor takes the switching set of its flavour and geometry, a gate source at the kit's threshold sigma with the drain share that follows it, and each node of the arc's index runs one nominal copy and two copies per transistor at plus and minus one sigma, 25 copies in one deck for each output edge. The sigma of a table entry is the root-sum-square of the half differences. The index runs in equal ratios over the kit's own range for the cell, with points added where the tables bend, and the tables are read back by bilinear interpolation.

The judge is signoff's 200-sample mismatch Monte Carlo of the kit's schematic netlist, which has no layout parasitics, at three points per arc: a node of the grid (p0), a point a third of the way through the second interval of both axes (p1) and one five sixths of the way through the last interval of both axes (p2), in log terms, where refinement never puts a node. Delay and transition sigma must come within 15% or 0.2 ps of it, the larger. The band of a 200-sample SD is about plus or minus 10% at 95%, so the z-score (error over the SD's standard error) is shown beside each error. Each error is split at a stand-in run at the point itself: interpolation is the table against that run, and the rest is that run against the Monte Carlo. The two parts multiply, so (1 + error) is (1 + interpolation) times (1 + rest).

Sensitivity records: swems cell sky130_fd_sc_hd__nor3_2 --cards cards --refine (ngspice 45). Validation: signoff 1.6c run of the nor3_2 part of signoff/release.toml of 9283aab (written into build/probe/release_nor3_2.toml by the same function of swems.signoff_config, --only spec,goals), goals 33 of 33, on the records of swems cell sky130_fd_sc_hd__nor3_2 --refine at the code of 9283aab before its commit; every figure equals that of the first run of the same deck, made while the three last-interval fall_transition figures still had their bound.

CI builds the tables of A_Y of sky130_fd_sc_hd__nor3_2 afresh, on the switching sets that it has just refitted or copied, at the nodes of the committed index that the readings at the validation points take (`swems cell --validation-nodes`), which read there as the whole index does. It runs the arc's validation rows, and `signoff/release.toml` holds every arc. The README gives what CI's run took and what the arc's tables took of it.

### Index

Each arc's index starts from the named 5 by 5 grid. The ratio middle of every grid cell is run like a node, and where the bilinear reading of the cell's four corners misses that run by more than the trigger (2.5% or 1 ps on nominal delay and slew, 2% or 0.05 ps on their sigma, the larger in each), both axes gain the middles of that cell's intervals. The new rows and columns are run with the middles of the cells they make. Refinement stops after 2 rounds or at 9 points an axis, and the index is committed in the cell description, so a later run takes its nodes alone.

| arc | index_1 (ns) | index_2 (pF) | round gains | points run | decks | CPU (s) |
|---|---|---|---|---|---|---|
| A_Y | 0.01, 0.01871, 0.035, 0.06535, 0.122, 0.2288, 0.429, 0.8022, 1.5 | 0.0005, 0.0009618, 0.00185, 0.003557, 0.00684, 0.01315, 0.0253, 0.04835, 0.0924 | 1: 4 slews, 4 loads (15 of 16 middles past); 2: 0 slews, 0 loads (45 of 64 middles past) | 147 | 294 | 2173 |
| B_Y | 0.01, 0.01871, 0.035, 0.06535, 0.122, 0.2288, 0.429, 0.8022, 1.5 | 0.0005, 0.0009618, 0.00185, 0.003557, 0.00684, 0.01315, 0.0253, 0.04835, 0.0924 | 1: 4 slews, 4 loads (15 of 16 middles past); 2: 0 slews, 0 loads (44 of 64 middles past) | 147 | 294 | 2052 |
| C_Y | 0.01, 0.01871, 0.035, 0.06535, 0.122, 0.2288, 0.429, 0.8022, 1.5 | 0.0005, 0.0009618, 0.00185, 0.003557, 0.00684, 0.01315, 0.0253, 0.04835, 0.0924 | 1: 4 slews, 4 loads (14 of 16 middles past); 2: 0 slews, 0 loads (44 of 64 middles past) | 147 | 294 | 2391 |

The worst middle of each table on the final index, as the bilinear reading against the run at the middle and as a share of the trigger. A table still past its trigger is written as it is. The middles steer the index and are no verdict, because signoff judges the nominal tables and its Monte Carlo the sigma. The last column sets the sigma middle's error against the validation's bound of 15% or 0.2 ps, which the table alone uses up where it passes 1.

| arc | table | nominal at | nominal error | of trigger | sigma at | sigma error | of trigger | of the validation bound |
|---|---|---|---|---|---|---|---|---|
| A_Y | cell_rise | (1.097 ns, 0.004933 pF) | -1.2% | 0.48 | (0.3133 ns, 0.009484 pF) | +3.2% | 1.62 | 0.22 |
| A_Y | cell_fall | (1.097 ns, 0.0006935 pF) | -4.7% | 1.87 | (0.08929 ns, 0.01824 pF) | +7.9% | 3.44 | 0.52 |
| A_Y | rise_transition | (1.097 ns, 0.03498 pF) | +0.9% | 0.36 | (0.08929 ns, 0.009484 pF) | +12.1% | 3.88 | 0.81 |
| A_Y | fall_transition | (0.08929 ns, 0.01824 pF) | +2.0% | 0.79 | (0.5866 ns, 0.06684 pF) | +81.3% | 11.74 | 2.93 |
| B_Y | cell_rise | (1.097 ns, 0.009484 pF) | -1.5% | 0.60 | (0.3133 ns, 0.009484 pF) | +5.3% | 2.63 | 0.35 |
| B_Y | cell_fall | (1.097 ns, 0.001334 pF) | -6.4% | 2.51 | (0.08929 ns, 0.01824 pF) | +8.0% | 3.43 | 0.54 |
| B_Y | rise_transition | (1.097 ns, 0.0006935 pF) | -1.5% | 0.60 | (1.097 ns, 0.004933 pF) | +35.7% | 10.50 | 2.38 |
| B_Y | fall_transition | (0.08929 ns, 0.01824 pF) | +2.1% | 0.85 | (0.5866 ns, 0.06684 pF) | +48.3% | 7.82 | 1.96 |
| C_Y | cell_rise | (1.097 ns, 0.01824 pF) | -2.0% | 0.79 | (0.3133 ns, 0.009484 pF) | +8.5% | 4.24 | 0.57 |
| C_Y | cell_fall | (1.097 ns, 0.004933 pF) | -7.8% | 3.12 | (0.08929 ns, 0.01824 pF) | +6.3% | 2.65 | 0.42 |
| C_Y | rise_transition | (0.1671 ns, 0.0006935 pF) | -3.5% | 1.39 | (1.097 ns, 0.01824 pF) | +18.8% | 9.40 | 1.25 |
| C_Y | fall_transition | (0.08929 ns, 0.01824 pF) | +2.1% | 0.84 | (0.3133 ns, 0.06684 pF) | +35.0% | 12.27 | 2.33 |

### Validation

| arc | point | table | predicted (ps) | stand-in at the point (ps) | Monte Carlo (ps) | 95% band (ps) | error | interpolation | rest | of bound | z | mean shift (ps) | nominal table |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A_Y | p0 (0.122 ns, 0.00684 pF) | cell_rise | 1.857 | 1.857 | 2.049 | 1.87 to 2.27 | -9.4% | -0.0% | -9.4% | 0.63 | -1.9 | 0.0361 ± 0.28 | -0.0% |
| A_Y | p0 (0.122 ns, 0.00684 pF) | rise_transition | 1.254 | 1.254 | 1.416 | 1.29 to 1.57 | -11.5% | +0.0% | -11.5% | 0.76 | -2.3 | 0.138 ± 0.2 | +0.0% |
| A_Y | p0 (0.122 ns, 0.00684 pF) | cell_fall | 2.804 | 2.804 | 2.83 | 2.58 to 3.14 | -0.9% | -0.0% | -0.9% | 0.06 | -0.2 | -0.047 ± 0.39 | -0.0% |
| A_Y | p0 (0.122 ns, 0.00684 pF) | fall_transition | 0.07863 | 0.07863 | 0.1153 | 0.105 to 0.128 | -31.8% | -0.0% | -31.8% | 0.18 | -6.3 | 0.0169 ± 0.016 | +0.2% |
| A_Y | p1 (0.0531 ns, 0.00286 pF) | cell_rise | 1.095 | 1.112 | 0.9702 | 0.883 to 1.08 | +12.9% | -1.5% | +14.6% | 0.63 | +2.6 | 0.0938 ± 0.13 | -0.0% |
| A_Y | p1 (0.0531 ns, 0.00286 pF) | rise_transition | 0.7127 | 0.7247 | 0.637 | 0.58 to 0.706 | +11.9% | -1.7% | +13.8% | 0.38 | +2.4 | 0.0792 ± 0.088 | +0.1% |
| A_Y | p1 (0.0531 ns, 0.00286 pF) | cell_fall | 1.259 | 1.269 | 1.244 | 1.13 to 1.38 | +1.3% | -0.7% | +2.0% | 0.08 | +0.3 | 0.0709 ± 0.17 | -1.5% |
| A_Y | p1 (0.0531 ns, 0.00286 pF) | fall_transition | 0.1313 | 0.05528 | 0.05747 | 0.0523 to 0.0637 | +128.5% | +137.6% | -3.8% | 0.37 | +25.6 | -0.0114 ± 0.008 | -0.1% |
| A_Y | p2 (1.217 ns, 0.0744 pF) | cell_rise | 14.56 | 14.26 | 16.03 | 14.6 to 17.8 | -9.2% | +2.1% | -11.0% | 0.61 | -1.8 | -0.991 ± 2.2 | -0.1% |
| A_Y | p2 (1.217 ns, 0.0744 pF) | rise_transition | 11.48 | 11.54 | 12.59 | 11.5 to 14 | -8.8% | -0.5% | -8.3% | 0.59 | -1.8 | -0.4 ± 1.7 | +0.6% |
| A_Y | p2 (1.217 ns, 0.0744 pF) | cell_fall | 26.73 | 26.85 | 29.69 | 27 to 32.9 | -10.0% | -0.4% | -9.6% | 0.66 | -2.0 | -4.47 ± 4.1 | -2.7% |
| A_Y | p2 (1.217 ns, 0.0744 pF) | fall_transition | 1.269 | 1.205 | 1.529 | 1.39 to 1.7 | -17.0% | +5.3% | -21.2% | 1.13 (miss) | -3.4 | 0.275 ± 0.21 | -1.7% |
| B_Y | p0 (0.122 ns, 0.00684 pF) | cell_rise | 1.787 | 1.787 | 1.765 | 1.61 to 1.96 | +1.2% | +0.0% | +1.2% | 0.08 | +0.2 | -0.151 ± 0.24 | -0.0% |
| B_Y | p0 (0.122 ns, 0.00684 pF) | rise_transition | 1.308 | 1.308 | 1.325 | 1.21 to 1.47 | -1.3% | -0.0% | -1.3% | 0.09 | -0.3 | -0.00553 ± 0.18 | +0.1% |
| B_Y | p0 (0.122 ns, 0.00684 pF) | cell_fall | 2.775 | 2.775 | 2.486 | 2.26 to 2.76 | +11.6% | -0.0% | +11.6% | 0.77 | +2.3 | -0.294 ± 0.34 | -0.0% |
| B_Y | p0 (0.122 ns, 0.00684 pF) | fall_transition | 0.0924 | 0.0924 | 0.1113 | 0.101 to 0.123 | -17.0% | +0.0% | -17.0% | 0.09 | -3.4 | 0.0277 ± 0.015 | +0.0% |
| B_Y | p1 (0.0531 ns, 0.00286 pF) | cell_rise | 1.021 | 1.014 | 1.095 | 0.997 to 1.21 | -6.7% | +0.8% | -7.4% | 0.37 | -1.3 | 0.075 ± 0.15 | -0.0% |
| B_Y | p1 (0.0531 ns, 0.00286 pF) | rise_transition | 0.739 | 0.6612 | 0.7825 | 0.713 to 0.868 | -5.5% | +11.8% | -15.5% | 0.22 | -1.1 | 0.0613 ± 0.11 | +0.2% |
| B_Y | p1 (0.0531 ns, 0.00286 pF) | cell_fall | 1.242 | 1.249 | 1.252 | 1.14 to 1.39 | -0.8% | -0.5% | -0.3% | 0.05 | -0.2 | 0.0346 ± 0.17 | -1.5% |
| B_Y | p1 (0.0531 ns, 0.00286 pF) | fall_transition | 0.1027 | 0.03981 | 0.05289 | 0.0482 to 0.0586 | +94.2% | +158.0% | -24.7% | 0.25 | +18.8 | -0.00963 ± 0.0073 | -0.4% |
| B_Y | p2 (1.217 ns, 0.0744 pF) | cell_rise | 14.37 | 14.1 | 14.36 | 13.1 to 15.9 | +0.1% | +1.9% | -1.8% | 0.00 | +0.0 | 0.661 ± 2 | -0.1% |
| B_Y | p2 (1.217 ns, 0.0744 pF) | rise_transition | 11.24 | 11.3 | 11.44 | 10.4 to 12.7 | -1.7% | -0.5% | -1.3% | 0.12 | -0.3 | 1.3 ± 1.6 | +0.9% |
| B_Y | p2 (1.217 ns, 0.0744 pF) | cell_fall | 26.7 | 26.76 | 24.85 | 22.6 to 27.6 | +7.4% | -0.2% | +7.7% | 0.49 | +1.5 | 2.75 ± 3.4 | -2.8% |
| B_Y | p2 (1.217 ns, 0.0744 pF) | fall_transition | 1.245 | 1.289 | 1.411 | 1.28 to 1.56 | -11.7% | -3.4% | -8.6% | 0.78 | -2.3 | 0.668 ± 0.2 | -1.7% |
| C_Y | p0 (0.122 ns, 0.00684 pF) | cell_rise | 1.695 | 1.695 | 1.801 | 1.64 to 2 | -5.9% | +0.0% | -5.9% | 0.39 | -1.2 | -0.127 ± 0.25 | +0.0% |
| C_Y | p0 (0.122 ns, 0.00684 pF) | rise_transition | 1.307 | 1.307 | 1.422 | 1.29 to 1.58 | -8.0% | -0.0% | -8.0% | 0.54 | -1.6 | -0.18 ± 0.2 | +0.0% |
| C_Y | p0 (0.122 ns, 0.00684 pF) | cell_fall | 2.707 | 2.707 | 2.674 | 2.43 to 2.97 | +1.2% | -0.0% | +1.2% | 0.08 | +0.2 | -0.0766 ± 0.37 | -0.1% |
| C_Y | p0 (0.122 ns, 0.00684 pF) | fall_transition | 0.05984 | 0.05984 | 0.1219 | 0.111 to 0.135 | -50.9% | +0.0% | -50.9% | 0.31 | -10.2 | 0.0599 ± 0.017 | +0.2% |
| C_Y | p1 (0.0531 ns, 0.00286 pF) | cell_rise | 0.9754 | 0.9987 | 1.05 | 0.956 to 1.16 | -7.1% | -2.3% | -4.9% | 0.37 | -1.4 | 0.0137 ± 0.15 | +0.3% |
| C_Y | p1 (0.0531 ns, 0.00286 pF) | rise_transition | 0.7342 | 0.6867 | 0.7937 | 0.723 to 0.88 | -7.5% | +6.9% | -13.5% | 0.30 | -1.5 | 0.0709 ± 0.11 | +0.0% |
| C_Y | p1 (0.0531 ns, 0.00286 pF) | cell_fall | 1.196 | 1.206 | 1.119 | 1.02 to 1.24 | +6.8% | -0.8% | +7.7% | 0.38 | +1.4 | 0.0805 ± 0.16 | -1.7% |
| C_Y | p1 (0.0531 ns, 0.00286 pF) | fall_transition | 0.05275 | 0.05106 | 0.04933 | 0.0449 to 0.0547 | +6.9% | +3.3% | +3.5% | 0.02 | +1.4 | 0.0256 ± 0.0068 | -0.9% |
| C_Y | p2 (1.217 ns, 0.0744 pF) | cell_rise | 14.34 | 14.2 | 14.59 | 13.3 to 16.2 | -1.8% | +1.0% | -2.7% | 0.12 | -0.4 | 0.973 ± 2 | +0.1% |
| C_Y | p2 (1.217 ns, 0.0744 pF) | rise_transition | 10.77 | 10.73 | 11.05 | 10.1 to 12.3 | -2.6% | +0.3% | -2.9% | 0.17 | -0.5 | 1.27 ± 1.5 | +1.3% |
| C_Y | p2 (1.217 ns, 0.0744 pF) | cell_fall | 26.6 | 26.72 | 26.28 | 23.9 to 29.1 | +1.2% | -0.5% | +1.7% | 0.08 | +0.2 | -1.07 ± 3.6 | -2.9% |
| C_Y | p2 (1.217 ns, 0.0744 pF) | fall_transition | 1.315 | 1.3 | 1.449 | 1.32 to 1.61 | -9.3% | +1.2% | -10.3% | 0.62 | -1.8 | 0.442 ± 0.2 | -1.7% |

The mean shift is the Monte Carlo mean less signoff's nominal run of the same deck, with its 95% band. The last column is the nominal table's interpolated value against that nominal run.

Arcs with a sigma past its bound in this run, each with the figure furthest past it: A_Y (p2 fall_transition -17.0%).

Arcs that the release left out of a Liberty's tables (`signoff/pending`). The figures named are reported without a bound until they pass, and the arc's other figures keep theirs.

| arc | measured |
|---|---|
| A_Y | a_y_p2_fall_transition 1.269 ps against 1.529 ps from the 200-sample Monte Carlo of the release deck (-17.0%, 1.13 of its bound); the stand-in run at the point gives 1.205 ps, so the table adds +5.3% and the first-order stand-in -21.2% |
| B_Y | b_y_p2_fall_transition 1.245 ps against 1.411 ps from the release deck (-11.7%, 0.78 of its bound) and 1.507 ps from a deck without A to Y (-17.4%, 1.16); the stand-in run at the point gives 1.289 ps |
| C_Y | c_y_p2_fall_transition 1.315 ps against 1.449 ps from the release deck (-9.3%, 0.62 of its bound) and 1.561 ps from a deck without A to Y (-15.8%, 1.05); the stand-in run at the point gives 1.300 ps |

### Transistors that drive the spread

Share of each transistor in the variance at the grid point p0, largest first, with every share of 5% or more.

| arc | table | shares |
|---|---|---|
| A_Y | cell_rise | X6 29%, X2 25%, X1 18%, X10 17%, X3 6%, X5 5% |
| A_Y | cell_fall | X7 50%, X8 49% |
| A_Y | rise_transition | X10 19%, X1 19%, X5 18%, X3 18%, X2 13%, X6 12% |
| A_Y | fall_transition | X10 38%, X1 27%, X7 19%, X8 15% |
| B_Y | cell_rise | X3 30%, X5 26%, X1 18%, X10 17% |
| B_Y | cell_fall | X4 50%, X0 49% |
| B_Y | rise_transition | X10 20%, X1 19%, X5 17%, X3 17%, X2 13%, X6 13% |
| B_Y | fall_transition | X4 34%, X0 29%, X10 20%, X1 15% |
| C_Y | cell_rise | X1 45%, X10 43% |
| C_Y | cell_fall | X11 51%, X9 49% |
| C_Y | rise_transition | X10 20%, X1 20%, X5 18%, X3 18%, X2 12%, X6 12% |
| C_Y | fall_transition | X11 45%, X9 36%, X10 12%, X1 6% |

### Cost against the brute force

Both sides of each row ran afresh in one command, with no cache, on the nodes of one arc's index as it stood then. The brute force is the kit's own mismatch Monte Carlo with a fresh parse of the kit's library for every sample.

| arc | sensitivity decks | copies | CPU (s) | Monte Carlo decks | copies | CPU (s) | ratio | run |
|---|---|---|---|---|---|---|---|---|
| B_Y | 162 | 4050 | 1444 | 200 | 32400 | 22657 | 15.7 | `swems cell-cost sky130_fd_sc_hd__nor3_2 --arcs B_Y --samples 200` |

### Sigma tables

A_Y cell_rise sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.0005 | 0.0009618 | 0.00185 | 0.003557 | 0.00684 | 0.01315 | 0.0253 | 0.04835 | 0.0924 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.732 | 0.754 | 0.896 | 1.1 | 1.55 | 2.4 | 3.98 | 7.04 | 12.9 |
| 0.01871 | 0.703 | 0.751 | 0.9 | 1.09 | 1.57 | 2.37 | 4 | 7.05 | 12.9 |
| 0.035 | 0.716 | 0.801 | 0.897 | 1.13 | 1.57 | 2.42 | 4 | 7.05 | 12.9 |
| 0.06535 | 0.843 | 0.903 | 1 | 1.23 | 1.66 | 2.45 | 4.05 | 7.1 | 12.9 |
| 0.122 | 1.15 | 1.23 | 1.29 | 1.47 | 1.86 | 2.62 | 4.21 | 7.22 | 13 |
| 0.2288 | 2.02 | 2.02 | 2.06 | 2.13 | 2.36 | 3.04 | 4.53 | 7.5 | 13.2 |
| 0.429 | 3.62 | 3.63 | 3.65 | 3.69 | 3.81 | 4.09 | 5.35 | 8.12 | 13.7 |
| 0.8022 | 6.59 | 6.61 | 6.62 | 6.64 | 6.7 | 6.87 | 7.44 | 9.56 | 14.8 |
| 1.5 | 11.6 | 11.7 | 11.7 | 11.7 | 11.9 | 12.1 | 12.4 | 13.5 | 17.5 |

A_Y cell_fall sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.0005 | 0.0009618 | 0.00185 | 0.003557 | 0.00684 | 0.01315 | 0.0253 | 0.04835 | 0.0924 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.454 | 0.493 | 0.562 | 0.678 | 0.874 | 1.22 | 1.83 | 2.97 | 5.12 |
| 0.01871 | 0.497 | 0.539 | 0.617 | 0.74 | 0.946 | 1.3 | 1.92 | 3.05 | 5.22 |
| 0.035 | 0.847 | 0.834 | 0.853 | 0.846 | 1.07 | 1.44 | 2.07 | 3.22 | 5.37 |
| 0.06535 | 1.51 | 1.55 | 1.54 | 1.54 | 1.55 | 1.69 | 2.36 | 3.51 | 5.68 |
| 0.122 | 2.75 | 2.75 | 2.75 | 2.78 | 2.8 | 2.85 | 2.93 | 4.07 | 6.25 |
| 0.2288 | 4.95 | 5.06 | 5.07 | 5.05 | 5.11 | 5.17 | 5.25 | 5.39 | 7.3 |
| 0.429 | 9.15 | 9.09 | 9.11 | 9.19 | 9.29 | 9.39 | 9.59 | 9.79 | 10 |
| 0.8022 | 16.4 | 16.4 | 16.4 | 16.6 | 16.8 | 17.1 | 17.4 | 17.7 | 18.1 |
| 1.5 | 29 | 29.2 | 29.2 | 29.6 | 30.1 | 30.8 | 31.6 | 32.3 | 33 |

A_Y rise_transition sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.0005 | 0.0009618 | 0.00185 | 0.003557 | 0.00684 | 0.01315 | 0.0253 | 0.04835 | 0.0924 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.482 | 0.496 | 0.53 | 0.911 | 1.3 | 2.21 | 4.11 | 7.93 | 15 |
| 0.01871 | 0.461 | 0.464 | 0.538 | 0.907 | 1.32 | 2.45 | 4.28 | 7.94 | 15 |
| 0.035 | 0.352 | 0.434 | 0.561 | 0.901 | 1.3 | 2.23 | 4.14 | 7.98 | 15 |
| 0.06535 | 0.429 | 0.485 | 0.554 | 0.766 | 1.36 | 2.47 | 4.12 | 7.98 | 15 |
| 0.122 | 0.307 | 0.366 | 0.483 | 0.759 | 1.25 | 2.48 | 4.23 | 8.03 | 15 |
| 0.2288 | 0.3 | 0.329 | 0.371 | 0.587 | 1.1 | 2.46 | 4.24 | 7.92 | 15 |
| 0.429 | 0.428 | 0.399 | 0.369 | 0.538 | 0.938 | 2 | 4.15 | 7.84 | 15 |
| 0.8022 | 0.766 | 0.656 | 0.612 | 0.475 | 0.793 | 1.73 | 3.72 | 7.63 | 15 |
| 1.5 | 1.36 | 1.26 | 1.11 | 1.02 | 0.895 | 1.27 | 3.08 | 6.66 | 14.2 |

A_Y fall_transition sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.0005 | 0.0009618 | 0.00185 | 0.003557 | 0.00684 | 0.01315 | 0.0253 | 0.04835 | 0.0924 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.396 | 0.451 | 0.516 | 0.616 | 0.834 | 1.24 | 2.02 | 3.51 | 6.44 |
| 0.01871 | 0.197 | 0.27 | 0.382 | 0.557 | 0.842 | 1.23 | 2 | 3.5 | 6.38 |
| 0.035 | 0.0445 | 0.0424 | 0.0946 | 0.343 | 0.631 | 1.2 | 2 | 3.51 | 6.42 |
| 0.06535 | 0.0634 | 0.0766 | 0.0593 | 0.0552 | 0.208 | 0.815 | 1.9 | 3.5 | 6.35 |
| 0.122 | 0.0922 | 0.0945 | 0.0782 | 0.0917 | 0.0786 | 0.165 | 1.05 | 2.95 | 6.44 |
| 0.2288 | 0.151 | 0.151 | 0.146 | 0.135 | 0.157 | 0.157 | 0.486 | 1.56 | 5.41 |
| 0.429 | 0.241 | 0.234 | 0.2 | 0.223 | 0.223 | 0.3 | 0.62 | 0.539 | 2.96 |
| 0.8022 | 0.445 | 0.452 | 0.394 | 0.448 | 0.441 | 0.571 | 0.657 | 0.834 | 1.15 |
| 1.5 | 0.805 | 0.814 | 0.919 | 0.987 | 1.12 | 1.24 | 1.32 | 1.35 | 1.5 |

B_Y cell_rise sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.0005 | 0.0009618 | 0.00185 | 0.003557 | 0.00684 | 0.01315 | 0.0253 | 0.04835 | 0.0924 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.632 | 0.707 | 0.823 | 1.08 | 1.51 | 2.37 | 3.98 | 7.02 | 12.8 |
| 0.01871 | 0.626 | 0.7 | 0.819 | 1.08 | 1.53 | 2.35 | 3.96 | 7.03 | 12.8 |
| 0.035 | 0.657 | 0.712 | 0.837 | 1.08 | 1.52 | 2.39 | 3.97 | 7.03 | 12.9 |
| 0.06535 | 0.752 | 0.808 | 0.918 | 1.14 | 1.61 | 2.42 | 4.03 | 7.11 | 12.9 |
| 0.122 | 1.08 | 1.12 | 1.18 | 1.37 | 1.79 | 2.57 | 4.17 | 7.19 | 13 |
| 0.2288 | 2.01 | 2.03 | 2.06 | 2.12 | 2.22 | 2.98 | 4.48 | 7.43 | 13.2 |
| 0.429 | 3.6 | 3.62 | 3.65 | 3.67 | 3.75 | 3.9 | 5.2 | 8.02 | 13.7 |
| 0.8022 | 6.18 | 6.26 | 6.38 | 6.49 | 6.57 | 6.74 | 7.21 | 9.39 | 14.7 |
| 1.5 | 13.3 | 12.9 | 12.4 | 11.9 | 11.7 | 11.8 | 12.2 | 13.1 | 17.3 |

B_Y cell_fall sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.0005 | 0.0009618 | 0.00185 | 0.003557 | 0.00684 | 0.01315 | 0.0253 | 0.04835 | 0.0924 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.466 | 0.496 | 0.542 | 0.634 | 0.799 | 1.11 | 1.71 | 2.83 | 5 |
| 0.01871 | 0.521 | 0.555 | 0.612 | 0.712 | 0.883 | 1.2 | 1.8 | 2.93 | 5.07 |
| 0.035 | 0.839 | 0.839 | 0.848 | 0.837 | 1.03 | 1.36 | 1.96 | 3.09 | 5.23 |
| 0.06535 | 1.49 | 1.49 | 1.51 | 1.52 | 1.54 | 1.63 | 2.26 | 3.4 | 5.55 |
| 0.122 | 2.7 | 2.7 | 2.71 | 2.74 | 2.77 | 2.83 | 2.91 | 3.95 | 6.12 |
| 0.2288 | 4.84 | 4.9 | 4.94 | 4.98 | 5.02 | 5.12 | 5.24 | 5.39 | 7.18 |
| 0.429 | 8.81 | 8.89 | 8.96 | 9.06 | 9.18 | 9.3 | 9.51 | 9.73 | 10 |
| 0.8022 | 15.9 | 16 | 16 | 16.2 | 16.5 | 16.9 | 17.3 | 17.7 | 18.1 |
| 1.5 | 28.4 | 28.3 | 28.7 | 29 | 29.6 | 30.4 | 31.4 | 32.2 | 33 |

B_Y rise_transition sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.0005 | 0.0009618 | 0.00185 | 0.003557 | 0.00684 | 0.01315 | 0.0253 | 0.04835 | 0.0924 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.358 | 0.481 | 0.538 | 0.793 | 1.39 | 2.15 | 4.24 | 7.94 | 15 |
| 0.01871 | 0.378 | 0.476 | 0.604 | 0.757 | 1.31 | 2.49 | 4.14 | 7.9 | 15 |
| 0.035 | 0.407 | 0.46 | 0.574 | 0.908 | 1.26 | 2.25 | 4.13 | 8.03 | 15 |
| 0.06535 | 0.403 | 0.444 | 0.549 | 0.833 | 1.34 | 2.5 | 4.15 | 7.85 | 15 |
| 0.122 | 0.318 | 0.278 | 0.48 | 0.696 | 1.31 | 2.41 | 4.3 | 8.01 | 15 |
| 0.2288 | 0.354 | 0.37 | 0.385 | 0.609 | 1.02 | 2.16 | 4.39 | 8.02 | 15 |
| 0.429 | 0.497 | 0.472 | 0.394 | 0.539 | 0.808 | 1.89 | 4.07 | 7.83 | 15 |
| 0.8022 | 0.92 | 0.878 | 0.853 | 0.807 | 0.858 | 1.27 | 3.41 | 7.5 | 15 |
| 1.5 | 3.93 | 3.82 | 3.81 | 3.77 | 3.34 | 2.34 | 2.7 | 6.14 | 14 |

B_Y fall_transition sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.0005 | 0.0009618 | 0.00185 | 0.003557 | 0.00684 | 0.01315 | 0.0253 | 0.04835 | 0.0924 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.275 | 0.306 | 0.351 | 0.471 | 0.678 | 1.09 | 1.88 | 3.43 | 6.29 |
| 0.01871 | 0.189 | 0.228 | 0.325 | 0.485 | 0.681 | 1.09 | 1.88 | 3.4 | 6.27 |
| 0.035 | 0.0403 | 0.0374 | 0.0767 | 0.216 | 0.504 | 1.02 | 1.89 | 3.39 | 6.28 |
| 0.06535 | 0.0573 | 0.0684 | 0.0469 | 0.077 | 0.101 | 0.694 | 1.69 | 3.4 | 6.32 |
| 0.122 | 0.0753 | 0.0773 | 0.102 | 0.144 | 0.0924 | 0.223 | 0.865 | 3.05 | 6.27 |
| 0.2288 | 0.181 | 0.17 | 0.14 | 0.19 | 0.166 | 0.143 | 0.499 | 1.6 | 5.2 |
| 0.429 | 0.327 | 0.291 | 0.329 | 0.326 | 0.229 | 0.382 | 0.19 | 0.429 | 2.88 |
| 0.8022 | 0.625 | 0.57 | 0.702 | 0.738 | 0.714 | 0.702 | 0.594 | 0.729 | 1.02 |
| 1.5 | 1.03 | 1.17 | 1.11 | 1.22 | 1.36 | 1.44 | 1.42 | 1.37 | 1.55 |

C_Y cell_rise sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.0005 | 0.0009618 | 0.00185 | 0.003557 | 0.00684 | 0.01315 | 0.0253 | 0.04835 | 0.0924 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.561 | 0.626 | 0.759 | 0.985 | 1.43 | 2.3 | 3.88 | 6.92 | 12.7 |
| 0.01871 | 0.583 | 0.633 | 0.766 | 0.994 | 1.45 | 2.28 | 3.87 | 6.95 | 12.7 |
| 0.035 | 0.582 | 0.666 | 0.819 | 1.04 | 1.48 | 2.29 | 3.94 | 6.98 | 12.8 |
| 0.06535 | 0.657 | 0.731 | 0.847 | 1.09 | 1.56 | 2.37 | 3.98 | 7.04 | 12.9 |
| 0.122 | 1.03 | 1.03 | 1.03 | 1.25 | 1.69 | 2.54 | 4.15 | 7.2 | 13 |
| 0.2288 | 1.87 | 1.83 | 1.81 | 1.88 | 2.03 | 2.9 | 4.47 | 7.52 | 13.4 |
| 0.429 | 3.35 | 3.42 | 3.46 | 3.34 | 3.44 | 3.55 | 5.14 | 8.16 | 14 |
| 0.8022 | 7.09 | 6.84 | 6.7 | 6.4 | 6.22 | 6.38 | 6.61 | 9.39 | 15.2 |
| 1.5 | 15.7 | 15.2 | 14.4 | 13.3 | 12.3 | 11.8 | 11.8 | 12.3 | 17.5 |

C_Y cell_fall sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.0005 | 0.0009618 | 0.00185 | 0.003557 | 0.00684 | 0.01315 | 0.0253 | 0.04835 | 0.0924 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.313 | 0.342 | 0.382 | 0.487 | 0.646 | 0.962 | 1.57 | 2.7 | 4.83 |
| 0.01871 | 0.438 | 0.434 | 0.465 | 0.564 | 0.726 | 1.05 | 1.66 | 2.77 | 4.95 |
| 0.035 | 0.776 | 0.796 | 0.805 | 0.829 | 0.889 | 1.2 | 1.79 | 2.96 | 5.07 |
| 0.06535 | 1.4 | 1.44 | 1.43 | 1.47 | 1.51 | 1.56 | 2.12 | 3.26 | 5.44 |
| 0.122 | 2.47 | 2.57 | 2.62 | 2.66 | 2.71 | 2.79 | 2.87 | 3.76 | 5.95 |
| 0.2288 | 4.56 | 4.66 | 4.73 | 4.83 | 4.95 | 5.06 | 5.19 | 5.34 | 7.01 |
| 0.429 | 8.31 | 8.39 | 8.51 | 8.71 | 9.01 | 9.24 | 9.42 | 9.63 | 9.96 |
| 0.8022 | 14.9 | 15 | 15.3 | 15.7 | 16.1 | 16.6 | 17.2 | 17.6 | 18.1 |
| 1.5 | 26.7 | 27 | 27.5 | 28.1 | 29 | 30.1 | 31.1 | 32 | 32.9 |

C_Y rise_transition sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.0005 | 0.0009618 | 0.00185 | 0.003557 | 0.00684 | 0.01315 | 0.0253 | 0.04835 | 0.0924 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.393 | 0.473 | 0.552 | 0.768 | 1.33 | 2.32 | 4.2 | 8.02 | 15 |
| 0.01871 | 0.434 | 0.468 | 0.594 | 0.776 | 1.27 | 2.17 | 4.13 | 7.85 | 15 |
| 0.035 | 0.414 | 0.503 | 0.553 | 0.914 | 1.29 | 2.47 | 4.37 | 7.91 | 15 |
| 0.06535 | 0.352 | 0.416 | 0.581 | 0.803 | 1.3 | 2.43 | 4.24 | 7.95 | 15 |
| 0.122 | 0.346 | 0.344 | 0.429 | 0.67 | 1.31 | 2.41 | 4.18 | 7.94 | 15 |
| 0.2288 | 0.399 | 0.403 | 0.446 | 0.519 | 1.02 | 2.06 | 4.14 | 8.02 | 15 |
| 0.429 | 1.38 | 1.27 | 1.11 | 0.959 | 0.88 | 1.7 | 3.88 | 8.01 | 15 |
| 0.8022 | 2.86 | 2.72 | 2.88 | 2.57 | 2.22 | 1.78 | 2.8 | 7.11 | 15 |
| 1.5 | 4.31 | 4.73 | 5.23 | 5.78 | 5.68 | 4.69 | 3.69 | 5.34 | 13.4 |

C_Y fall_transition sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.0005 | 0.0009618 | 0.00185 | 0.003557 | 0.00684 | 0.01315 | 0.0253 | 0.04835 | 0.0924 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.151 | 0.198 | 0.25 | 0.364 | 0.575 | 0.985 | 1.78 | 3.28 | 6.2 |
| 0.01871 | 0.0199 | 0.0533 | 0.138 | 0.292 | 0.574 | 0.982 | 1.78 | 3.32 | 6.23 |
| 0.035 | 0.0253 | 0.0343 | 0.0149 | 0.0566 | 0.354 | 0.866 | 1.79 | 3.27 | 6.16 |
| 0.06535 | 0.0591 | 0.0381 | 0.0616 | 0.0617 | 0.109 | 0.477 | 1.48 | 3.29 | 6.23 |
| 0.122 | 0.0755 | 0.0986 | 0.0981 | 0.0719 | 0.0598 | 0.224 | 0.746 | 2.87 | 6.15 |
| 0.2288 | 0.212 | 0.208 | 0.202 | 0.208 | 0.225 | 0.184 | 0.121 | 1.67 | 5.13 |
| 0.429 | 0.446 | 0.484 | 0.373 | 0.418 | 0.383 | 0.538 | 0.43 | 0.375 | 2.66 |
| 0.8022 | 0.86 | 0.828 | 0.572 | 0.771 | 0.86 | 0.711 | 0.764 | 0.815 | 1.06 |
| 1.5 | 0.773 | 0.948 | 1.19 | 1.23 | 1.42 | 1.46 | 1.45 | 1.47 | 1.62 |

## sky130_fd_sc_hd__einvp_1

Each arc of sky130_fd_sc_hd__einvp_1 is propagated by first-order sensitivity. Every transistor takes the switching set of its flavour and geometry, a gate source at the kit's threshold sigma with the drain share that follows it, and each node of the arc's index runs one nominal copy and two copies per transistor at plus and minus one sigma, 13 copies in one deck for each output edge. The sigma of a table entry is the root-sum-square of the half differences. The index runs in equal ratios over the kit's own range for the cell, with points added where the tables bend, and the tables are read back by bilinear interpolation.

The judge is signoff's 200-sample mismatch Monte Carlo of the kit's schematic netlist, which has no layout parasitics, at three points per arc: a node of the grid (p0), a point a third of the way through the second interval of both axes (p1) and one five sixths of the way through the last interval of both axes (p2), in log terms, where refinement never puts a node. Delay and transition sigma must come within 15% or 0.2 ps of it, the larger. The band of a 200-sample SD is about plus or minus 10% at 95%, so the z-score (error over the SD's standard error) is shown beside each error. Each error is split at a stand-in run at the point itself: interpolation is the table against that run, and the rest is that run against the Monte Carlo. The two parts multiply, so (1 + error) is (1 + interpolation) times (1 + rest).

Sensitivity records: swems cell sky130_fd_sc_hd__einvp_1 --cards cards --refine (ngspice 45). Validation: signoff 1.6c run of the einvp_1 part of signoff/release.toml of d24b6cc (written into build/probe/release_einvp_1.toml by the same function of swems.signoff_config, --only spec,goals), spec 6 of 6 and goals 29 of 30, on the records of swems cell sky130_fd_sc_hd__einvp_1 --refine at the code of c413e49; the miss, A_Z p2 fall_transition, is listed since. The records read here are those of the same command with an empty cache (--build build/cold) at the code of 7bc427c, whose readings at every point equal the sigmas that signoff's run printed.

Z has three states. Its load index is the whole load of the Z net, as OpenSTA sums it with the driver's own pin capacitance, so each deck's capacitor is the index less Z's capacitance with the driver off, 1.41 fF (charge over swing, the mean over both ramps and every input state that turns Z off, in BUILD/cells/sky130_fd_sc_hd__einvp_1/pins.json). An enable copy holds Z at the other rail through a 1 mS conductance that lets go 25 ps before the related pin moves, and its delay ends where Z crosses 50%. A disable copy drives Z into a 100 kOhm pull to the other rail, and its delay ends where Z has moved 10% of the supply from its driven level. A disable arc has delay tables alone, 0 to Z as cell_rise and 1 to Z as cell_fall.

CI builds the tables of TE_Z_enable of sky130_fd_sc_hd__einvp_1 afresh, on the switching sets that it has just refitted or copied, at the nodes of the committed index that the readings at the validation points take (`swems cell --validation-nodes`), which read there as the whole index does. It runs the arc's validation rows, and `signoff/release.toml` holds every arc. The README gives what CI's run took and what the arc's tables took of it.

### Index

Each arc's index starts from the named 5 by 5 grid. The ratio middle of every grid cell is run like a node, and where the bilinear reading of the cell's four corners misses that run by more than the trigger (2.5% or 1 ps on nominal delay and slew, 2% or 0.05 ps on their sigma, the larger in each), both axes gain the middles of that cell's intervals. The new rows and columns are run with the middles of the cells they make. Refinement stops after 2 rounds or at 9 points an axis, and the index is committed in the cell description, so a later run takes its nodes alone.

| arc | index_1 (ns) | index_2 (pF) | round gains | points run | decks | CPU (s) |
|---|---|---|---|---|---|---|
| A_Z | 0.01, 0.01871, 0.035, 0.06535, 0.122, 0.2288, 0.429, 0.8022, 1.5 | 0.002426, 0.003737, 0.005756, 0.008867, 0.01366, 0.02104, 0.03241, 0.04993, 0.07691 | 1: 4 slews, 4 loads (13 of 16 middles past); 2: 0 slews, 0 loads (43 of 64 middles past) | 147 | 294 | 314 |
| TE_Z_enable | 0.01, 0.01871, 0.035, 0.06535, 0.122, 0.2288, 0.429, 0.8022, 1.5 | 0.002426, 0.003737, 0.005756, 0.008867, 0.01366, 0.02104, 0.03241, 0.04993, 0.07691 | 1: 4 slews, 4 loads (13 of 16 middles past); 2: 0 slews, 0 loads (44 of 64 middles past) | 147 | 294 | 550 |
| TE_Z_disable | 0.01, 0.01871, 0.035, 0.06535, 0.122, 0.2288, 0.429, 0.8022, 1.5 | 0.002426, 0.003737, 0.005756, 0.008867, 0.01366, 0.02104, 0.03241, 0.04993, 0.07691 | 1: 4 slews, 4 loads (16 of 16 middles past); 2: 0 slews, 0 loads (12 of 64 middles past) | 147 | 294 | 323 |

The worst middle of each table on the final index, as the bilinear reading against the run at the middle and as a share of the trigger. A table still past its trigger is written as it is. The middles steer the index and are no verdict, because signoff judges the nominal tables and its Monte Carlo the sigma. The last column sets the sigma middle's error against the validation's bound of 15% or 0.2 ps, which the table alone uses up where it passes 1.

| arc | table | nominal at | nominal error | of trigger | sigma at | sigma error | of trigger | of the validation bound |
|---|---|---|---|---|---|---|---|---|
| A_Z | cell_rise | (0.3133 ns, 0.003011 pF) | -2.1% | 0.83 | (0.5866 ns, 0.01695 pF) | +6.4% | 3.22 | 0.43 |
| A_Z | cell_fall | (1.097 ns, 0.003011 pF) | -12.1% | 3.87 | (0.3133 ns, 0.02611 pF) | +6.0% | 3.00 | 0.40 |
| A_Z | rise_transition | (0.5866 ns, 0.003011 pF) | -2.5% | 0.99 | (1.097 ns, 0.01695 pF) | +30.9% | 15.47 | 2.06 |
| A_Z | fall_transition | (0.5866 ns, 0.003011 pF) | -2.1% | 0.85 | (1.097 ns, 0.06197 pF) | +25.9% | 12.95 | 1.73 |
| TE_Z_enable | cell_rise | (1.097 ns, 0.003011 pF) | -2.9% | 1.14 | (0.02559 ns, 0.003011 pF) | +5.3% | 1.85 | 0.36 |
| TE_Z_enable | cell_fall | (1.097 ns, 0.003011 pF) | -19.1% | 5.74 | (0.1671 ns, 0.01695 pF) | +3.7% | 1.83 | 0.24 |
| TE_Z_enable | rise_transition | (1.097 ns, 0.004638 pF) | +0.5% | 0.21 | (0.04783 ns, 0.007144 pF) | +8.1% | 3.27 | 0.54 |
| TE_Z_enable | fall_transition | (0.3133 ns, 0.003011 pF) | -1.3% | 0.53 | (1.097 ns, 0.02611 pF) | +12.4% | 5.46 | 0.82 |
| TE_Z_disable | cell_rise | (0.08929 ns, 0.003011 pF) | +2.0% | 0.81 | (0.08929 ns, 0.004638 pF) | -6.0% | 2.79 | 0.40 |
| TE_Z_disable | cell_fall | (0.5866 ns, 0.003011 pF) | -0.7% | 0.28 | (0.01368 ns, 0.06197 pF) | +4.4% | 1.17 | 0.29 |

### Validation

| arc | point | table | predicted (ps) | stand-in at the point (ps) | Monte Carlo (ps) | 95% band (ps) | error | interpolation | rest | of bound | z | mean shift (ps) | nominal table |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A_Z | p0 (0.122 ns, 0.01366 pF) | cell_rise | 4.296 | 4.296 | 4.526 | 4.12 to 5.02 | -5.1% | +0.0% | -5.1% | 0.34 | -1.0 | 0.378 ± 0.63 | +0.0% |
| A_Z | p0 (0.122 ns, 0.01366 pF) | rise_transition | 4.603 | 4.603 | 4.631 | 4.22 to 5.14 | -0.6% | +0.0% | -0.6% | 0.04 | -0.1 | 0.332 ± 0.64 | -0.0% |
| A_Z | p0 (0.122 ns, 0.01366 pF) | cell_fall | 4.609 | 4.609 | 4.726 | 4.3 to 5.24 | -2.5% | -0.0% | -2.5% | 0.16 | -0.5 | 0.00455 ± 0.66 | -0.0% |
| A_Z | p0 (0.122 ns, 0.01366 pF) | fall_transition | 2.423 | 2.423 | 2.555 | 2.33 to 2.83 | -5.1% | -0.0% | -5.1% | 0.34 | -1.0 | 0.264 ± 0.35 | +0.4% |
| A_Z | p1 (0.0531 ns, 0.007678 pF) | cell_rise | 2.32 | 2.342 | 2.343 | 2.13 to 2.6 | -0.9% | -0.9% | -0.0% | 0.06 | -0.2 | 0.0236 ± 0.32 | +0.1% |
| A_Z | p1 (0.0531 ns, 0.007678 pF) | rise_transition | 2.309 | 2.247 | 2.357 | 2.15 to 2.61 | -2.0% | +2.8% | -4.6% | 0.14 | -0.4 | -0.0484 ± 0.33 | +0.1% |
| A_Z | p1 (0.0531 ns, 0.007678 pF) | cell_fall | 2.401 | 2.4 | 2.54 | 2.31 to 2.82 | -5.5% | +0.1% | -5.5% | 0.36 | -1.1 | 0.439 ± 0.35 | +0.0% |
| A_Z | p1 (0.0531 ns, 0.007678 pF) | fall_transition | 1.493 | 1.553 | 1.576 | 1.44 to 1.75 | -5.3% | -3.9% | -1.5% | 0.35 | -1.1 | 0.312 ± 0.22 | +1.5% |
| A_Z | p2 (1.217 ns, 0.06659 pF) | cell_rise | 23.99 | 23.97 | 23.86 | 21.7 to 26.5 | +0.5% | +0.1% | +0.4% | 0.03 | +0.1 | 0.373 ± 3.3 | +0.0% |
| A_Z | p2 (1.217 ns, 0.06659 pF) | rise_transition | 21.41 | 21.82 | 22.63 | 20.6 to 25.1 | -5.4% | -1.8% | -3.6% | 0.36 | -1.1 | 0.533 ± 3.1 | +0.8% |
| A_Z | p2 (1.217 ns, 0.06659 pF) | cell_fall | 38.83 | 38.64 | 39.34 | 35.8 to 43.6 | -1.3% | +0.5% | -1.8% | 0.09 | -0.3 | -2.46 ± 5.5 | -1.8% |
| A_Z | p2 (1.217 ns, 0.06659 pF) | fall_transition | 7.649 | 6.157 | 6.517 | 5.94 to 7.23 | +17.4% | +24.2% | -5.5% | 1.16 (miss) | +3.5 | 0.0846 ± 0.9 | +0.3% |
| TE_Z_enable | p0 (0.122 ns, 0.01366 pF) | cell_rise | 7.58 | 7.58 | 8.445 | 7.69 to 9.36 | -10.2% | +0.0% | -10.2% | 0.68 | -2.0 | 0.417 ± 1.2 | -0.0% |
| TE_Z_enable | p0 (0.122 ns, 0.01366 pF) | rise_transition | 4.395 | 4.395 | 4.37 | 3.98 to 4.85 | +0.6% | -0.0% | +0.6% | 0.04 | +0.1 | 0.29 ± 0.61 | +0.0% |
| TE_Z_enable | p0 (0.122 ns, 0.01366 pF) | cell_fall | 4.608 | 4.608 | 4.648 | 4.23 to 5.15 | -0.9% | -0.0% | -0.9% | 0.06 | -0.2 | -0.43 ± 0.64 | -0.0% |
| TE_Z_enable | p0 (0.122 ns, 0.01366 pF) | fall_transition | 2.919 | 2.919 | 2.9 | 2.64 to 3.22 | +0.6% | -0.0% | +0.6% | 0.04 | +0.1 | -0.155 ± 0.4 | +0.0% |
| TE_Z_enable | p1 (0.0531 ns, 0.007678 pF) | cell_rise | 3.658 | 3.592 | 3.723 | 3.39 to 4.13 | -1.8% | +1.8% | -3.5% | 0.12 | -0.4 | 0.436 ± 0.52 | -0.2% |
| TE_Z_enable | p1 (0.0531 ns, 0.007678 pF) | rise_transition | 2.364 | 2.411 | 2.369 | 2.16 to 2.63 | -0.2% | -2.0% | +1.8% | 0.01 | -0.0 | 0.21 ± 0.33 | +0.2% |
| TE_Z_enable | p1 (0.0531 ns, 0.007678 pF) | cell_fall | 2.318 | 2.274 | 2.398 | 2.18 to 2.66 | -3.3% | +2.0% | -5.2% | 0.22 | -0.7 | 0.305 ± 0.33 | -0.1% |
| TE_Z_enable | p1 (0.0531 ns, 0.007678 pF) | fall_transition | 1.597 | 1.587 | 1.764 | 1.61 to 1.96 | -9.5% | +0.6% | -10.0% | 0.63 | -1.9 | 0.264 ± 0.24 | +0.8% |
| TE_Z_enable | p2 (1.217 ns, 0.06659 pF) | cell_rise | 58.69 | 58.57 | 60.58 | 55.2 to 67.2 | -3.1% | +0.2% | -3.3% | 0.21 | -0.6 | 0.385 ± 8.4 | -0.2% |
| TE_Z_enable | p2 (1.217 ns, 0.06659 pF) | rise_transition | 23.24 | 23.26 | 24.58 | 22.4 to 27.3 | -5.4% | -0.1% | -5.4% | 0.36 | -1.1 | 1.64 ± 3.4 | +0.0% |
| TE_Z_enable | p2 (1.217 ns, 0.06659 pF) | cell_fall | 40.27 | 40.11 | 41.59 | 37.9 to 46.1 | -3.2% | +0.4% | -3.6% | 0.21 | -0.6 | 2.06 ± 5.8 | -1.3% |
| TE_Z_enable | p2 (1.217 ns, 0.06659 pF) | fall_transition | 10.8 | 10.05 | 10.99 | 10 to 12.2 | -1.8% | +7.5% | -8.6% | 0.12 | -0.4 | 0.635 ± 1.5 | +0.5% |
| TE_Z_disable | p0 (0.122 ns, 0.01366 pF) | cell_rise | 2.798 | 2.798 | 3.11 | 2.83 to 3.45 | -10.1% | +0.0% | -10.1% | 0.67 | -2.0 | -0.0351 ± 0.43 | -0.0% |
| TE_Z_disable | p0 (0.122 ns, 0.01366 pF) | cell_fall | 2.472 | 2.472 | 2.19 | 1.99 to 2.43 | +12.9% | -0.0% | +12.9% | 0.86 | +2.6 | 0.117 ± 0.3 | -0.0% |
| TE_Z_disable | p1 (0.0531 ns, 0.007678 pF) | cell_rise | 0.9573 | 0.9257 | 1.079 | 0.982 to 1.2 | -11.2% | +3.4% | -14.2% | 0.61 | -2.2 | -0.106 ± 0.15 | +0.1% |
| TE_Z_disable | p1 (0.0531 ns, 0.007678 pF) | cell_fall | 1.494 | 1.465 | 1.32 | 1.2 to 1.46 | +13.2% | +2.0% | +11.0% | 0.87 | +2.6 | 0.0611 ± 0.18 | -0.1% |
| TE_Z_disable | p2 (1.217 ns, 0.06659 pF) | cell_rise | 34.96 | 34.98 | 34.46 | 31.4 to 38.2 | +1.4% | -0.0% | +1.5% | 0.10 | +0.3 | -0.133 ± 4.8 | +0.7% |
| TE_Z_disable | p2 (1.217 ns, 0.06659 pF) | cell_fall | 24.55 | 24.19 | 24.29 | 22.1 to 26.9 | +1.1% | +1.5% | -0.4% | 0.07 | +0.2 | -0.25 ± 3.4 | -0.2% |

The mean shift is the Monte Carlo mean less signoff's nominal run of the same deck, with its 95% band. The last column is the nominal table's interpolated value against that nominal run.

Arcs with a sigma past its bound in this run, each with the figure furthest past it: A_Z (p2 fall_transition +17.4%).

Arcs that the release left out of a Liberty's tables (`signoff/pending`). The figures named are reported without a bound until they pass, and the arc's other figures keep theirs.

| arc | measured |
|---|---|
| A_Z | a_z_p2_fall_transition 7.649 ps against 6.517 ps from the 200-sample Monte Carlo of the release deck (+17.4%, 1.16 of its bound); the stand-in run at the point gives 6.157 ps, so the table adds +24.2% and the first-order stand-in -5.5% |

### Transistors that drive the spread

Share of each transistor in the variance at the grid point p0, largest first, with every share of 5% or more.

| arc | table | shares |
|---|---|---|
| A_Z | cell_rise | X0 82%, X4 18% |
| A_Z | cell_fall | X3 95%, X1 5% |
| A_Z | rise_transition | X0 67%, X4 33% |
| A_Z | fall_transition | X3 66%, X1 34% |
| TE_Z_enable | cell_rise | X5 76%, X0 17%, X4 8% |
| TE_Z_enable | cell_fall | X1 86%, X3 14% |
| TE_Z_enable | rise_transition | X0 68%, X4 32% |
| TE_Z_enable | fall_transition | X3 84%, X1 16% |
| TE_Z_disable | cell_rise | X1 99% |
| TE_Z_disable | cell_fall | X2 86%, X4 14% |

### Cost against the brute force

Both sides of each row ran afresh in one command, with no cache, on the nodes of one arc's index as it stood then. The brute force is the kit's own mismatch Monte Carlo with a fresh parse of the kit's library for every sample.

| arc | sensitivity decks | copies | CPU (s) | Monte Carlo decks | copies | CPU (s) | ratio | run |
|---|---|---|---|---|---|---|---|---|
| TE_Z_enable | 162 | 2106 | 243 | 200 | 32400 | 7185 | 29.6 | `swems cell-cost sky130_fd_sc_hd__einvp_1 --arcs TE_Z_enable --samples 200` |

### Sigma tables

A_Z cell_rise sigma (ps), from `swems cell sky130_fd_sc_hd__einvp_1 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.002426 | 0.003737 | 0.005756 | 0.008867 | 0.01366 | 0.02104 | 0.03241 | 0.04993 | 0.07691 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.666 | 1.07 | 1.66 | 2.55 | 3.9 | 6.01 | 9.22 | 14.2 | 21.8 |
| 0.01871 | 0.692 | 1.1 | 1.68 | 2.59 | 3.97 | 6.03 | 9.26 | 14.2 | 21.8 |
| 0.035 | 0.715 | 1.11 | 1.72 | 2.63 | 3.98 | 6.06 | 9.29 | 14.3 | 21.9 |
| 0.06535 | 0.817 | 1.22 | 1.83 | 2.67 | 4.09 | 6.2 | 9.42 | 14.4 | 22 |
| 0.122 | 1.4 | 1.42 | 2.04 | 2.93 | 4.3 | 6.4 | 9.63 | 14.6 | 22.2 |
| 0.2288 | 2.53 | 2.57 | 2.71 | 3.35 | 4.71 | 6.84 | 10.1 | 15 | 22.7 |
| 0.429 | 4.68 | 4.66 | 4.81 | 4.95 | 5.61 | 7.65 | 10.9 | 15.9 | 23.5 |
| 0.8022 | 9.34 | 8.73 | 8.67 | 8.87 | 9.12 | 9.57 | 12.5 | 17.5 | 25.1 |
| 1.5 | 20.2 | 18 | 16.7 | 16.3 | 16.4 | 16.8 | 17.5 | 20.6 | 28.1 |

A_Z cell_fall sigma (ps), from `swems cell sky130_fd_sc_hd__einvp_1 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.002426 | 0.003737 | 0.005756 | 0.008867 | 0.01366 | 0.02104 | 0.03241 | 0.04993 | 0.07691 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.681 | 0.976 | 1.42 | 2.06 | 3.06 | 4.56 | 6.91 | 10.6 | 16.1 |
| 0.01871 | 0.775 | 1.09 | 1.53 | 2.18 | 3.18 | 4.72 | 7.05 | 10.7 | 16.3 |
| 0.035 | 1.15 | 1.29 | 1.74 | 2.41 | 3.4 | 4.94 | 7.28 | 10.9 | 16.5 |
| 0.06535 | 2.05 | 2.12 | 2.17 | 2.82 | 3.82 | 5.34 | 7.7 | 11.3 | 16.9 |
| 0.122 | 3.69 | 3.79 | 3.89 | 3.99 | 4.61 | 6.15 | 8.49 | 12.1 | 17.7 |
| 0.2288 | 6.61 | 6.88 | 7.04 | 7.2 | 7.35 | 7.68 | 10 | 13.6 | 19.2 |
| 0.429 | 11.8 | 12.2 | 12.7 | 13 | 13.3 | 13.6 | 13.9 | 16.5 | 22 |
| 0.8022 | 20.6 | 21.7 | 22.6 | 23.5 | 24 | 24.5 | 25.1 | 25.7 | 27.4 |
| 1.5 | 36.2 | 38.1 | 40 | 41.7 | 43.2 | 44.5 | 45.5 | 46.5 | 47.4 |

A_Z rise_transition sigma (ps), from `swems cell sky130_fd_sc_hd__einvp_1 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.002426 | 0.003737 | 0.005756 | 0.008867 | 0.01366 | 0.02104 | 0.03241 | 0.04993 | 0.07691 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.558 | 0.99 | 1.61 | 2.95 | 4.49 | 7.09 | 11.1 | 17.3 | 26.9 |
| 0.01871 | 0.551 | 0.885 | 1.66 | 2.58 | 4.3 | 7.08 | 11.1 | 17.4 | 26.9 |
| 0.035 | 0.539 | 0.912 | 1.61 | 2.58 | 4.6 | 7.01 | 11.1 | 17.4 | 26.9 |
| 0.06535 | 0.4 | 0.831 | 1.66 | 2.82 | 4.4 | 7.14 | 11.1 | 17.4 | 26.9 |
| 0.122 | 0.307 | 0.588 | 1.47 | 2.7 | 4.6 | 7.1 | 11.1 | 17.3 | 26.9 |
| 0.2288 | 0.561 | 0.677 | 0.979 | 2.1 | 4.48 | 7.14 | 11.1 | 17.3 | 26.9 |
| 0.429 | 1.53 | 1.39 | 1.14 | 1.37 | 3.38 | 6.39 | 11.1 | 17.3 | 26.9 |
| 0.8022 | 3.67 | 3.6 | 2.81 | 2.29 | 2.15 | 4.53 | 9.25 | 16.9 | 26.9 |
| 1.5 | 5.61 | 7.09 | 7.18 | 6.2 | 4.91 | 4.13 | 6.2 | 13.1 | 24.7 |

A_Z fall_transition sigma (ps), from `swems cell sky130_fd_sc_hd__einvp_1 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.002426 | 0.003737 | 0.005756 | 0.008867 | 0.01366 | 0.02104 | 0.03241 | 0.04993 | 0.07691 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.365 | 0.727 | 1.23 | 2.11 | 3.31 | 5.24 | 8.22 | 12.7 | 19.8 |
| 0.01871 | 0.359 | 0.731 | 1.25 | 2.12 | 3.3 | 5.25 | 8.18 | 12.7 | 19.7 |
| 0.035 | 0.173 | 0.506 | 1.19 | 2.1 | 3.32 | 5.25 | 8.18 | 12.7 | 19.8 |
| 0.06535 | 0.203 | 0.29 | 0.733 | 1.68 | 3.32 | 5.2 | 8.18 | 12.7 | 19.7 |
| 0.122 | 0.213 | 0.323 | 0.508 | 0.932 | 2.42 | 4.83 | 8.23 | 12.7 | 19.8 |
| 0.2288 | 0.38 | 0.365 | 0.585 | 0.829 | 1.29 | 3.23 | 6.88 | 12.6 | 19.7 |
| 0.429 | 0.798 | 0.814 | 0.793 | 0.973 | 1.28 | 1.82 | 4.25 | 9.68 | 18.5 |
| 0.8022 | 1.34 | 1.37 | 1.53 | 1.53 | 1.76 | 2.09 | 2.91 | 5.18 | 13 |
| 1.5 | 1.51 | 2.38 | 2.8 | 2.94 | 3.02 | 3.17 | 3.72 | 4.82 | 6.78 |

TE_Z_enable cell_rise sigma (ps), from `swems cell sky130_fd_sc_hd__einvp_1 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.002426 | 0.003737 | 0.005756 | 0.008867 | 0.01366 | 0.02104 | 0.03241 | 0.04993 | 0.07691 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 1.29 | 1.5 | 1.89 | 2.63 | 3.88 | 5.95 | 9.11 | 14 | 21.6 |
| 0.01871 | 1.48 | 1.67 | 2.03 | 2.73 | 3.93 | 5.99 | 9.14 | 14 | 21.7 |
| 0.035 | 2.13 | 2.26 | 2.53 | 3.12 | 4.21 | 6.18 | 9.26 | 14.1 | 21.7 |
| 0.06535 | 3.7 | 3.76 | 3.96 | 4.31 | 5.2 | 6.88 | 9.75 | 14.5 | 21.9 |
| 0.122 | 6.64 | 6.66 | 6.76 | 6.96 | 7.58 | 8.81 | 11.2 | 15.5 | 22.6 |
| 0.2288 | 12 | 12 | 12 | 12.1 | 12.5 | 13.3 | 15 | 18.4 | 24.7 |
| 0.429 | 21.4 | 21.4 | 21.5 | 21.6 | 21.7 | 22.2 | 23.2 | 25.6 | 30.4 |
| 0.8022 | 37.9 | 38 | 38 | 38.1 | 38.2 | 38.4 | 39.1 | 40.5 | 43.7 |
| 1.5 | 66.7 | 67 | 67.1 | 67.2 | 67.2 | 67.3 | 67.7 | 68.5 | 70.5 |

TE_Z_enable cell_fall sigma (ps), from `swems cell sky130_fd_sc_hd__einvp_1 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.002426 | 0.003737 | 0.005756 | 0.008867 | 0.01366 | 0.02104 | 0.03241 | 0.04993 | 0.07691 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.564 | 0.806 | 1.2 | 1.84 | 2.8 | 4.34 | 6.66 | 10.3 | 15.9 |
| 0.01871 | 0.74 | 0.957 | 1.34 | 1.95 | 2.9 | 4.42 | 6.74 | 10.4 | 16 |
| 0.035 | 1.22 | 1.29 | 1.61 | 2.17 | 3.08 | 4.59 | 6.87 | 10.5 | 16.1 |
| 0.06535 | 2.15 | 2.2 | 2.33 | 2.7 | 3.55 | 4.92 | 7.2 | 10.7 | 16.3 |
| 0.122 | 3.89 | 3.93 | 4.02 | 4.19 | 4.61 | 5.81 | 7.89 | 11.3 | 16.8 |
| 0.2288 | 7.15 | 7.2 | 7.27 | 7.41 | 7.65 | 8.13 | 9.71 | 12.8 | 18 |
| 0.429 | 13.2 | 13.3 | 13.4 | 13.5 | 13.7 | 14.1 | 14.7 | 16.5 | 21 |
| 0.8022 | 24.5 | 24.6 | 24.7 | 24.8 | 25.1 | 25.5 | 25.9 | 26.8 | 28.6 |
| 1.5 | 45.6 | 45.7 | 45.8 | 46 | 46.2 | 46.6 | 47.1 | 47.9 | 49.2 |

TE_Z_enable rise_transition sigma (ps), from `swems cell sky130_fd_sc_hd__einvp_1 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.002426 | 0.003737 | 0.005756 | 0.008867 | 0.01366 | 0.02104 | 0.03241 | 0.04993 | 0.07691 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.518 | 0.897 | 1.67 | 2.95 | 4.49 | 7.16 | 11.1 | 17.3 | 26.9 |
| 0.01871 | 0.462 | 0.914 | 1.7 | 2.73 | 4.54 | 7.14 | 11.1 | 17.3 | 26.9 |
| 0.035 | 0.462 | 0.915 | 1.7 | 2.75 | 4.54 | 7.13 | 11.1 | 17.4 | 26.9 |
| 0.06535 | 0.528 | 1.01 | 1.68 | 2.81 | 4.48 | 7.12 | 11.1 | 17.3 | 26.9 |
| 0.122 | 0.501 | 0.885 | 1.65 | 2.87 | 4.39 | 7.17 | 11.1 | 17.4 | 26.9 |
| 0.2288 | 0.504 | 0.979 | 1.73 | 2.84 | 4.35 | 7.18 | 11.1 | 17.4 | 26.9 |
| 0.429 | 0.458 | 0.948 | 1.69 | 2.65 | 4.31 | 7.13 | 11.1 | 17.3 | 26.9 |
| 0.8022 | 0.459 | 0.876 | 1.56 | 2.79 | 4.37 | 7.12 | 11.1 | 17.3 | 26.9 |
| 1.5 | 0.682 | 0.976 | 1.5 | 2.63 | 4.45 | 7.05 | 11.1 | 17.3 | 26.9 |

TE_Z_enable fall_transition sigma (ps), from `swems cell sky130_fd_sc_hd__einvp_1 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.002426 | 0.003737 | 0.005756 | 0.008867 | 0.01366 | 0.02104 | 0.03241 | 0.04993 | 0.07691 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.386 | 0.728 | 1.18 | 2.13 | 3.33 | 5.23 | 8.2 | 12.7 | 19.8 |
| 0.01871 | 0.305 | 0.682 | 1.22 | 2.06 | 3.33 | 5.22 | 8.17 | 12.7 | 19.8 |
| 0.035 | 0.173 | 0.575 | 1.17 | 1.99 | 3.33 | 5.24 | 8.14 | 12.7 | 19.8 |
| 0.06535 | 0.104 | 0.336 | 0.981 | 1.89 | 3.2 | 5.22 | 8.14 | 12.8 | 19.7 |
| 0.122 | 0.21 | 0.215 | 0.576 | 1.42 | 2.92 | 5.01 | 8.17 | 12.7 | 19.8 |
| 0.2288 | 0.385 | 0.262 | 0.311 | 0.882 | 1.98 | 4.28 | 7.63 | 12.6 | 19.8 |
| 0.429 | 0.669 | 0.469 | 0.322 | 0.562 | 1.29 | 2.86 | 6.03 | 11.3 | 19.1 |
| 0.8022 | 1.1 | 0.807 | 0.601 | 0.565 | 0.901 | 1.85 | 4.06 | 8.19 | 16.5 |
| 1.5 | 1.94 | 1.35 | 1.04 | 0.861 | 0.918 | 1.4 | 2.74 | 5.38 | 11.4 |

TE_Z_disable cell_rise sigma (ps), from `swems cell sky130_fd_sc_hd__einvp_1 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.002426 | 0.003737 | 0.005756 | 0.008867 | 0.01366 | 0.02104 | 0.03241 | 0.04993 | 0.07691 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.291 | 0.308 | 0.291 | 0.256 | 0.221 | 0.202 | 0.235 | 0.352 | 0.562 |
| 0.01871 | 0.183 | 0.263 | 0.269 | 0.238 | 0.193 | 0.142 | 0.126 | 0.223 | 0.429 |
| 0.035 | 0.446 | 0.479 | 0.493 | 0.48 | 0.464 | 0.434 | 0.392 | 0.363 | 0.408 |
| 0.06535 | 1.67 | 1.32 | 1.32 | 1.25 | 1.2 | 1.16 | 1.12 | 1.06 | 0.988 |
| 0.122 | 3.53 | 3.44 | 3.32 | 2.98 | 2.8 | 2.7 | 2.6 | 2.5 | 2.37 |
| 0.2288 | 6.84 | 6.75 | 6.67 | 6.52 | 6.45 | 5.81 | 5.61 | 5.39 | 5.17 |
| 0.429 | 13.1 | 12.9 | 12.8 | 12.7 | 12.5 | 12.4 | 11.9 | 11.2 | 10.8 |
| 0.8022 | 24.2 | 24.3 | 24.2 | 24.1 | 24 | 23.7 | 23.5 | 22.8 | 21.8 |
| 1.5 | 45.5 | 45.7 | 45.5 | 45.5 | 45.3 | 45 | 44.7 | 44.3 | 43.3 |

TE_Z_disable cell_fall sigma (ps), from `swems cell sky130_fd_sc_hd__einvp_1 --cards cards --refine`:

| slew (ns) \ load (pF) | 0.002426 | 0.003737 | 0.005756 | 0.008867 | 0.01366 | 0.02104 | 0.03241 | 0.04993 | 0.07691 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 1.17 | 1.2 | 1.25 | 1.25 | 1.28 | 1.31 | 1.35 | 1.42 | 1.55 |
| 0.01871 | 1.17 | 1.21 | 1.22 | 1.24 | 1.22 | 1.22 | 1.21 | 1.23 | 1.32 |
| 0.035 | 1.27 | 1.3 | 1.31 | 1.31 | 1.31 | 1.3 | 1.28 | 1.27 | 1.33 |
| 0.06535 | 1.59 | 1.6 | 1.62 | 1.62 | 1.6 | 1.58 | 1.56 | 1.56 | 1.59 |
| 0.122 | 2.45 | 2.46 | 2.48 | 2.45 | 2.47 | 2.46 | 2.44 | 2.42 | 2.44 |
| 0.2288 | 4.17 | 4.17 | 4.16 | 4.19 | 4.15 | 4.17 | 4.16 | 4.15 | 4.14 |
| 0.429 | 7.55 | 7.54 | 7.53 | 7.55 | 7.53 | 7.53 | 7.52 | 7.52 | 7.51 |
| 0.8022 | 14.7 | 14.7 | 14.7 | 14.7 | 14.7 | 14.8 | 14.8 | 14.8 | 14.8 |
| 1.5 | 30.7 | 30.8 | 30.9 | 30.9 | 30.9 | 31 | 31.1 | 31.2 | 31.2 |

## Playback

Each arc's delays are played back sample by sample at the grid point p0. The project's own Monte Carlo of the kit's mismatch section, in a deck whose instance names it knows, reads every transistor's delvto draw with one `show m : delvto`. The draw less the instance's delvto in the nominal section, with its sign flipped for either polarity, is that transistor's gate source, and the signed sensitivities of the same point predict each sample's delay change. The slope of the Monte Carlo delays on the predictions must lie in 0.8 to 1.2 (signoff's spec rows of the playback benches). A sign error shows as a slope far from 1 where sigma alone cannot show it.

The Monte Carlo runs and their CPU are those of the whole cell, every arc's copies in one deck; the sensitivity runs are each arc's own.

| cell | arc | table | slope | intercept (ps) | correlation | samples | seeds | Monte Carlo runs | CPU (s) | sensitivity runs | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nor3_2 | A_Y | cell_rise | 1.004 | +0.0397 | 0.9989 | 200 | 9300 to 9499 | 200 | 115 | 2 | 11 |
| sky130_fd_sc_hd__nor3_2 | A_Y | cell_fall | 1.005 | -0.0479 | 0.9997 | 200 | 9300 to 9499 | 200 | 115 | 2 | 11 |
| sky130_fd_sc_hd__nor3_2 | B_Y | cell_rise | 0.9948 | +0.0261 | 0.9985 | 200 | 9300 to 9499 | 200 | 115 | 2 | 9 |
| sky130_fd_sc_hd__nor3_2 | B_Y | cell_fall | 1 | -0.0387 | 0.9996 | 200 | 9300 to 9499 | 200 | 115 | 2 | 9 |
| sky130_fd_sc_hd__nor3_2 | C_Y | cell_rise | 1.002 | +0.0475 | 0.9990 | 200 | 9300 to 9499 | 200 | 115 | 2 | 8 |
| sky130_fd_sc_hd__nor3_2 | C_Y | cell_fall | 1.01 | -0.0361 | 0.9995 | 200 | 9300 to 9499 | 200 | 115 | 2 | 8 |
| sky130_fd_sc_hd__einvp_1 | A_Z | cell_rise | 1.009 | +0.12 | 0.9995 | 200 | 9300 to 9499 | 200 | 57 | 0 and 2 from the cache | 0 |
| sky130_fd_sc_hd__einvp_1 | A_Z | cell_fall | 0.9989 | +0.146 | 0.9994 | 200 | 9300 to 9499 | 200 | 57 | 0 and 2 from the cache | 0 |
| sky130_fd_sc_hd__einvp_1 | TE_Z_enable | cell_rise | 1.023 | +0.21 | 0.9997 | 200 | 9300 to 9499 | 200 | 57 | 0 and 2 from the cache | 0 |
| sky130_fd_sc_hd__einvp_1 | TE_Z_enable | cell_fall | 0.9982 | +0.129 | 0.9996 | 200 | 9300 to 9499 | 200 | 57 | 0 and 2 from the cache | 0 |
| sky130_fd_sc_hd__einvp_1 | TE_Z_disable | cell_rise | 1.063 | +0.0265 | 0.9971 | 200 | 9300 to 9499 | 200 | 57 | 0 and 2 from the cache | 0 |
| sky130_fd_sc_hd__einvp_1 | TE_Z_disable | cell_fall | 0.8803 | +0.044 | 0.9890 | 200 | 9300 to 9499 | 200 | 57 | 0 and 2 from the cache | 0 |

Records: `swems cell-playback sky130_fd_sc_hd__nor3_2 --arcs A_Y,B_Y,C_Y --samples 200 --seed 9300 --cards cards` (ngspice 45); `swems cell-playback sky130_fd_sc_hd__einvp_1 --arcs A_Z,TE_Z_enable,TE_Z_disable --samples 200 --seed 9300 --cards cards` (ngspice 45).
