# SWEMS

SWEMS (Sigma With Equivalent Mismatch Sources) fits a few Gaussian stand-in sources to a sky130 device flavour
against the kit's own mismatch Monte Carlo, keeps them in a parameter card, and predicts the spread of a circuit
from a few ngspice runs of the nominal device instead of a full Monte Carlo. The method is the two-stage fit of "A
novel algorithm to study the impact of the mismatch on analog building blocks" (Sections 3 to 5). Six flavours sit
on every bench of that paper: nfet_01v8 and pfet_01v8_hvt at every geometry that the first cells use,
nfet_01v8_lvt, pfet_01v8 and nfet_g5v0d10v5 at four geometries each, and special_nfet_01v8, which dfxtp_1 uses, at
0.36/0.15. Every geometry that a cell uses also has a switching set, the sources that the cells will read: a gate
source at the kit's own threshold sigma and a drain share that follows the device's bias, fitted to the kit's
drain-current spread where a cell transistor switches. The first cell, sky130_fd_sc_hd__nor3_2, takes those sets
through first-order sensitivity to sigma tables of delay and output slew, judged by signoff's 200-sample Monte Carlo
of the kit's schematic netlist. Each arc's slew-load index starts from a 5 by 5 grid and gains points where its tables
bend when the cell is characterised for release. A new cell takes one command: a transistor whose geometry no card
holds gets its switching set fitted first (see "A new cell" under Cells). The second cell, sky130_fd_sc_hd__einvp_1,
adds a three-state output with its enable and disable arcs, and the sigma tables of both cells are played back sample
by sample against the kit's draws, which is what shows a wrong sign. The other cells and the Liberty come later.
`signoff/pending` lists every part of the requirements that is not built yet, every geometry whose fit missed, every
bench that a card entry leaves out and every arc that the release run left out, with its error.

## Two commands

On a fresh machine with ngspice, the sky130A kit under `$PDK_ROOT`, Python 3.11 or newer and the `signoff`
command:

    make run     # installs, fits nfet_01v8 at 1/0.15 and rewrites its entry in the committed cards/nfet_01v8.toml
    make test    # installs, runs the tests, refits the CI sample into build/, runs the own reference of the second CI geometry, builds the CI arc of nor3_2 and runs signoff on all of it

Both install the Debian packages they use (`.ci/install-packages`) and a virtual environment in `.venv` with
numpy, scipy, lmfit, pandas, jinja2, matplotlib and pytest. `.ci/run` prints `signoff/pending`, refuses an accuracy gate on
it, and calls `make test`. Both take a count of ngspice runs at once, such as `make run JOBS=2`, and use every core
without it. Make exports the count as `SWEMS_JOBS`, which swems takes as the default of its `-j`. `make release`
runs the own references that are missing under `build/reference/`, builds every arc of every cell, and then runs
`signoff/release.toml`, which holds every flavour, geometry, bench, cell and arc.

Each time below is of one run named in its row. CPU is user plus system time of the whole job.

| job | cores | wall time | CPU | run |
|---|---|---|---|---|
| `.ci/run` (`make test`) | 2 (`taskset -c 0,1`) | 28 min 35 s | 3096 s | empty HOME, clean clone of cff8229, nothing else running |
| its tests | 2 | 4 min 33 s | not kept apart | the same run |
| its `make ci-cells` | 2 | not kept | 210 s of ngspice for nor3_2 A to Y, 75 s for einvp_1 TE to Z enable | the same run |
| its `signoff run signoff/swems.toml` | 2 | spec 718 s, faults 145 s | not kept apart | the same run |
| `.ci/run` (`make test`) | 2 (`taskset -c 0,1`) | 28 min 36 s | 3085 s | empty HOME, clean clone of 7bc427c, beside the einvp_1 runs below on the other six cores for its first 20 minutes |
| its tests | 2 | 4 min 29 s | not kept apart | the same run |
| its `make ci-cells` | 2 | not kept | 276 s of ngspice for nor3_2 A to Y, 82 s for einvp_1 TE to Z enable | the same run |
| its `signoff run signoff/swems.toml` | 2 | spec 694 s (the playback benches 35 s and 26 s of ngspice), faults 143 s | not kept apart | the same run |
| `swems cell sky130_fd_sc_hd__einvp_1 --refine` with an empty cache (`--build build/cold`), all three arcs | 3 (`taskset -c 2-7`, beside the cost run below) | not kept | 1187 s of ngspice (A to Z 314 s, TE to Z enable 550 s, disable 323 s) | the code of 7bc427c |
| `swems cell-cost sky130_fd_sc_hd__einvp_1 --arcs TE_Z_enable` on the committed 9 by 9 index | 6 (`taskset -c 2-7`) | not kept | 243 s for the sensitivities against 7185 s for the kit's 200-sample Monte Carlo of the same 81 nodes, a ratio of 29.6 | the code of 7bc427c |
| signoff run of the einvp_1 part of `signoff/release.toml`, `--only spec,goals` | 6 (`taskset -c 2-7`) | spec 51 s | not kept | the configuration of d24b6cc, which reports/cells.md names |
| `swems cell-playback sky130_fd_sc_hd__nor3_2`, all three arcs | 3 | 57 s | 135 s of user time, of which 115 s of ngspice for the 200 Monte Carlo runs | the code of 533c937 |
| `.ci/run` (`make test`) | 2 (`taskset -c 0,1`) | 24 min 56 s | 2715 s | empty HOME, clean clone of 0080d2e, nothing else running |
| its tests | 2 | 3 min 35 s | not kept apart | the same run |
| its `swems cell sky130_fd_sc_hd__nor3_2 --arcs A_Y --validation-nodes --no-fit` (`make ci-cells`) | 2 | not kept | 202 s of ngspice | the same run |
| its `signoff run signoff/swems.toml` | 2 | spec 596 s, faults 117 s | not kept apart | the same run |
| `.ci/run` (`make test`) | 2 (`taskset -c 0,1`) | 41 min 19 s | 4512 s | empty HOME, clean clone of a596d86, nothing else running |
| its tests | 2 | 5 min 18 s | not kept apart | the same run |
| its `swems cell sky130_fd_sc_hd__nor3_2 --arcs A_Y --validation-nodes` (`make ci-cells`) | 2 | not kept | 556 s of ngspice | the same run |
| its `signoff run signoff/swems.toml` | 2 | spec 955 s, faults 222 s | not kept apart | the same run |
| `.ci/run` (`make test`) with the whole 9 by 9 index of A to Y | 2 (`taskset -c 0,1`) | 50 min 38 s | 5651 s | empty HOME, clean clone of d9504ea, nothing else running |
| its tests | 2 | 4 min 59 s | not kept apart | the same run |
| its `swems cell sky130_fd_sc_hd__nor3_2 --arcs A_Y` on the 9 by 9 index | 2 | not kept | 1779 s of ngspice | the same run |
| its `signoff run signoff/swems.toml` | 2 | spec 996 s, faults 203 s | not kept apart | the same run |
| `.ci/run` (`make test`) | 2 (`taskset -c 0,1`) | 47 min 27 s | 5249 s | empty HOME, clean clone of 9283aab, beside the `swems cell-cost` run below on the other six cores |
| its tests | 2 | 5 min 7 s | not kept apart | the same run |
| its `swems cell sky130_fd_sc_hd__nor3_2 --arcs A_Y` on the committed 9 by 9 index (`make ci-cells`) | 2 | not kept | 1544 s of ngspice | the same run |
| its `signoff run signoff/swems.toml` | 2 | spec 892 s, faults 191 s | not kept apart | the same run |
| `swems cell sky130_fd_sc_hd__nor3_2 --refine`, all three arcs | 8 | 15 min 10 s | 6652 s, of which 6616 s of ngspice (A to Y 2173 s, B to Y 2052 s, C to Y 2391 s) | the code of 9283aab before its commit, with an empty cache |
| `swems cell-cost sky130_fd_sc_hd__nor3_2 --arcs B_Y` on the committed 9 by 9 index | 6 (`taskset -c 2-7`) | 68 min 35 s | 1444 s for the sensitivities against 22,657 s for the kit's 200-sample Monte Carlo of the same 81 nodes, a ratio of 15.7 | the code of 9283aab, beside the CI run above on the other two cores |
| signoff run of the nor3_2 part of `signoff/release.toml`, `--only spec,goals` | 8 | 1 min 42 s | 770 s | the configuration of 9283aab, which reports/cells.md names |
| `.ci/run` (`make test`) | 2 (`taskset -c 0,1`) | 37 min 9 s | 4037 s | empty HOME, clean clone of 0a8b4ab, only short test runs on the other six cores |
| its tests | 2 | 4 min 49 s | not kept apart | the same run |
| its `swems cell sky130_fd_sc_hd__nor3_2 --arcs A_Y` (`make ci-cells`) | 2 | 3 min 22 s | 399 s of ngspice | the same run |
| its `signoff run signoff/swems.toml` | 2 | spec 880 s, faults 158 s | not kept apart | the same run |
| `.ci/run` | 2 (`taskset -c 0,1`) | 39 min 31 s | 4160 s | empty HOME, clean clone of b069c64, other jobs on the other six cores |
| `.ci/run` before the cells, every bench of the CI sample | 2 (`taskset -c 0,1`) | 40 min 31 s | 4454 s | empty HOME, clean clone of f430af1, nothing else running |
| its refit of nfet_01v8 at 1/0.15 (the same fit as `make run`) | 2 | 8 min 32 s (reference 91 s, fit 421 s) | 963 s of ngspice | the same run |
| its switching refit of pfet_01v8_hvt at 1/0.15 | 2 | 63 s (reference 11 s, fit 52 s) | 115 s of ngspice | the same run |
| its `signoff run signoff/swems.toml` | 2 | spec 1321 s, faults 186 s | not kept apart | the same run |
| `swems cell sky130_fd_sc_hd__nor3_2`, all three arcs | 8 | 3 min 34 s | 1429 s of ngspice | the code of b069c64 before its commit |
| `swems cell-cost sky130_fd_sc_hd__nor3_2 --arcs A_Y` | 6 (`taskset -c 2-7`) | 18 min 2 s | 507 s for the sensitivities against 5614 s for the kit's 200-sample Monte Carlo of the same grid points, a ratio of 11.1 | the code of b069c64 |
| signoff run of the nor3_2 part of `signoff/release.toml`, `--only spec,goals` | 6 | 2 min 24 s | 776 s | the configuration of b069c64 with signoff's own nominal rows |
| `.ci/run` before CI's switching copies moved into its bench deck | 2 (`taskset -c 0,1`) | 45 min 44 s | 4994 s | empty HOME, clean clone of cd31700, nothing else running |
| `make release` | 6, beside a CI run on the other two, with the own references and the ngspice cache of an earlier release run | 1 h 8 min | 20,200 s | the cards, decks and code of 830d673 |
| `python -m swems.perf nfet_01v8 1/0.15` | 3, beside other jobs | not kept | 8983 s brute force against 191 s for the reference, a ratio of 47.1 | the bench and device code of c2f2759 |
| `signoff sim` of the nfet_01v8 1/0.15 deck, 1000 samples | 8 | 2 min 4 s | 561 s | the deck of c2f2759 |

CI must end within 60 minutes on two cores, so within 80 minutes of CPU. The CI run of f430af1 used 74.2 of them
with devices alone. To make room for the cells, CI's device sample now holds cs_open, cs_10k and the OTA of nfet_01v8
at 1/0.15, and the run of 0a8b4ab, with nor3_2 A to Y on the 5 by 5 grid, took 67.3 minutes. The committed 9 by 9
index of A to Y costs 162 decks where the grid cost 50: 1779 s of ngspice in the clean-clone run of d9504ea, against
399 s, and that run used 94.2 minutes of CPU, over the budget. So CI now builds only the validation nodes of A to Y,
25 nodes and 50 decks, whose readings at the three points equal those of the whole index (`swems cell-sigma` of both
records of the release run printed the same 24 figures). The clean-clone CI of a596d86 took 556 s of ngspice for them
and 75.2 minutes of CPU in all, and CI keeps one arc. The clean-clone CI of 0080d2e, which adds the tests of a new
cell (the hand check of the cell step's switching fit took 46 s of CPU, run alone), took 45.3 minutes of CPU. Every
part of that run took less than in the run of a596d86 on the same work (the 50 decks of A to Y 202 s of ngspice
against 556 s, the signoff spec rows 596 s against 955 s), so the difference lies in the machine and not in the
work. The clean-clone CI of 7bc427c, which adds einvp_1 TE to Z enable, the playback of both CI arcs and the sign
fault, took 51.4 minutes of CPU and 28 min 36 s, and that of cff8229, with nothing else running, 51.6 minutes and
28 min 35 s. Their nor3_2 A to Y took 276 s and 210 s of ngspice, between the two runs above, and at the ratio
between those two runs (1.66) the slowest machine seen would take about 85 minutes of CPU,
over the budget, though still about 48 minutes of wall time. The next cell that joins CI must therefore make room
first.

`make run` rewrites the committed card, so `git diff cards/` after it shows what the refit changed (nothing,
when the kit and ngspice are the ones that the card names).

`signoff` is the project's sign-off tool and is needed to pass the tests. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

## Benches

Every bench is one copy in a SPICE deck template (`swems/benches/bench.sp.j2`), and a deck holds any mix of copies.
Each copy prints its own figures, named BENCH_FIGURE (`cs_open_gm`, `ota5_offset`). gm, Rout and Av each have their
own AC run at 1 kHz on the same sample, and the decks run with `reltol = 1e-6`, because the sf and cg figures move by
under 0.1%.

| bench | circuit | figures |
|---|---|---|
| `cs_100` to `cs_1meg`, `cs_open` | common source, drain on an ideal inductor to the supply with R_D of 100, 1k, 10k, 100k, 1M ohm or open beside it | gm, Rout, Av |
| `sf` | source follower, gate at the bench VGS plus 0.3 V, source on an ideal current source | gm, Rout, Av |
| `cg` | common gate, gate at the bench VGS plus 0.3 V, source on an ideal current source, signal through 1 F into the source | gm, Rout, Av |
| `ota5` | five-transistor OTA, the flavour as the input pair, its complement as the mirror, ideal tail | gm, Rout, Av, offset |
| `par1` to `par8` | common source of N = 1, 2, 4 or 8 unit devices in parallel, R_D open | gm, Rout, Av |

| figure | AC run |
|---|---|
| Av | signal at the input, the bench's real load |
| Rout | inputs at AC ground, 1 A AC into the output |
| gm | signal at the gate, output shorted for AC by a 1 F capacitor switched in with `alter`, current through a 0 V source |

The gate bias puts (gm/Id) times the kit's threshold sigma at 0.2 on the nominal device, or gm/Id at 15 per volt
where that comes first, so no bench sits in weak inversion (nfet_01v8 at 1/0.5 never reaches 0.2). sf, cg and the OTA
run at the cs bench's drain current. nfet_g5v0d10v5 runs every bench at 5 V, the others at 1.8 V. The OTA's tail
takes twice the smaller of the two devices' bench currents. Its output goes back to the inverting input through 1e9
H, and the inverting input sits at AC ground through 1 F, so the operating point is a unity-gain follower, whose
output less its input is the offset, while the AC runs see the open loop.

| flavour under test | OTA mirror |
|---|---|
| nfet_01v8, nfet_01v8_lvt, special_nfet_01v8 | pfet_01v8_hvt at 1/0.15 |
| pfet_01v8_hvt, pfet_01v8 | nfet_01v8 at 1/0.5, because the pfets carry a small part of nfet_01v8's current at the same spread |
| nfet_g5v0d10v5 | ideal: the diode-side drain sits at the input common mode on a voltage source, whose current an F source copies into the output |

The ideal mirror holds each input device at half the tail current, so that OTA's gm, Rout and Av barely move and
only its offset is judged.

## How the fit works

The kit's reference is 1000 samples of every bench on the `tt_mm` section, run in chunks of at most 100
transistors. Chunk k is seeded with the base seed plus k, and the reference is refused when two chunks repeat each
other or a figure has no spread. The stand-in runs use the nominal `tt` section with these sources on each
transistor.

| source | where it sits | card field |
|---|---|---|
| sigma_l | added to the instance length | `sigma_l_nm` |
| sigma_vgs | voltage source in series with the gate | `sigma_vgs_mv` |
| drain coupling | a share of the device's own current across drain and source, per volt of its gate source | `id_per_vgs` (1/V) |
| sigma_id | a share of the device's own current across drain and source, drawn on its own | `sigma_id` |

The drain coupling is there because the kit's `delvto` also moves mobility, which a gate source alone misses in
strong inversion. On nfet_01v8 at 0.42/0.15, a gate source at the kit's own sigma gave 65% of the kit's gm SD.

The fit runs on cs (R_D open and 10 kohm), sf and cg. Stage one raises sigma_l alone, by doubling and then bisection,
until the SD error of Av is under 10%, or stops at the length bound. The bound keeps 5.6 sigma inside the widened
shortest bin, and a draw that would fall out of it is refused before any run. Stage two fits the variances of
sigma_l, sigma_vgs (and sigma_id) and the drain coupling with lmfit least squares on the SD errors of gm, Rout and
Av, from a start where the variances add up to the reference. It stops at the first point within 1%, or where least
squares ends. sigma_id enters only where two sources leave a fitted figure over 5%. Both stages share one cap of 60
evaluations.

A card entry needs every figure of its cs fit benches within 3% of its own reference at the cells' geometries, 3.5%
elsewhere, and it serves only the benches that also meet 3.5% on the same samples. sf and cg leave the fit when even
three independent sources can't bring them within the acceptance: at a fixed current the kit's `delvto` moves them
only through second-order terms. Predicted benches that miss, and sf and cg, are left out of the entry, and the entry
names the benches that it serves (`benches`) and those it leaves out with their worst error (`left_out`). The OTA is
outside the fit, because its prediction needs the mirror's card entry; the own check and signoff judge it.

The gate source of the fit reuses the reference's own threshold draws, so both sides share their sampling error.
The draw is minus (`delvto` less its nominal value), divided by the kit's sigma. The nominal value is read by an `op`
of the same instance on the nominal section (0 for nfet_01v8 at 1/0.15, -14.0 mV for pfet_01v8_hvt). Predictions use
fresh draws, and the OTA draws each matched pair's difference at the pair sigma through the card's pair conversion.

Which parameters the kit's mismatch draws is read from each flavour's subcircuit: the expressions with both `AGAUSS`
and `MC_MM_SWITCH`, and those that name them. The five continuous flavours draw `delvto`. special_nfet_01v8 draws
vth0, voff and toxe inside its model cards and keeps `delvto` at zero, so its reference reads the operating point's
`vth` of every device, and the paired draw is minus (`vth` less that of the same bench and device on the nominal
section), divided by the SD of that shift in the common-source benches. Its bias takes the sigma of the vth0
expression of the bin that holds W/L (14.4 mV at 0.36/0.15). Its fit misses, because the op vth does not move with
the voff draw (design review N2).

## Switching sets

The bench set of a card entry is fitted where the benches sit, at (gm/Id) times the threshold sigma near 0.2. A cell
transistor switches far from there, with VGS near the supply, VDS between the supply and half of it, and in a stack
with its source above the rail. The kit draws one threshold shift per device, and that shift also moves mobility
through BSIM4's vertical field, by a share that changes sign with the bias. A gate source alone is therefore 18% to
31% low on pfet_01v8_hvt 1/0.15 at VGS = 1.8 V and 9% to 17% high at 0.9 to 1.2 V, and the bench set's constant
coupling is 92% low at VGS = VDS = 1.8 V (`swems switch-fit pfet_01v8_hvt 1/0.15`, whose table is in
`reports/devices.md`).

The switching set has one draw per device, as the kit has, and it drives two elements:

| element | where it sits | card field |
|---|---|---|
| gate source | voltage source in series with the gate, at the kit's threshold sigma | `sigma_vgs_mv` |
| drain share | B source across drain and source carrying the gate draw times the share times the current of a 0 V sense source in the drain | `[switching.KEY.share]` |

The share is a quadratic in u, v and t, the physical VGS, VDS and VSB over the supply:

    share = c0 + c_u u + c_uu u^2 + c_v v + c_t t + c_vv v^2 + c_uv u v + c_ut u t    (per volt of the gate draw)

The source is the lower terminal of an nfet and the higher of a pfet, whatever the netlist calls it, because kit
netlists often name the rail terminal the drain (nor3_2's X2). The choice of the lower or higher terminal and |VDS| are
smoothed over 10 mV, and u is held at 0.4 from below, so the share is smooth for the transient solver and does not run
away in an off device. Three more B sources hold u, v and t on nodes of their own beside each device. The share's B
source taps the external drain node, so the sense source sees the device's current alone and the element adds exactly
the draw times the share times that current. Tapped on the device side, the element would feed on its own current,
and a one-sigma run can then lock a cell node far outside the rails (finding SW-R1). With the gate draw at zero every
element carries no current, so the nominal run is the kit's own.

The kit's reference is 1000 single-device copies on the mismatch section, in chunks of 100, each chunk stepped by
`alter` through twenty biases in DC operating points, so every bias sees the same copies. Chunk k is seeded with
5000 plus k, and the same refusals as the bench reference apply. Each bias is named by VGS, VDS and VSB in twelfths
of the supply (g9d8s3 is VGS 1.35 V, VDS 1.2 V and VSB 0.45 V at 1.8 V):

| use | biases |
|---|---|
| fit | g6d2s0, g6d6s0, g6d12s0, g8d2s0, g8d6s0, g8d12s0, g10d2s0, g10d6s0, g10d12s0, g12d2s0, g12d6s0, g12d12s0, g8d6s2, g10d4s2, g6d4s4, g8d6s4 |
| judged only | g9d9s0, g11d3s0, g7d3s3, g9d8s3 |

The fit pairs its gate draws with the reference's own. For the continuous flavours the gate draw is minus the
shift of `delvto` from the nominal device, and its sigma is the kit's from the `delvto` expression. special_nfet_01v8
varies vth0, voff and toxe inside its model card, so its gate draw is minus the shift of the operating-point vth at
g12d12s0. Its sigma comes from nominal runs in which the kit's own draw of one parameter is fixed at plus and minus
one and the others at zero: the op vth moves 14.65, 14.44 and 0 mV for toxe, vth0 and voff at 0.36/0.15, so the
sigma is their root-sum-square, 20.57 mV, and the card keeps the three steps (`draw_steps_mv`). The SD of one
1000-sample reference would carry its own 2.2% of sampling error into every prediction.

One stand-in run of the gate sources alone gives the current of every copy at every bias, and the SD at a bias is
exact in its share, so Gauss-Newton least squares on the SD errors of the sixteen fit biases needs no further run. A second stand-in run with the share's B sources checks all
twenty biases. A set is written only when every bias is within 3.5% of its own reference. A geometry that misses is
recorded in the card's `[switching_misses]` table with its worst biases, its cells are refused by name, and
`signoff/pending` lists it (`switch:FLAVOUR:KEY`). The card also keeps the SD errors of the gate source alone and of
the bench set on the same paired draws, for the report.

The switching sets cover every geometry that the cells use and the scaling law's held-out width of each flavour:
nfet_01v8 at 0.42, 0.64, 0.65, 0.84 and 1 um, pfet_01v8_hvt at 0.42, 0.64, 0.75 and 1 um, and special_nfet_01v8 at
0.36 um, all at L = 0.15 um. `swems switch-predict --law` gives a new width the kit's sigma there and each share
coefficient interpolated in width between the fitted sets of its length bin, with the held-out width left out. It
refuses a width outside the fitted ones, a flavour without a held-out width and a bin with fewer than three widths.

## Parameter card

`cards/FLAVOUR.toml` has one table a geometry and one law table a length bin. Besides the sources it holds the bias,
the kit's threshold sigma, the pair coefficient `a_vt_mv_um` (the sigma of the difference of two matched devices is
A_vt / sqrt(W L)), the SD errors of both stages, the seeds and the run that made it.

`swems law FLAVOUR` writes the scaling law of a length bin: sigma_vgs is k times the kit's own threshold sigma at
W/L, read from its `delvto` expression, and sigma_l is A_l / sqrt(W). The drain coupling is interpolated in W. One
width a flavour is held out of the law's fit and predicted, 0.84 um for nfet_01v8 and 0.64 um for pfet_01v8_hvt, and
signoff judges the prediction. The other four flavours have no held-out width, so they get no law, and the card's
`[no_law]` table says why for each length bin. `swems predict --law` refuses a flavour without a law, a width outside
the law's fitted widths, a length without fitted entries, and a bin with fewer than three widths.

Each entry also names the parameters that the kit draws (`kit_varies`) and the draw that paired the fit (`draw`,
`delvto` or `vth`).

The switching sets sit in `[switching.KEY]` tables beside the `[geometry.KEY]` tables of the bench sets, with their
share in `[switching.KEY.share]` and their biases in `fit_biases` and `judged_biases`. A geometry can have either set
alone: special_nfet_01v8 0.36/0.15 has a switching set and no bench set. Every command that reads a card names the set
that it reads on stderr. Cell propagation and playback read the switching set only, and the device benches read the
bench set only.

## Commands

| command | does |
|---|---|
| `swems bias FLAVOUR W/L` | gate bias of the benches |
| `swems reference FLAVOUR W/L [--benches NAMES]` | kit Monte Carlo, 1000 samples of every bench or the named ones, into `build/reference/` |
| `swems fit FLAVOUR W/L [--card PATH]` | reference if missing, the two stages, the card entry |
| `swems law FLAVOUR [--card PATH]` | the scaling law tables of the card |
| `swems predict FLAVOUR W/L --card PATH [--law]` | SD and mean of every figure of the entry's benches from fresh stand-in samples |
| `swems check FLAVOUR W/L --card PATH` | the card's predictions and pair sigma against the own reference, 10% |
| `swems deck FLAVOUR W/L --out PATH [--benches NAMES]` | the committed signoff deck, of every bench or the named ones |
| `swems switch-reference FLAVOUR W/L` | kit Monte Carlo of the drain current, 1000 copies at the twenty switching biases, into `build/reference/` |
| `swems switch-fit FLAVOUR W/L [--card PATH]` | switching reference if missing, the share's fit and check, the switching set or its miss in the card |
| `swems switch-predict FLAVOUR W/L --card PATH [--law]` | SD and mean of the drain current at every switching bias under the switching set, by Gauss-Hermite quadrature over its draw |
| `swems report [--signoff PATH]` | `reports/devices.md` from the cards, the run records and a signoff report, and a histogram of SD error a flavour in `build/report/` |
| `python -m swems.switching_report [--signoff PATH]` | the switching sets' section of `reports/devices.md`, from the cards and a signoff report |
| `python -m swems.signoff_config` | writes the switching decks, `signoff/swems.toml`, `signoff/release.toml` and the card rows of `signoff/pending` |
| `python -m swems.signoff_config --references` | runs the own reference of every card entry that `build/reference/` lacks |
| `python -m swems.perf FLAVOUR W/L` | CPU of the reference against the same samples run one deck a sample on the full library |
| `swems cell CELL [--arcs NAMES] [--cells PATH] [--cards PATH] [--no-fit] [--refine \| --validation-nodes]` | the switching set of every geometry that its card lacks, fitted into the card (refused by name with `--no-fit`), the DC truth table, then the signed sensitivities and sigma tables of the cell's arcs on their committed indexes, into `build/cells/CELL/ARC.json`; with `--refine`, each arc's index chosen afresh and written into `cells/CELL.toml`; with `--validation-nodes`, only the nodes that the validation points read |
| `swems cell-sigma CELL [--arcs NAMES]` | the sigma and nominal value of every validation point, read from those tables by bilinear interpolation |
| `swems cell-cost CELL [--arcs NAMES] [--samples N]` | the sensitivities of an arc and the kit's own Monte Carlo of the same grid points, both afresh, with their CPU |
| `swems cell-playback CELL [--arcs NAMES] [--samples N] [--seed N] [--cards PATH]` | the kit's 200-sample mismatch Monte Carlo at each arc's grid point, played back through the signed sensitivities of the same point; prints the slope and correlation of each delay, into `build/cells/CELL/playback.json` |
| `python -m swems.cell.report CELL --signoff PATH --run TEXT` | the cell's section of `reports/cells.md`, from its records and a signoff report of its validation rows |
| `python -m swems.cell.report --playback` | the playback section of `reports/cells.md`, from the playback record of every cell |

`swems --help` and `swems STEP --help` list every option with its default. The options `--build`, `-j`, `--kit`
and `--quiet` go before or after the step. predict and check read the OTA mirror's entry from
`cards/COMPLEMENT.toml` (`--mirror-card`) and refuse a missing one before any run. A geometry is refused before any
run when no bin of the flavour in the kit holds it. A bad input is one line on stderr and exit status 2.

Every ngspice run works in a folder of its own worker with one thread, and its measured figures are cached in
`build/cache/` by the SHA-256 of the deck, the run-time model file and the ngspice version. A run that prints an
ngspice error, fails to converge or misses a measure is an error, and its deck is kept in `build/failed/`. The one
exception is a cell deck whose operating point ngspice reaches only through its transient operating point, after
dynamic gmin, true gmin and source stepping have all failed: it is taken when every copy in it starts at its rail
and settles, its run record names it, and the cache keeps that note with the figures, so a cache hit names it too.
An interrupted command loses no finished run. On a terminal each step draws a progress bar; in a log it prints one
line at every tenth of its decks.

### Result files

Every result file is written to a temporary file in its own folder and renamed into place, and files that a command
reads, changes and writes back are held under a lock file beside them.

| file | holds |
|---|---|
| `build/reference/FLAVOUR_GEOMETRY_seedSEED_nSAMPLES.csv` | one reference: a row a sample and bench, with every device's `delvto` (or op `vth` for special_nfet_01v8) |
| `build/reference/switching_FLAVOUR_GEOMETRY_seedSEED_nSAMPLES.csv` | one switching reference: a row a copy, with its draw and its current at every bias |
| the same name with `.json` | its run record: device, bias, seed, samples of each bench, rows and the SHA-256 of the CSV |
| `build/runs/FLAVOUR_GEOMETRY.json` | run times and fit details, a table a step and reference seed |
| `cards/FLAVOUR.toml` | the fitted card |
| `build/report/FLAVOUR_sd_error.png` | histogram of the SD errors of a flavour, not committed |
| `build/cells/CELL/ARC.json` | one arc's grid, nominal values, signed sensitivities a transistor, second differences and sigma tables, and the decks whose start came from ngspice's transient operating point (`transient_op_starts`) |
| `build/cells/CELL/ARC_cost.json` | the CPU and deck counts of one arc's sensitivities against the kit's Monte Carlo of its index |
| `build/cells/CELL/pins.json` | the capacitance of each three-state output with its driver off, for the Liberty |
| `build/cells/CELL/playback.json` | the playback of every arc: slope, intercept and correlation of each delay, the sensitivities, predictions and delays of every sample, and the runs and CPU |
| `build/cells/CELL/ARC_refine.json` | one arc's refinement: its rounds, every middle with its reading and run, the worst middle of each table, the stand-in at the validation points and every point's signed sensitivities |

A reference file is refused, with its path, unless it holds exactly the samples that its run record names for every
bench and matches its SHA-256.

## Sign-off

`signoff/swems.toml` (CI) holds the committed deck of nfet_01v8 at 1/0.15, in which every bench is one copy, so one
signoff sample is one ngspice run (`signoff/decks/nfet_01v8_w1_l0p15.sp`, written by `swems deck`, which the release
runs; CI runs its CI benches inside `signoff/decks/ci.sp`, below). signoff's own 1000-sample mismatch Monte Carlo of it is the independent reference:
a command bench prints the card's predictions from 4000 fresh samples, and a goal bounds each figure's SD error at
10%, the OTA offset among them. signoff's faults can't be caught by goals, so two more command benches run the own
check: binding rows hold every figure of 2000 stand-in samples, and the card's pair sigma, within 10% of the own
reference. The small one (cs_open, the OTA and the pair row) is what the planted faults rerun
(`tests/faults/`). CI also judges nfet_g5v0d10v5 at 0.42/0.5 on its committed card, on cs_open, cs_10k, par4 and the
OTA, in a deck of those benches alone (`signoff/decks/nfet_g5v0d10v5_w0p42_l0p5_ci.sp`), against a fresh own
reference of the same four benches that `make ci-fit` runs into `build/reference/nfet_g5v0d10v5_w0p42_l0p5_ci.csv`. `signoff/release.toml` holds every geometry of the six flavours and the law's
held-out geometries. The rows of nfet_g5v0d10v5 run at 5 V (`at = {vdd = 5}`), which its card also names.
`signoff/swems.limits.toml` is the locked specification and is kept equal to its lock.

The switching sets are judged the same way. Each geometry has a committed deck of its twenty biases, one kit device a
bias in a DC operating point (`signoff/decks/switching_FLAVOUR_GEOMETRY.sp`), and signoff's 1000-sample Monte Carlo of
it gives the sigma of each bias's drain current. A command bench prints `swems switch-predict` of the same figures,
and a goal bounds each SD error at 10%. The switching set has one Gaussian draw per device, so the prediction is a
Gauss-Hermite quadrature over that draw: 24 stand-in runs a bias give the SD and mean with no sampling error. In a
probe on the committed sets of nfet_01v8 0.42/0.15, special_nfet_01v8 0.36/0.15 and pfet_01v8_hvt 1/0.15 (at g6d4s4,
g6d2s0 and g12d12s0, not committed), 16 and 60 nodes agreed within 2e-7 and 20,000 fresh draws within 0.16%.

CI refits the switching set of pfet_01v8_hvt 1/0.15 and judges it together with the committed set of nfet_01v8
0.65/0.15 in CI's deck (`signoff/decks/ci.sp`, written by `python -m swems.signoff_config`): the bench deck of
nfet_01v8 at 1/0.15 with one kit device a switching geometry after its own devices, which `alter` steps through the
twenty biases after the bench's analyses, as the own reference does. Most of a signoff sample's cost comes before its
first device: `signoff sim` of 100 samples, each deck held to one core, took 60 s of CPU for the bench deck, 51 s for
the switching copies in a deck of their own and 74 s for `ci.sp`, whose 40 bench figures in all 100 samples were those
of the bench deck alone within 3e-9 (probe decks of the same lines, built from the decks of 13edf10; not committed). A nominal run of `ci.sp`
gives the same figures as the bench deck and the switching decks of one device a bias (`tests/test_switching.py`). The
release configuration holds every switching set in decks of one device a bias, and judges the switching law at the
held-out widths against the same Monte Carlo. The fault `seed_reused_switching` plants the reused seed in the
switching reference, which must refuse it.

`make test` refits its sample into copies of the committed cards (`make ci-fit` copies `cards/nfet_01v8.toml` and
`cards/pfet_01v8_hvt.toml` to `build/cards/` first), so only the refitted entries are written again, and signoff's
`[[rebuilt]]` check holds each committed card equal to the built one. The results of the fits and of the release run
are in `reports/devices.md`.

## Cells

A cell is described in `cells/CELL.toml` in Liberty's names: its pins and functions, its arcs with `related_pin`,
`timing_sense`, `timing_type` and `when`, the named grid (`index_1` input slew from 20 to 80% in ns, `index_2` load in
pF, five values each) and the three validation points. `swems cell` first checks the function by a DC operating
point of the kit's netlist at every input vector. For each arc, node of the arc's index and output edge it then runs
one deck that holds a nominal copy of the cell and, for each transistor, a copy with that transistor's switching set
drawn at plus and at minus one sigma: a 0 V source in series with its gate and the drain share that follows it. All
copies of a deck share the solver's time points, so the small differences between them are not buried in step noise.
Every copy starts from the operating point and switches once, as signoff's own runs do. The transient length is that
of the slowest grid point (its ramp, delay and four output transitions), and each copy must start at its rail and
settle within 2% of the other, or the run is an error with its deck kept in `build/failed/`. The sigma of an entry is
the root-sum-square of the half differences. Every cell run, the tables, their validation and the pin capacitance
alike, uses the kit's schematic netlist (`sky130_fd_sc_hd.spice`), which has no layout parasitics, so the tables
describe that netlist and not the drawn cell. Against a Monte Carlo of the drawn cell's extracted netlist, the delay
sigma at small loads fails the bound, the tables reading low.

### The index of an arc

Each arc has its own index, which every table of the arc shares, nominal and sigma. It starts from the named grid and
gains points where the tables bend. `swems cell CELL --refine` runs the ratio middle of every grid cell like a node and
reads the four corners of the cell bilinearly at the middle, with the same interpolation as `swems cell-sigma`. Where a
reading misses its run by more than the trigger, both axes gain the middles of that cell's intervals, and the new rows
and columns run together with the middles of the cells they make.

| figure | trigger, the larger of |
|---|---|
| nominal delay and slew | 2.5% or 1 ps |
| sigma of delay and slew | 2% or 0.05 ps |

Refinement stops after two rounds, and an axis takes no more than nine points; where fewer places are left than
asked, the points asked by the cells furthest past their trigger go first. New nodes are rounded to four digits. A
table still past its trigger at the end is written as it is, and `reports/cells.md` gives its worst middle error. The
middles only steer the index: signoff judges the tables. `--refine` also runs the stand-in at each validation point
itself, so the report can split a validation error into interpolation and the rest. It writes the arc's index into a
generated block at the end of `cells/CELL.toml` (from the line that begins `# arc indexes`), under the file's lock,
and the refinement's middles, worst middles and point runs into `build/cells/CELL/ARC_refine.json`. `make release`
refines every arc.

Without `--refine`, `swems cell` runs the committed index as it stands, without middles, at the cost of its nodes
alone. An arc without a committed index runs the named grid. `--validation-nodes` runs only the nodes that the
bilinear readings at the validation points take: on each axis a point's own node or the two nodes around it (5 by 5
of the 9 by 9 for nor3_2). Read at the points, those tables give exactly what the whole index gives, so CI judges the
release's readings at the cost of 25 nodes. The loader refuses a
committed index that is garbled, does not rise, holds fewer than five or more than nine points an axis, or drops a
node of the named grid, and `swems cell-sigma` refuses a record that is not on the arc's committed index.

The validation points sit where refinement never puts a node:

| point | where, in log terms | nor3_2 |
|---|---|---|
| `grid_point` | a node of the named grid | 0.122 ns, 6.84 fF |
| `off_grid` | a third of the way through the second interval of both axes | 0.0531 ns, 2.86 fF |
| `last_interval` | five sixths of the way through the last interval of both axes | 1.217 ns, 74.4 fF |

An index with a node within 5% of an interval (in log terms) of `off_grid` or `last_interval`, one that moves
`last_interval` out of the last interval or one without a node at `grid_point` is refused, by the loader and by
`--refine` before it runs the points.

### Validation

signoff judges the tables at the three points of every arc. The committed deck `signoff/decks/cell_CELL.sp` holds one
copy of the kit's cell for each arc, point and output edge, each with its own ramp and load, so one signoff sample is
one transient run. signoff's 200-sample Monte Carlo of it is the reference, `swems cell-sigma` prints the
interpolated sigmas of the tables that the run has just built, and a goal bounds each sigma, delay and transition
alike, at 15% or 0.2 ps, the larger. An arc with a sigma table of either kind past its bound in the release run is
left out of the tables that a Liberty will write and stands in `signoff/pending` by name with its measured error
(`CELL_MISSES` in `swems/signoff_config.py`). Its rows stay in both configurations as figures without a bound, so
every run shows where it stands.

Every arc of nor3_2 stands there now. The fall_transition sigma at the last-interval point reads 9% to 17% low
against signoff's Monte Carlo on all three arcs (A to Y -17.0% in the release deck, B to Y and C to Y -11.7% and
-9.3% there and -17.4% and -15.8% in a deck without A to Y), while every delay sigma and every other point is
inside its bound. The index is not the cause: at A to Y's point the table reads +5.3% against the stand-in run at the
point itself, and that run is -21.2% against the Monte Carlo. The output slope there answers the A-input NMOS pair
quadratically, and first order cannot see it (`method:transition_second_order` in `signoff/pending`). It fails by more
at the tables' slow, light corner (1.5 ns into 0.5 fF), where the output moves while the input is still mid-rail, and
no validation point lies there.

einvp_1 has one miss of the same kind at a different cause. Its A to Z fall_transition sigma at the last-interval
point reads +17.4% against the Monte Carlo, because the 9 by 9 table bends inside the last interval (+24.2% on the
stand-in run at the point, which itself is -5.5%). Every enable and disable figure is inside its bound.

CI builds nor3_2 A to Y and einvp_1 TE to Z enable at the validation nodes of their committed 9 by 9 indexes (`make
ci-cells`, which passes `--validation-nodes` and `--no-fit`) on the switching sets of `build/cards/`, runs their
validation rows (`signoff/decks/cell_CELL_ci.sp`) and plays both arcs back. The last-interval fall_transition sigma
of nor3_2 A to Y is reported while the arc stands in `signoff/pending`, and every other figure gates. The whole
index of every arc is built by `make release`, and the release holds every arc. The results are in
`reports/cells.md`.

To leave CPU for the cell rows, CI's own device sample holds the benches of the plan's CI decks that the card entry
of nfet_01v8 at 1/0.15 keeps (cs_open, cs_10k and the OTA, `signoff/decks/nfet_01v8_w1_l0p15_ci.sp`); the release
runs every bench.

### Three-state outputs

einvp_1 drives Z only while TE is high, which its description gives as Liberty's `three_state = "(!TE)"` on pin Z.
Its arcs are A to Z (`combinational`, `when = "TE"`) and TE to Z as `three_state_enable` and `three_state_disable`. A
three-state arc has no `when`: for each output edge it takes the side state that makes the edge, A low for Z rising
and A high for Z falling on enable. In Liberty's convention a disable arc's cell_rise is 0 to Z and its cell_fall 1 to
Z, and it has no transition tables, because a high-impedance output has no slew.

| arc | copy | delay from the related pin's 50% to |
|---|---|---|
| A to Z | TE high, Z into its load capacitor | Z at 50% |
| TE to Z enable | Z held at the other rail by a 1 mS conductance that lets go 25 ps before TE moves | Z at 50% |
| TE to Z disable | Z into a 100 kOhm pull to the other rail as well as its capacitor | Z 10% of the supply from the level it was driven to |

The load index of Z is the whole load of its net, because OpenSTA adds a three-state driver's own pin capacitance to
the net. Each deck's capacitor is the index less Z's capacitance with the driver off, which `swems cell` measures
first as charge over swing with TE low (1.41 fF on the kit's schematic netlist, the mean over both ramps and both
levels of A) and writes to `build/cells/CELL/pins.json` for the Liberty. The grid's first load, 2.426 fF, leaves about
1 fF of capacitor, and a load at or under the pin capacitance is refused. The DC truth table reads Z twice at every
input vector, pulled to each rail through 1 MOhm: driven, Z keeps the function's level, and off, it follows the pull.

### Playback

Sigma alone cannot show a wrong sign, so each arc is also played back sample by sample at its grid point. `swems
cell-playback` runs its own 200-sample Monte Carlo of the kit's mismatch section (seeds 9300 on), one copy of the
kit's cell for each arc and output edge in one deck, and reads every transistor's `delvto` draw with one `show m :
delvto`. The draw less that instance's `delvto` in the nominal section, with its sign flipped for either polarity,
is the transistor's gate source, and the signed sensitivities of the same point predict each sample's delay change.
The regression slope of the Monte Carlo delays on the predictions must lie in 0.8 to 1.2, which a spec row of the
cell's playback bench holds in both configurations. The conversion shares no code with the propagation.

| cell | slopes of the release playback | correlations |
|---|---|---|
| nor3_2 | 0.995 to 1.010 | 0.998 and above |
| einvp_1 | 0.880 (TE to Z disable fall) to 1.063 | 0.989 and above |

The planted fault `nmos_pmos_signs_swapped` negates every NMOS slope. On einvp_1 TE to Z rise the NMOS that inverts TE
and the output PMOS push the delay opposite ways (-0.119 and +0.149 ps/mV at the grid point), so the fault takes that
slope below 0.8, and signoff's `[[fault]]` names its row.

### A new cell

A cell that no committed description holds is characterised by writing its description and running one command.
The worked example is sky130_fd_sc_hd__o21ai_1, Y = !((A1 | A2) & B1), whose description is
`doc/examples/sky130_fd_sc_hd__o21ai_1.toml`. Its pfet_01v8_hvt X1 is 0.7/0.15, a width that no committed card
holds (pfet_01v8_hvt has sets at 0.42, 0.64, 0.75 and 1).

1. Write `CELL.toml` as `cells/sky130_fd_sc_hd__nor3_2.toml` is written, in Liberty's names:

   | table | holds |
   |---|---|
   | `cell` | the kit's cell name, which is also the file's name |
   | `pins.NAME` | `direction`, and `function` on an output (`!`, `&`, `\|`, `^`, brackets) |
   | `pg_pins` | each supply pin and its `pg_type` |
   | `grid` | five slews (`index_1`, ns) and five loads (`index_2`, pF) in equal ratios, from the kit's least index to its largest slew and to the output's `max_capacitance` in the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`: value k is low times (high / low) to the power k / 4 |
   | `validation` | `grid_point` on a node, `off_grid` a third of the way through the second interval of both axes, `last_interval` five sixths through the last, in log terms |
   | `[[arc]]` | `pin`, `related_pin`, `timing_sense`, `timing_type` and a `when` that sets every other input so that the output switches; an input that switches the output under two side states, as in a non-unate XOR, takes one arc for each, named `A_X_B` and `A_X_nB` |

   The loader refuses a description whose arcs do not switch under their `when`, whose sense disagrees with the
   function, or whose validation points sit elsewhere, and `swems cell` refuses a grid outside the kit's range.
2. Run it:

       swems cell sky130_fd_sc_hd__o21ai_1 --cells doc/examples

   The command checks the grid against the kit's range, then looks up every transistor's switching set in
   `cards/FLAVOUR.toml`. Each geometry without one is named on stderr, and its switching reference (1000 kit samples at
   the twenty switching biases) and fit run as `swems switch-fit` runs them, with the same seeds; the set is written
   into the card under the card's lock and by a rename, re-reading the card there, so a set that another command
   wrote meanwhile stays. Then the DC truth table at every input vector, and every arc at the 25 nodes of its grid,
   both output edges:

       sky130_fd_sc_hd__o21ai_1: pfet_01v8_hvt W/L = 0.7/0.15 (X1) has no switching set in cards/pfet_01v8_hvt.toml; running its switching reference and fit as swems switch-fit would
       switching set of pfet_01v8_hvt W/L = 0.7/0.15 written to cards/pfet_01v8_hvt.toml: worst fit bias g6d4s4 -0.60%, worst judged bias g11d3s0 -0.33%
       sky130_fd_sc_hd__o21ai_1: the transistor netlist gives the function at all 8 input vectors
       A1_Y: 50 decks of 13 copies run and 0 taken from the cache, 47 s of CPU, written to build/cells/sky130_fd_sc_hd__o21ai_1/A1_Y.json
       ...
       A1_Y cell_rise sigma 1.105 to 29.59 ps

3. The tables are in `build/cells/CELL/ARC.json` (nominal, sigma, signed sensitivities). `swems cell CELL --refine`
   chooses each arc's index where its tables bend and writes it into the description, and `swems cell-sigma` reads
   the tables at the validation points. signoff judges a cell once `swems/signoff_config.py` names it in `CELLS`,
   which writes its validation deck and rows.

The run of step 2 took 54 s of wall time with `-j 4` and 198 s of CPU: 12 s for the switching reference of
pfet_01v8_hvt 0.7/0.15, 33 s for its fit and 47 s to 51 s of ngspice for each of the three arcs (the code of
f3140fb, on a copy of the committed cards, `--cards`, and an empty build folder, nothing else running). At
the grid point, A1 to Y reads cell_rise 202 ps with a sigma of 3.13 ps.

A set that misses its acceptance stops the cell with the set's errors. The miss is written into the card's
`[switching_misses]`, `python -m swems.signoff_config` lists it in `signoff/pending`, and later runs stop on it
without fitting again. With `--no-fit`, which `make ci-cells` and `make release` pass, a missing set is an error
that names each geometry and the `swems switch-fit` command that fits it, so a sign-off run never changes a card.
An empty or unreadable card is an error, and it is left as it is.

Some cells need ngspice's transient operating point. On sky130_fd_sc_hd__xor2_1 (description in
`tests/cases/cells/`), all 25 output-rise decks of A to X with B high, and all 25 of B to X with A high, reach their
operating point only that way: dynamic gmin, true gmin and source stepping fail, then "Transient op finished
successfully", and every copy starts at its rail and settles (a run of all four arcs on the 5 by 5 grid, 21 copies a
deck, not committed). Such a deck is taken, `swems cell` names the decks on stderr, and the record lists them in
`transient_op_starts`. Any other ngspice warning or error, or a copy that does not start at its rail, stays an error
with its deck kept.

## Kit reading

The mismatch section and its nominal twin are read from `libs.tech/combined/sky130.lib.spice`: the nominal
section has every switch off, and its twin turns `MC_MM_SWITCH` on over the same files. The run-time model file
holds the section's switches, its parameter files and only the subcircuits a deck uses. It lowers `lmin` of the
shortest length bin by 30 nm, so a stand-in draw below the kit's minimum length still finds a model. Every flavour
simulates 10 nm below its minimum length. The pfet cards stop converging before the lowered edge, below about
0.128 um (pfet_01v8_hvt) and 0.124 um (pfet_01v8) at W = 1 um in a length sweep that is not committed.
`tests/test_flavours.py` holds the case at 0.12 um as a listed miss, and `signoff/pending` names it.

## Layout

| path | contents |
|---|---|
| `swems/kit/` | section reading, run-time model file, the kit's threshold sigma |
| `swems/spice/` | ngspice runner, cache and worker pool |
| `swems/benches/` | SPICE deck templates |
| `swems/mismatch/` | reference, stand-in sources, fit, card, scaling law, switching sets |
| `swems/cell/` | cell descriptions, the kit's cell netlists, truth table, propagation, tables, validation deck, report |
| `cards/` | fitted cards |
| `cells/` | cell descriptions: pins, functions, arcs in Liberty's names, the named grid, the validation points and each arc's committed index |
| `signoff/` | configurations, committed decks and the pending list |
| `tests/cases/`, `tests/fixtures/`, `tests/faults/` | own inputs, outside files, planted bugs |
| `reports/` | short reports, each naming the run that made it |
| `doc/` | the design review, and `doc/examples/` the description of the README's worked example of a new cell |
