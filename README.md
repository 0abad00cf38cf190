# SWEMS

SWEMS (Sigma With Equivalent Mismatch Sources) fits a few Gaussian stand-in sources to a sky130 device flavour
against the kit's own mismatch Monte Carlo, keeps them in a parameter card, and predicts the spread of a circuit
from a few ngspice runs of the nominal device instead of a full Monte Carlo. The method is the two-stage fit of "A
novel algorithm to study the impact of the mismatch on analog building blocks" (Section 3). This first slice
covers nfet_01v8 at W/L = 1/0.15 on the common-source bench. Cells, their arcs and the Liberty come later, and
`signoff/pending` lists every part of the requirements that is not built yet.

## Two commands

On a fresh machine with ngspice, the sky130A kit under `$PDK_ROOT`, Python 3.11 or newer and the `signoff`
command:

    make run     # installs, fits nfet_01v8 at 1/0.15 and rewrites its entry in the committed cards/nfet_01v8.toml
    make test    # installs, runs the tests, refits the CI sample into build/ and runs signoff on it

Both install the Debian packages they use (`.ci/install-packages`) and a virtual environment in `.venv` with
numpy, scipy, lmfit, pandas, jinja2 and pytest. `.ci/run` prints `signoff/pending`, refuses an accuracy gate on
it, and calls `make test`. Both take a count of ngspice runs at once, such as `make run JOBS=2`, and use every core
without it. Make exports the count as `SWEMS_JOBS`, which swems takes as the default of its `-j`.

Each time below includes the install of the virtual environment, and the CPU is user time of the whole job.

| job | cores | wall time, CPU | run |
|---|---|---|---|
| `make run`, empty cache | 8 | 3 min 33 s, 882 s of CPU | clean clone of 4b27f6e |
| `make run JOBS=2`, empty cache | 2 | 10 min 6 s, 907 s of CPU | clean clone of 8cfaeef, held to 2 cores with taskset |
| `make test` (`.ci/run`) | 8 | 9 min 3 s, 2493 s of CPU | `.ci/run` with an empty HOME on a clean clone of ce90f1c |

`make run` rewrites the committed card, so `git diff cards/` after it shows what the refit changed (nothing,
when the kit and ngspice are the ones that the card names).

`signoff` is the project's sign-off tool and is needed to pass the tests. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

## How the fit works

The kit's reference is 1000 samples of the `tt_mm` section, run in chunks of at most 100 transistors. Chunk k is
seeded with the base seed plus k, and the reference is refused when two chunks repeat each other or a figure
has no spread. The stand-in runs use the nominal `tt` section with up to three sources a transistor.

| source | where it sits | card unit |
|---|---|---|
| sigma_l | added to the instance length | nm |
| sigma_vgs | voltage source in series with the gate | mV |
| sigma_id | current-controlled source across drain and source, a share of the device's own current | 1 |

Stage one raises sigma_l alone, by doubling and then bisection, until the SD error of Av is under 10%. Where it
reaches the length bound first, it stops there and stage two takes over. The bound keeps 5.6 sigma inside the
widened shortest bin, which leaves under 1% chance that any of 540,000 draws falls out of it, and a draw that
would is refused before any run. Stage two adds
sigma_vgs and refines with lmfit least squares (finite difference step of 1%) over gm, Rout and Av of the fit
benches, aiming at 5%. sigma_id enters when a fitted or a predicted figure is still over the 3.5% acceptance
with two sources, and the card records which figure it was. Both stages share one cap of 60 evaluations. A card entry
is written only when every figure, fitted or predicted, is within 3.5% of its own reference.

The gate source of the fit reuses the reference's own threshold draws, so both sides share their sampling
error. The draw is minus (`delvto` less its nominal value), divided by the kit's sigma. The nominal value is read
by an `op` of the same instance on the nominal section, because the kit need not set it to zero: nfet_01v8 reads
0 at 1/0.15 and pfet_01v8_hvt reads -14.0 mV, one mismatch sigma (`tests/test_nominal_delvto.py`). The card
records it as `nominal_delvto_mv`. Predictions use fresh draws.

## Benches and figures

The cs bench is a SPICE deck template (`swems/benches/cs.sp.j2`). The drain sits on an ideal inductor to the
supply, with R_D in parallel, so the bias current is the same for every R_D. Each figure has its own AC run at
1 kHz on the same sample.

| figure | AC run |
|---|---|
| Av | signal at the gate, real load |
| Rout | gate grounded for AC, 1 A AC into the drain |
| gm | signal at the gate, drain shorted for AC by a 1 F capacitor switched in with `alter`, current through a 0 V source |

| R_D | role |
|---|---|
| open, 10 kohm | fitted |
| 100 ohm, 1 kohm, 100 kohm, 1 Mohm | predicted, checked against the own reference before the card is written |

The gate bias puts (gm/Id) times the kit's threshold sigma at 0.2 on the nominal device (0.834 V for nfet_01v8
at 1/0.15, where the kit's sigma is 20.4 mV).

## Commands

| command | does |
|---|---|
| `swems bias FLAVOUR W/L` | gate bias of the benches |
| `swems reference FLAVOUR W/L` | kit Monte Carlo, 1000 samples at each of the 6 loads, into `build/reference/` |
| `swems fit FLAVOUR W/L [--card PATH]` | reference if missing, the two stages, the card entry |
| `swems predict FLAVOUR W/L --card PATH` | SD and mean of every figure from 20,000 stand-in samples |
| `swems check FLAVOUR W/L --card PATH` | the card's predictions and pair sigma against the own reference, 10% |
| `swems deck FLAVOUR W/L --out PATH` | the committed signoff deck |
| `python -m swems.signoff_config` | writes `signoff/swems.toml` |
| `python -m swems.report FLAVOUR GEOMETRY` | writes `reports/FLAVOUR.md` from the records of a `make test` run |

`swems --help` and `swems STEP --help` list every option with its default. The options `--build`, `-j`, `--kit`
and `--quiet` go before or after the step. A geometry is refused before any run when no bin of the flavour in
the kit holds it, and the message gives the kit's range (for nfet_01v8, L from 0.15 to under 20.2 um and W from
0.42 to under 1010 um). Sizes must be positive, so `-1/0.15` is refused by name. A bad input is one line on
stderr and exit status 2.

Every ngspice run works in a folder of its own worker with one thread, and its measured figures are cached in
`build/cache/` by the SHA-256 of the deck, the run-time model file and the ngspice version. A run that prints an
ngspice error, fails to converge or misses a measure is an error, and its deck is kept in `build/failed/`. An
interrupted command loses no finished run: the same command again takes them from the cache and goes on. A
worker folder left by a killed command is removed by the next command on the same build folder. On a terminal
each step draws a progress bar; in a log it prints one line at every tenth of its decks.

### Result files

Two commands may share a build folder, as signoff's benches do. Every result file is written to a temporary file
in its own folder and renamed into place, so a reader sees the old file or the new one, never a mix. Files that a
command reads, changes and writes back (a card, the run record) are held under a lock file beside them for that
time.

| file | holds |
|---|---|
| `build/reference/FLAVOUR_GEOMETRY_seedSEED_nSAMPLES.csv` | one reference: a row a sample and load |
| the same name with `.json` | its run record: device, bias, seed, samples at each load, rows and the SHA-256 of the CSV |
| `build/runs/FLAVOUR_GEOMETRY.json` | run times and fit details, a table a step and reference seed |
| `cards/FLAVOUR.toml` | the fitted card, a table a geometry |

A reference is keyed by its base seed and sample count, so runs of two seeds never share a file, and a second
command of the same seed waits for the first and takes its runs from the cache. A reference file is refused, with
its path, unless it holds exactly the samples that its run record names at every load and matches its SHA-256.
`swems check` reads the reference whose seed and sample count the card names.

## Kit reading

The mismatch section and its nominal twin are read from `libs.tech/combined/sky130.lib.spice`: the nominal
section has every switch off, and its twin turns `MC_MM_SWITCH` on over the same files. The run-time model file
holds the section's switches, its parameter files and only the subcircuits a deck uses. It lowers `lmin` of the
shortest length bin by 30 nm, so a stand-in draw below the kit's minimum length still finds a model.

## Sign-off

`signoff/swems.toml` is generated by `python -m swems.signoff_config`. It holds one committed deck for nfet_01v8
at 1/0.15 with every cs load, and signoff's own 1000-sample mismatch Monte Carlo of it is the independent
reference. A command bench prints the card's predictions, and a goal bounds each figure's SD error at 10%.
signoff's faults can't be caught by goals, so a second command bench runs the own check: binding rows hold
every figure of 2000 stand-in samples, and the card's pair sigma, within 10% of the fresh own reference. The
planted faults (`tests/faults/`) must turn these rows from pass to fail, and a reused seed must also make the
reference refuse its chunks. `signoff/swems.limits.toml` is the locked specification and is kept equal to its lock.

`make test` refits its sample into a copy of the committed card (`make ci-fit` copies `cards/nfet_01v8.toml` to
`build/cards/` first), so only the refitted geometry is written again and every other entry stays as committed.
signoff's `[[rebuilt]]` check then holds the committed card equal to the built one.

## Layout

| path | contents |
|---|---|
| `swems/kit/` | section reading, run-time model file, the kit's threshold sigma |
| `swems/spice/` | ngspice runner, cache and worker pool |
| `swems/benches/` | SPICE deck templates |
| `swems/mismatch/` | reference, stand-in sources, fit, card |
| `cards/` | fitted cards |
| `signoff/` | configuration, committed decks and the pending list |
| `tests/cases/`, `tests/fixtures/`, `tests/faults/` | own inputs, outside files, planted bugs |
| `reports/` | short reports, each naming the run that made it |
| `doc/` | the design review |
