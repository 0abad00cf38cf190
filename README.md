# SWEMS

SWEMS (Sigma With Equivalent Mismatch Sources) fits a few Gaussian stand-in sources to a sky130 device flavour
against the kit's own mismatch Monte Carlo, keeps them in a parameter card, and predicts the spread of a circuit
from a few ngspice runs of the nominal device instead of a full Monte Carlo. The method is the two-stage fit of "A
novel algorithm to study the impact of the mismatch on analog building blocks" (Section 3). This first slice
covers nfet_01v8 at W/L = 1/0.15 on the common-source bench. Cells, their arcs and the Liberty come later, and
`signoff/pending` lists every part of the requirements that is not built yet.

## Two commands

On a fresh machine with ngspice, the sky130A kit under `$PDK_ROOT` and the `signoff` command:

    make run     # installs, fits nfet_01v8 at 1/0.15 and prints the card (cards/nfet_01v8.toml)
    make test    # installs, runs the tests, refits the CI sample into build/ and runs signoff on it

Both install the Debian packages they use (`.ci/install-packages`) and a virtual environment in `.venv` with
numpy, scipy, lmfit, pandas, jinja2 and pytest. `.ci/run` prints `signoff/pending`, refuses an accuracy gate on
it, and calls `make test`.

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

The gate source of the fit reuses the reference's own threshold draws (minus `delvto`, divided by the kit's
sigma), so both sides share their sampling error. Predictions use fresh draws.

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
| `swems reference FLAVOUR W/L` | kit Monte Carlo into `build/reference/` |
| `swems fit FLAVOUR W/L [--card PATH]` | reference if missing, the two stages, the card entry |
| `swems predict FLAVOUR W/L --card PATH` | SD and mean of every figure from 20,000 stand-in samples |
| `swems check FLAVOUR W/L --card PATH` | the card's predictions and pair sigma against the own reference, 10% |
| `swems deck FLAVOUR W/L --out PATH` | the committed signoff deck |
| `python -m swems.signoff_config` | writes `signoff/swems.toml` |
| `python -m swems.report FLAVOUR GEOMETRY` | writes `reports/FLAVOUR.md` from the records of a `make test` run |

Every ngspice run works in a folder of its own worker with one thread, and its measured figures are cached in
`build/cache/` by the SHA-256 of the deck, the run-time model file and the ngspice version. A run that prints an
ngspice error, fails to converge or misses a measure is an error, and its deck is kept in `build/failed/`. An
interrupted command loses no finished run: the same command again takes them from the cache and goes on.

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
