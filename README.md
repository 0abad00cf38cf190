# SWEMS

SWEMS (Sigma With Equivalent Mismatch Sources) fits a few Gaussian stand-in sources to a sky130 device flavour
against the kit's own mismatch Monte Carlo, keeps them in a parameter card, and predicts the spread of a circuit
from a few ngspice runs of the nominal device instead of a full Monte Carlo. The method is the two-stage fit of "A
novel algorithm to study the impact of the mismatch on analog building blocks" (Sections 3 to 5). Six flavours sit
on every bench of that paper: nfet_01v8 and pfet_01v8_hvt at every geometry that the first cells use,
nfet_01v8_lvt, pfet_01v8 and nfet_g5v0d10v5 at four geometries each, and special_nfet_01v8, which dfxtp_1 uses, at
0.36/0.15. Cells, their arcs and the Liberty come later. `signoff/pending` lists every part of the requirements that
is not built yet, every geometry whose fit missed, and every bench that a card entry leaves out, with its error.

## Two commands

On a fresh machine with ngspice, the sky130A kit under `$PDK_ROOT`, Python 3.11 or newer and the `signoff`
command:

    make run     # installs, fits nfet_01v8 at 1/0.15 and rewrites its entry in the committed cards/nfet_01v8.toml
    make test    # installs, runs the tests, refits the CI sample into build/, runs the own reference of the second CI geometry and runs signoff on both

Both install the Debian packages they use (`.ci/install-packages`) and a virtual environment in `.venv` with
numpy, scipy, lmfit, pandas, jinja2, matplotlib and pytest. `.ci/run` prints `signoff/pending`, refuses an accuracy gate on
it, and calls `make test`. Both take a count of ngspice runs at once, such as `make run JOBS=2`, and use every core
without it. Make exports the count as `SWEMS_JOBS`, which swems takes as the default of its `-j`. `make release`
runs the own references that are missing under `build/reference/` and then `signoff/release.toml`, which holds every
flavour, geometry and bench.

Each time below is of one run named in its row. CPU is user plus system time of the whole job.

| job | cores | wall time | CPU | run |
|---|---|---|---|---|
| `.ci/run` (`make test`) | 8 | 15 min 14 s | 4395 s | empty HOME, clean clone of 5cf4ef0 |
| its refit of nfet_01v8 at 1/0.15 (the same fit as `make run`) | 8 | 2 min 26 s (reference 25 s, fit 120 s) | 949 s | the same run |
| `make release` | 8, with the references already under `build/` | 1 h 22 min | 33,832 s | the committed cards of 67d09d7, six flavours |
| `python -m swems.perf nfet_01v8 1/0.15` | 3, beside other jobs | not kept | 8983 s brute force against 191 s for the reference, a ratio of 47.1 | the bench and device code of c2f2759 |
| `signoff sim` of the nfet_01v8 1/0.15 deck, 1000 samples | 8 | 2 min 4 s | 561 s | the deck of c2f2759 |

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

## Commands

| command | does |
|---|---|
| `swems bias FLAVOUR W/L` | gate bias of the benches |
| `swems reference FLAVOUR W/L` | kit Monte Carlo, 1000 samples of every bench, into `build/reference/` |
| `swems fit FLAVOUR W/L [--card PATH]` | reference if missing, the two stages, the card entry |
| `swems law FLAVOUR [--card PATH]` | the scaling law tables of the card |
| `swems predict FLAVOUR W/L --card PATH [--law]` | SD and mean of every figure of the entry's benches from fresh stand-in samples |
| `swems check FLAVOUR W/L --card PATH` | the card's predictions and pair sigma against the own reference, 10% |
| `swems deck FLAVOUR W/L --out PATH [--benches NAMES]` | the committed signoff deck, of every bench or the named ones |
| `swems report [--signoff PATH]` | `reports/devices.md` from the cards, the run records and a signoff report, and a histogram of SD error a flavour in `build/report/` |
| `python -m swems.signoff_config` | writes `signoff/swems.toml`, `signoff/release.toml` and the card rows of `signoff/pending` |
| `python -m swems.signoff_config --references` | runs the own reference of every card entry that `build/reference/` lacks |
| `python -m swems.perf FLAVOUR W/L` | CPU of the reference against the same samples run one deck a sample on the full library |

`swems --help` and `swems STEP --help` list every option with its default. The options `--build`, `-j`, `--kit`
and `--quiet` go before or after the step. predict and check read the OTA mirror's entry from
`cards/COMPLEMENT.toml` (`--mirror-card`) and refuse a missing one before any run. A geometry is refused before any
run when no bin of the flavour in the kit holds it. A bad input is one line on stderr and exit status 2.

Every ngspice run works in a folder of its own worker with one thread, and its measured figures are cached in
`build/cache/` by the SHA-256 of the deck, the run-time model file and the ngspice version. A run that prints an
ngspice error, fails to converge or misses a measure is an error, and its deck is kept in `build/failed/`. An
interrupted command loses no finished run. On a terminal each step draws a progress bar; in a log it prints one
line at every tenth of its decks.

### Result files

Every result file is written to a temporary file in its own folder and renamed into place, and files that a command
reads, changes and writes back are held under a lock file beside them.

| file | holds |
|---|---|
| `build/reference/FLAVOUR_GEOMETRY_seedSEED_nSAMPLES.csv` | one reference: a row a sample and bench, with every device's `delvto` (or op `vth` for special_nfet_01v8) |
| the same name with `.json` | its run record: device, bias, seed, samples of each bench, rows and the SHA-256 of the CSV |
| `build/runs/FLAVOUR_GEOMETRY.json` | run times and fit details, a table a step and reference seed |
| `cards/FLAVOUR.toml` | the fitted card |
| `build/report/FLAVOUR_sd_error.png` | histogram of the SD errors of a flavour, not committed |

A reference file is refused, with its path, unless it holds exactly the samples that its run record names for every
bench and matches its SHA-256.

## Sign-off

`signoff/swems.toml` (CI) holds the committed deck of nfet_01v8 at 1/0.15, in which every bench is one copy, so one
signoff sample is one ngspice run. signoff's own 1000-sample mismatch Monte Carlo of it is the independent reference:
a command bench prints the card's predictions from 4000 fresh samples, and a goal bounds each figure's SD error at
10%, the OTA offset among them. signoff's faults can't be caught by goals, so two more command benches run the own
check: binding rows hold every figure of 2000 stand-in samples, and the card's pair sigma, within 10% of the own
reference. The small one (cs_open, the OTA and the pair row) is what the planted faults rerun
(`tests/faults/`). CI also judges nfet_g5v0d10v5 at 0.42/0.5 on its committed card, on cs_open, cs_10k, par4 and the
OTA, in a deck of those benches alone (`signoff/decks/nfet_g5v0d10v5_w0p42_l0p5_ci.sp`), against a fresh own
reference that `make ci-fit` runs. `signoff/release.toml` holds every geometry of the six flavours and the law's
held-out geometries. The rows of nfet_g5v0d10v5 run at 5 V (`at = {vdd = 5}`), which its card also names.
`signoff/swems.limits.toml` is the locked specification and is kept equal to its lock.

`make test` refits its sample into a copy of the committed card (`make ci-fit` copies `cards/nfet_01v8.toml` to
`build/cards/` first), so only the refitted geometry is written again, and signoff's `[[rebuilt]]` check holds the
committed card equal to the built one. The results of the fits and of the release run are in `reports/devices.md`.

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
| `swems/mismatch/` | reference, stand-in sources, fit, card, scaling law |
| `cards/` | fitted cards |
| `signoff/` | configurations, committed decks and the pending list |
| `tests/cases/`, `tests/fixtures/`, `tests/faults/` | own inputs, outside files, planted bugs |
| `reports/` | short reports, each naming the run that made it |
| `doc/` | the design review |
