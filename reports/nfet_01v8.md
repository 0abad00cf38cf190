# nfet_01v8 at W/L = 1/0.15: stand-in fit and signoff

The cs bench of this geometry was fitted on R_D open and 10 kohm and predicted at the other four loads. Our own reference is 1000 samples of the kit's tt_mm section, and signoff's own 1000-sample Monte Carlo of the committed deck is the independent reference that the gate compares with. Stage-one and stage-two errors below are against our own reference with paired gate draws, so they show the model's bias and little sampling error. The signoff columns compare 20,000 fresh stand-in samples with signoff's Monte Carlo.

## Fitted sources

| source | value |
|---|---|
| sigma_l | 7.148e-06 nm |
| sigma_vgs | 20.48 mV |
| sigma_id | 0.02287 |
| kit's threshold sigma | 20.41 mV |
| A_vt (pair) | 11.22 mV um |
| gate bias | 0.834 V |
| evaluations | 60 of 60 |

Stage one: stopped at the sigma_l bound of 5.36 nm, Av SD error -54.6%. Stage two: converged.
sigma_id: cs_1meg_av was +4.40% with two sources, a predicted figure over the 3.5% acceptance. The predicted loads decided whether sigma_id entered, so they are not wholly unseen by the fit, although its value was fitted on the fit loads alone.

## SD errors

Errors are in percent, signed as prediction over reference less one. The band is the 95% bootstrap band of our own reference SD. The last three columns are against signoff's Monte Carlo: the prediction's SD error (the gated figure, whose magnitude the goal bounds at 10%), its mean error, and our own reference's SD against signoff's, which shows how far two 1000-sample Monte Carlos of the same kit lie apart.

| figure | role | own SD | band | stage one | stage two | mean | signoff MC SD | predicted SD | SD error | mean error | own vs signoff |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 2.842e-05 | -4.4 / +4.0 | -53.17 | +0.34 | -0.077 | 3.019e-05 | 2.931e-05 | -2.90 | -0.363 | -5.85 |
| cs_100_rout | predicted | 0.0157 | -4.3 / +4.0 | -52.88 | +0.26 | +0.000 | 0.01642 | 0.01604 | -2.34 | +0.001 | -4.41 |
| cs_100_av | predicted | 0.002835 | -4.4 / +4.0 | -53.17 | +0.34 | -0.077 | 0.003011 | 0.002924 | -2.90 | -0.362 | -5.85 |
| cs_1k_gm | predicted | 3.009e-05 | -4.6 / +4.2 | -55.85 | +0.56 | -0.147 | 2.949e-05 | 2.907e-05 | -1.44 | +0.241 | +2.02 |
| cs_1k_rout | predicted | 1.608 | -4.4 / +4.2 | -55.06 | +0.38 | +0.001 | 1.584 | 1.562 | -1.38 | -0.003 | +1.52 |
| cs_1k_av | predicted | 0.02938 | -4.6 / +4.3 | -55.88 | +0.57 | -0.145 | 0.02879 | 0.02837 | -1.44 | +0.238 | +2.05 |
| cs_10k_gm | fitted | 2.966e-05 | -4.4 / +4.2 | -54.32 | +0.48 | -0.034 | 3.027e-05 | 2.929e-05 | -3.23 | +0.148 | -2.02 |
| cs_10k_rout | fitted | 133.9 | -4.1 / +4.2 | -53.37 | +0.34 | +0.002 | 136.5 | 132.4 | -3.07 | -0.018 | -1.95 |
| cs_10k_av | fitted | 0.2351 | -4.5 / +4.3 | -54.56 | +0.50 | -0.032 | 0.2401 | 0.232 | -3.37 | +0.142 | -2.08 |
| cs_100k_gm | predicted | 2.939e-05 | -4.3 / +4.1 | -54.64 | -0.61 | -0.137 | 2.962e-05 | 2.928e-05 | -1.15 | +0.034 | -0.81 |
| cs_100k_rout | predicted | 4023 | -4.5 / +4.5 | -53.54 | -0.33 | +0.059 | 4056 | 4020 | -0.88 | -0.036 | -0.82 |
| cs_100k_av | predicted | 0.4535 | -6.6 / +6.7 | -59.31 | +0.96 | -0.068 | 0.4572 | 0.4641 | +1.52 | +0.018 | -0.80 |
| cs_1meg_gm | predicted | 2.948e-05 | -4.6 / +4.6 | -55.84 | -0.20 | -0.086 | 3e-05 | 2.938e-05 | -2.08 | +0.394 | -1.73 |
| cs_1meg_rout | predicted | 1.378e+04 | -5.6 / +5.6 | -56.16 | -0.26 | +0.060 | 1.438e+04 | 1.384e+04 | -3.72 | -0.619 | -4.19 |
| cs_1meg_av | predicted | 0.7458 | -4.5 / +4.6 | -46.38 | +2.95 | -0.016 | 0.7492 | 0.7621 | +1.72 | -0.127 | -0.46 |
| cs_open_gm | fitted | 2.931e-05 | -4.2 / +4.2 | -54.13 | -1.34 | -0.104 | 3.036e-05 | 2.935e-05 | -3.32 | +0.119 | -3.48 |
| cs_open_rout | fitted | 1.694e+04 | -5.4 / +5.4 | -55.73 | -1.30 | +0.045 | 1.778e+04 | 1.707e+04 | -4.01 | -0.337 | -4.72 |
| cs_open_av | fitted | 1.204 | -4.3 / +4.2 | -48.18 | +1.43 | -0.007 | 1.25 | 1.225 | -2.01 | -0.072 | -3.65 |

The largest SD error against signoff's Monte Carlo is 4.01% (cs_open_rout), inside the 10% gate. Against the paper's 5% second stage, 18 of 18 figures are within 5%. The largest mean error is 0.619%, against the paper's claim of under 1%.

## Run times

| step | decks | wall | CPU |
|---|---|---|---|
| reference, 6 loads x 1000 samples | 60 | 17 s | 34 s |
| fit, 60 evaluations and 2 checks | - | 400 s | 764 s |
| signoff spec check (1000-sample Monte Carlo, 20,000-sample prediction, own check) | - | 511 s | - |
| whole `.ci/run` of that clean clone, on 2 cores | - | 1079 s | - |
| whole `.ci/run` of a clean clone of commit 5c87a71, on 8 cores | - | 375 s | - |
| signoff deck, 100 mismatch samples (`signoff sim` on commit 5c87a71, one run a sample, 0.37 s of CPU each) | 100 | 6 s | 37 s |
| prediction, 20,000 samples x 6 loads (`swems predict` on commit 5c87a71, 8 workers, empty cache) | 1200 | 106 s | 796 s |

Wall times are with 2 ngspice workers at once, one thread a run, on x86_64.

## Runs

Every figure above comes from `make test` in a clean clone of commit 96fad8e on 2026-12-19, held to 2 cores with taskset: `swems fit nfet_01v8 1/0.15 --card build/cards/nfet_01v8.toml` (reference base seed 1000, chunk k seeded base plus k, stand-in draw seed 2000) and then `signoff run signoff/swems.toml` (its own seeds, prediction seed 3000). The report was written by `python -m swems.report` from their records. The run-time rows after the signoff spec check were measured apart, as each says.
