# Cell sigma: sky130_fd_sc_hd__nor3_2

Each arc of sky130_fd_sc_hd__nor3_2 is propagated by first-order sensitivity. Every transistor takes the switching set of its flavour and geometry, a gate source at the kit's threshold sigma with the drain share that follows it, and each grid point runs one nominal copy and two copies per transistor at plus and minus one sigma, 25 copies in one deck for each output edge. The sigma of a table entry is the root-sum-square of the half differences. The grid runs in equal ratios over the kit's own range for the cell, and the tables are read back by bilinear interpolation.

The judge is signoff's 200-sample mismatch Monte Carlo of the kit's netlist at three points per arc: the middle grid point (p0), a point off the grid in both axes (p1) and one in the last interval of both axes (p2). Delay sigma must come within 15% or 0.2 ps of it, the larger. The band of a 200-sample SD is about plus or minus 10% at 95%, so the z-score (error over the SD's standard error) is shown beside each error. Transition sigma is reported against the same bound and not gated.

Sensitivity records: swems cell sky130_fd_sc_hd__nor3_2 --cards cards (ngspice 45). Validation: signoff 1.6c run of the nor3_2 part of signoff/release.toml (written into build/probe/release_nor3_2.toml by the same function of swems.signoff_config, --only spec,goals) on the records of swems cell sky130_fd_sc_hd__nor3_2 at the code of b069c64.

CI builds the tables of A_Y of sky130_fd_sc_hd__nor3_2 afresh on the switching sets that it has just refitted or copied, and runs its validation rows; `signoff/release.toml` holds every arc. The sample was chosen from measured costs: CI may take 4800 s of CPU on two cores, and the README gives what its run with one arc took and what the arc's tables took of it. A second arc would cost about as much again as the first, which leaves the later cells no room.

## Validation

| arc | point | table | predicted (ps) | Monte Carlo (ps) | 95% band (ps) | error | of bound | z | mean shift (ps) | nominal table |
|---|---|---|---|---|---|---|---|---|---|---|
| A_Y | p0 (0.122 ns, 0.00684 pF) | cell_rise | 1.857 | 2.05 | 1.87 to 2.27 | -9.4% | 0.63 | -1.9 | 0.0474 ± 0.28 | -0.0% |
| A_Y | p0 (0.122 ns, 0.00684 pF) | rise_transition | 1.254 | 1.405 | 1.28 to 1.56 | -10.7% | 0.71 | -2.1 | 0.153 ± 0.19 | +0.1% |
| A_Y | p0 (0.122 ns, 0.00684 pF) | cell_fall | 2.804 | 2.831 | 2.58 to 3.14 | -1.0% | 0.06 | -0.2 | -0.049 ± 0.39 | -0.0% |
| A_Y | p0 (0.122 ns, 0.00684 pF) | fall_transition | 0.07863 | 0.1176 | 0.107 to 0.13 | -33.1% | 0.19 | -6.6 | -0.0182 ± 0.016 | +0.1% |
| A_Y | p1 (0.0653 ns, 0.00356 pF) | cell_rise | 1.253 | 1.086 | 0.989 to 1.2 | +15.3% | 0.83 | +3.1 | 0.107 ± 0.15 | -0.4% |
| A_Y | p1 (0.0653 ns, 0.00356 pF) | rise_transition | 0.7907 | 0.7218 | 0.657 to 0.8 | +9.6% | 0.34 | +1.9 | 0.099 ± 0.1 | +0.2% |
| A_Y | p1 (0.0653 ns, 0.00356 pF) | cell_fall | 1.569 | 1.514 | 1.38 to 1.68 | +3.6% | 0.24 | +0.7 | 0.0853 ± 0.21 | -6.4% |
| A_Y | p1 (0.0653 ns, 0.00356 pF) | fall_transition | 0.2087 | 0.07877 | 0.0717 to 0.0874 | +164.9% | 0.65 | +32.9 | -0.00355 ± 0.011 | -1.8% |
| A_Y | p2 (0.802 ns, 0.0484 pF) | cell_rise | 10.3 | 10.75 | 9.79 to 11.9 | -4.1% | 0.28 | -0.8 | -0.694 ± 1.5 | -0.9% |
| A_Y | p2 (0.802 ns, 0.0484 pF) | rise_transition | 7.541 | 8.289 | 7.55 to 9.19 | -9.0% | 0.60 | -1.8 | -0.316 ± 1.1 | +2.1% |
| A_Y | p2 (0.802 ns, 0.0484 pF) | cell_fall | 17.51 | 19.63 | 17.9 to 21.8 | -10.8% | 0.72 | -2.1 | -2.94 ± 2.7 | -11.0% |
| A_Y | p2 (0.802 ns, 0.0484 pF) | fall_transition | 1.41 | 0.9656 | 0.879 to 1.07 | +46.0% | 2.22 | +9.2 | 0.193 ± 0.13 | -6.6% |
| B_Y | p0 (0.122 ns, 0.00684 pF) | cell_rise | 1.787 | 1.765 | 1.61 to 1.96 | +1.3% | 0.08 | +0.3 | -0.153 ± 0.24 | -0.0% |
| B_Y | p0 (0.122 ns, 0.00684 pF) | rise_transition | 1.308 | 1.315 | 1.2 to 1.46 | -0.5% | 0.04 | -0.1 | -0.00279 ± 0.18 | +0.1% |
| B_Y | p0 (0.122 ns, 0.00684 pF) | cell_fall | 2.775 | 2.487 | 2.26 to 2.76 | +11.6% | 0.77 | +2.3 | -0.297 ± 0.34 | -0.0% |
| B_Y | p0 (0.122 ns, 0.00684 pF) | fall_transition | 0.0924 | 0.1128 | 0.103 to 0.125 | -18.1% | 0.10 | -3.6 | -0.0125 ± 0.016 | -0.1% |
| B_Y | p1 (0.0653 ns, 0.00356 pF) | cell_rise | 1.183 | 1.231 | 1.12 to 1.36 | -3.9% | 0.24 | -0.8 | 0.0889 ± 0.17 | -0.1% |
| B_Y | p1 (0.0653 ns, 0.00356 pF) | rise_transition | 0.7936 | 0.8886 | 0.809 to 0.985 | -10.7% | 0.47 | -2.1 | 0.0618 ± 0.12 | +0.6% |
| B_Y | p1 (0.0653 ns, 0.00356 pF) | cell_fall | 1.546 | 1.525 | 1.39 to 1.69 | +1.4% | 0.09 | +0.3 | 0.0387 ± 0.21 | -6.6% |
| B_Y | p1 (0.0653 ns, 0.00356 pF) | fall_transition | 0.1798 | 0.0667 | 0.0607 to 0.074 | +169.5% | 0.57 | +33.8 | 0.0158 ± 0.0092 | -2.0% |
| B_Y | p2 (0.802 ns, 0.0484 pF) | cell_rise | 10.15 | 9.569 | 8.71 to 10.6 | +6.1% | 0.41 | +1.2 | 0.396 ± 1.3 | -1.0% |
| B_Y | p2 (0.802 ns, 0.0484 pF) | rise_transition | 7.397 | 7.516 | 6.84 to 8.34 | -1.6% | 0.11 | -0.3 | 0.856 ± 1 | +3.1% |
| B_Y | p2 (0.802 ns, 0.0484 pF) | cell_fall | 17.43 | 16.41 | 14.9 to 18.2 | +6.2% | 0.42 | +1.2 | 1.8 ± 2.3 | -11.5% |
| B_Y | p2 (0.802 ns, 0.0484 pF) | fall_transition | 1.237 | 0.8986 | 0.818 to 0.996 | +37.7% | 1.69 | +7.5 | 0.426 ± 0.12 | -6.8% |
| C_Y | p0 (0.122 ns, 0.00684 pF) | cell_rise | 1.695 | 1.801 | 1.64 to 2 | -5.9% | 0.39 | -1.2 | -0.154 ± 0.25 | +0.0% |
| C_Y | p0 (0.122 ns, 0.00684 pF) | rise_transition | 1.307 | 1.423 | 1.3 to 1.58 | -8.1% | 0.54 | -1.6 | -0.18 ± 0.2 | +0.0% |
| C_Y | p0 (0.122 ns, 0.00684 pF) | cell_fall | 2.707 | 2.674 | 2.44 to 2.97 | +1.2% | 0.08 | +0.2 | -0.0741 ± 0.37 | -0.0% |
| C_Y | p0 (0.122 ns, 0.00684 pF) | fall_transition | 0.05984 | 0.1239 | 0.113 to 0.137 | -51.7% | 0.32 | -10.3 | 0.0274 ± 0.017 | +0.2% |
| C_Y | p1 (0.0653 ns, 0.00356 pF) | cell_rise | 1.12 | 1.183 | 1.08 to 1.31 | -5.3% | 0.32 | -1.1 | 0.019 ± 0.16 | +1.0% |
| C_Y | p1 (0.0653 ns, 0.00356 pF) | rise_transition | 0.7784 | 0.9162 | 0.834 to 1.02 | -15.0% | 0.69 | -3.0 | 0.0694 ± 0.13 | +1.5% |
| C_Y | p1 (0.0653 ns, 0.00356 pF) | cell_fall | 1.466 | 1.369 | 1.25 to 1.52 | +7.0% | 0.47 | +1.4 | 0.101 ± 0.19 | -7.9% |
| C_Y | p1 (0.0653 ns, 0.00356 pF) | fall_transition | 0.115 | 0.0604 | 0.055 to 0.067 | +90.4% | 0.27 | +18.0 | 0.0268 ± 0.0084 | -3.2% |
| C_Y | p2 (0.802 ns, 0.0484 pF) | cell_rise | 10.12 | 9.666 | 8.8 to 10.7 | +4.7% | 0.32 | +0.9 | 0.63 ± 1.3 | -0.9% |
| C_Y | p2 (0.802 ns, 0.0484 pF) | rise_transition | 7.462 | 7.282 | 6.63 to 8.08 | +2.5% | 0.16 | +0.5 | 0.869 ± 1 | +4.3% |
| C_Y | p2 (0.802 ns, 0.0484 pF) | cell_fall | 17.31 | 17.33 | 15.8 to 19.2 | -0.1% | 0.01 | -0.0 | -0.657 ± 2.4 | -12.3% |
| C_Y | p2 (0.802 ns, 0.0484 pF) | fall_transition | 1.307 | 0.9266 | 0.844 to 1.03 | +41.1% | 1.90 | +8.2 | 0.315 ± 0.13 | -6.8% |

The mean shift is the Monte Carlo mean less signoff's nominal run of the same deck, with its 95% band. The last column is the nominal table's interpolated value against that nominal run; the nominal tables are not yet what a Liberty needs, where signoff's arcs check allows 5%.

Every validated delay sigma is inside its bound.

## Transistors that drive the spread

Share of each transistor in the variance at the middle grid point, largest first, with every share of 5% or more.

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

## Cost against the brute force

Both sides of each row ran afresh in one command, with no cache, on the grid points of one arc. The brute force is the kit's own mismatch Monte Carlo with a fresh parse of the kit's library for every sample.

| arc | sensitivity decks | copies | CPU (s) | Monte Carlo decks | copies | CPU (s) | ratio | run |
|---|---|---|---|---|---|---|---|---|
| A_Y | 50 | 1250 | 507 | 200 | 10000 | 5614 | 11.1 | `swems cell-cost sky130_fd_sc_hd__nor3_2 --arcs A_Y --samples 200` |

## Sigma tables

A_Y cell_rise sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards`:

| slew (ns) \ load (pF) | 0.0005 | 0.00185 | 0.00684 | 0.0253 | 0.0924 |
|---|---|---|---|---|---|
| 0.01 | 0.732 | 0.896 | 1.55 | 3.98 | 12.9 |
| 0.035 | 0.716 | 0.897 | 1.57 | 4 | 12.9 |
| 0.122 | 1.15 | 1.29 | 1.86 | 4.21 | 13 |
| 0.429 | 3.62 | 3.65 | 3.81 | 5.35 | 13.7 |
| 1.5 | 11.6 | 11.7 | 11.9 | 12.4 | 17.5 |

A_Y cell_fall sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards`:

| slew (ns) \ load (pF) | 0.0005 | 0.00185 | 0.00684 | 0.0253 | 0.0924 |
|---|---|---|---|---|---|
| 0.01 | 0.454 | 0.562 | 0.874 | 1.83 | 5.12 |
| 0.035 | 0.847 | 0.853 | 1.07 | 2.07 | 5.37 |
| 0.122 | 2.75 | 2.75 | 2.8 | 2.93 | 6.25 |
| 0.429 | 9.15 | 9.11 | 9.29 | 9.59 | 10 |
| 1.5 | 29 | 29.2 | 30.1 | 31.6 | 33 |

A_Y rise_transition sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards`:

| slew (ns) \ load (pF) | 0.0005 | 0.00185 | 0.00684 | 0.0253 | 0.0924 |
|---|---|---|---|---|---|
| 0.01 | 0.482 | 0.53 | 1.3 | 4.11 | 15 |
| 0.035 | 0.352 | 0.561 | 1.3 | 4.14 | 15 |
| 0.122 | 0.307 | 0.483 | 1.25 | 4.23 | 15 |
| 0.429 | 0.428 | 0.369 | 0.938 | 4.15 | 15 |
| 1.5 | 1.36 | 1.11 | 0.895 | 3.08 | 14.2 |

A_Y fall_transition sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards`:

| slew (ns) \ load (pF) | 0.0005 | 0.00185 | 0.00684 | 0.0253 | 0.0924 |
|---|---|---|---|---|---|
| 0.01 | 0.396 | 0.516 | 0.834 | 2.02 | 6.44 |
| 0.035 | 0.0445 | 0.0946 | 0.631 | 2 | 6.42 |
| 0.122 | 0.0922 | 0.0782 | 0.0786 | 1.05 | 6.44 |
| 0.429 | 0.241 | 0.2 | 0.223 | 0.62 | 2.96 |
| 1.5 | 0.805 | 0.919 | 1.12 | 1.32 | 1.5 |

B_Y cell_rise sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards`:

| slew (ns) \ load (pF) | 0.0005 | 0.00185 | 0.00684 | 0.0253 | 0.0924 |
|---|---|---|---|---|---|
| 0.01 | 0.632 | 0.823 | 1.51 | 3.98 | 12.8 |
| 0.035 | 0.657 | 0.837 | 1.52 | 3.97 | 12.9 |
| 0.122 | 1.08 | 1.18 | 1.79 | 4.17 | 13 |
| 0.429 | 3.6 | 3.65 | 3.75 | 5.2 | 13.7 |
| 1.5 | 13.3 | 12.4 | 11.7 | 12.2 | 17.3 |

B_Y cell_fall sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards`:

| slew (ns) \ load (pF) | 0.0005 | 0.00185 | 0.00684 | 0.0253 | 0.0924 |
|---|---|---|---|---|---|
| 0.01 | 0.466 | 0.542 | 0.799 | 1.71 | 5 |
| 0.035 | 0.839 | 0.848 | 1.03 | 1.96 | 5.23 |
| 0.122 | 2.7 | 2.71 | 2.77 | 2.91 | 6.12 |
| 0.429 | 8.81 | 8.96 | 9.18 | 9.51 | 10 |
| 1.5 | 28.4 | 28.7 | 29.6 | 31.4 | 33 |

B_Y rise_transition sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards`:

| slew (ns) \ load (pF) | 0.0005 | 0.00185 | 0.00684 | 0.0253 | 0.0924 |
|---|---|---|---|---|---|
| 0.01 | 0.358 | 0.538 | 1.39 | 4.24 | 15 |
| 0.035 | 0.407 | 0.574 | 1.26 | 4.13 | 15 |
| 0.122 | 0.318 | 0.48 | 1.31 | 4.3 | 15 |
| 0.429 | 0.497 | 0.394 | 0.808 | 4.07 | 15 |
| 1.5 | 3.93 | 3.81 | 3.34 | 2.7 | 14 |

B_Y fall_transition sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards`:

| slew (ns) \ load (pF) | 0.0005 | 0.00185 | 0.00684 | 0.0253 | 0.0924 |
|---|---|---|---|---|---|
| 0.01 | 0.275 | 0.351 | 0.678 | 1.88 | 6.29 |
| 0.035 | 0.0403 | 0.0767 | 0.504 | 1.89 | 6.28 |
| 0.122 | 0.0753 | 0.102 | 0.0924 | 0.865 | 6.27 |
| 0.429 | 0.327 | 0.329 | 0.229 | 0.19 | 2.88 |
| 1.5 | 1.03 | 1.11 | 1.36 | 1.42 | 1.55 |

C_Y cell_rise sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards`:

| slew (ns) \ load (pF) | 0.0005 | 0.00185 | 0.00684 | 0.0253 | 0.0924 |
|---|---|---|---|---|---|
| 0.01 | 0.561 | 0.759 | 1.43 | 3.88 | 12.7 |
| 0.035 | 0.582 | 0.819 | 1.48 | 3.94 | 12.8 |
| 0.122 | 1.03 | 1.03 | 1.69 | 4.15 | 13 |
| 0.429 | 3.35 | 3.46 | 3.44 | 5.14 | 14 |
| 1.5 | 15.7 | 14.4 | 12.3 | 11.8 | 17.5 |

C_Y cell_fall sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards`:

| slew (ns) \ load (pF) | 0.0005 | 0.00185 | 0.00684 | 0.0253 | 0.0924 |
|---|---|---|---|---|---|
| 0.01 | 0.313 | 0.382 | 0.646 | 1.57 | 4.83 |
| 0.035 | 0.776 | 0.805 | 0.889 | 1.79 | 5.07 |
| 0.122 | 2.47 | 2.62 | 2.71 | 2.87 | 5.95 |
| 0.429 | 8.31 | 8.51 | 9.01 | 9.42 | 9.96 |
| 1.5 | 26.7 | 27.5 | 29 | 31.1 | 32.9 |

C_Y rise_transition sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards`:

| slew (ns) \ load (pF) | 0.0005 | 0.00185 | 0.00684 | 0.0253 | 0.0924 |
|---|---|---|---|---|---|
| 0.01 | 0.393 | 0.552 | 1.33 | 4.2 | 15 |
| 0.035 | 0.414 | 0.553 | 1.29 | 4.37 | 15 |
| 0.122 | 0.346 | 0.429 | 1.31 | 4.18 | 15 |
| 0.429 | 1.38 | 1.11 | 0.88 | 3.88 | 15 |
| 1.5 | 4.31 | 5.23 | 5.68 | 3.69 | 13.4 |

C_Y fall_transition sigma (ps), from `swems cell sky130_fd_sc_hd__nor3_2 --cards cards`:

| slew (ns) \ load (pF) | 0.0005 | 0.00185 | 0.00684 | 0.0253 | 0.0924 |
|---|---|---|---|---|---|
| 0.01 | 0.151 | 0.25 | 0.575 | 1.78 | 6.2 |
| 0.035 | 0.0253 | 0.0149 | 0.354 | 1.79 | 6.16 |
| 0.122 | 0.0755 | 0.0981 | 0.0598 | 0.746 | 6.15 |
| 0.429 | 0.446 | 0.373 | 0.383 | 0.43 | 2.66 |
| 1.5 | 0.773 | 1.19 | 1.42 | 1.45 | 1.62 |
