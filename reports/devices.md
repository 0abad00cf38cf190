# Stand-in mismatch fits of the sky130 device flavours

## Design

Each flavour and geometry sits in the paper's benches: a common-source stage with R_D of 100 ohm, 1k, 10k, 100k, 1 Mohm and open (cs_100 to cs_open), the same stage of 1, 2, 4 and 8 unit devices in parallel (par1 to par8), a source follower (sf) and a common gate (cg), both fed by an ideal current source, and a five-transistor OTA (ota5) whose mirror is the complement flavour at 1/0.15. Every bench gives gm, Rout and Av at 1 kHz, and the OTA also its input offset. Each device is biased where gm/Id times the kit's threshold sigma is 0.2, with gm/Id held to 15 /V at most. The reference is 1000 samples of the kit's own mismatch Monte Carlo with fixed seeds, and its SDs carry a 95% bootstrap band.

The stand-in puts three Gaussian sources on each device: sigma_l on the channel length, sigma_vgs in series with the gate and sigma_id as a share of the drain current. A drain share of id_per_vgs per volt also follows the gate source, because the kit's threshold shift moves mobility too, which a gate source alone misses in strong inversion. Stage one raises sigma_l alone until the Av SD error of the fit benches (cs_open, cs_10k, sf, cg) is under 10%, its bisection closes or sigma_l reaches its bound. Stage two fits the variances of sigma_l and sigma_vgs and the drain coupling by least squares, and adds sigma_id only where a kept fit figure stays above 5%. An sf or cg bench that the sources can't bring within the acceptance (3% at the cell geometries, 3.5% elsewhere) leaves the fit and the card. The cs fit benches always stay, and a predicted bench over 3.5% leaves the card as well. Both stages are checked against the own reference with the kit's threshold draws paired into the gate source, so their errors show the model's bias with little sampling error. The signoff run then compares fresh stand-in samples of each served bench with its own 1000-sample Monte Carlo of the committed deck, and gates each SD at 10%.

The share columns split each figure's predicted variance among the sources. Stage two's linear start runs each source alone at a scale (sigma_l at its bound, sigma_vgs at the kit's threshold sigma, sigma_id at 1%), and a source at sigma adds that variance times (sigma / scale) squared. The gate source's run is the one at the drain coupling nearest the card's, which each geometry names. The linear start runs the fit benches, some of its runs only those kept, so a figure that lacks the run of a source has no shares.

The verdict of `signoff run signoff/release.toml` was FAIL. Its failing rows are listed under their geometry. Each part that failed is left out of the signoff configurations since that run and stands in `signoff/pending` with its measured error.

## nfet_01v8

Card `cards/nfet_01v8.toml`. A_vt is the pair coefficient of the fitted sigma_vgs, and the kit's A_vt is its threshold sigma times sqrt(2 W L).

| W/L (um) | abs VGS (V) | sigma_l (nm) | sigma_vgs (mV) | sigma_id | id_per_vgs (/V) | kit sigma_vth (mV) | A_vt (mV um) | kit A_vt (mV um) | evaluations | fit benches | left out |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 1.092 | 0.07356 | 53.69 | 0 | 0.4049 | 55.45 | 19.06 | 19.68 | 23 | cs_open, cs_10k | sf (sf_rout +37.88%), cg (cg_rout +17.90%) |
| 0.64/0.15 | 0.940 | 0.1724 | 32.13 | 0 | 0.3011 | 32.77 | 14.08 | 14.36 | 19 | cs_open, cs_10k | sf (sf_rout +71.94%), cg (cg_gm +13.69%) |
| 0.65/0.15 | 0.935 | 0.1695 | 31.57 | 0 | 0.297 | 32.19 | 13.94 | 14.21 | 19 | cs_open, cs_10k | sf (sf_rout +77.70%), cg (cg_gm +14.07%) |
| 0.84/0.15 | 0.871 | 0.1254 | 24.01 | 0 | 0.2358 | 24.33 | 12.05 | 12.21 | 19 | cs_open, cs_10k | sf (sf_rout +166.50%), cg (cg_gm +23.29%) |
| 1/0.15 | 0.834 | 0.05357 | 20.36 | 0 | 0.1419 | 20.41 | 11.15 | 11.18 | 16 | cs_open, cs_10k | sf (sf_gm -42.34%), cg (cg_gm -41.03%) |
| 1/0.5 | 0.714 | 0.03993 | 6.39 | 0 | 1.148 | 7.146 | 6.39 | 7.146 | 21 | cs_open, cs_10k | cg (cg_gm +710.81%), sf (sf_gm +709.29%) |

Scaling law of the card, from `swems law nfet_01v8`: sigma_vgs = k_vgs times the kit's sigma, sigma_l = A_l / sqrt(W).

| L bin (um) | k_vgs | A_l (nm um^0.5) | sigma_id | widths (um) | held-out W (um) | its sigma_vgs by the law (mV) | its fitted sigma_vgs (mV) |
|---|---|---|---|---|---|---|---|
| 0.15 to 0.18 | 0.9751 | 0.09146 | 0 | 0.42, 0.64, 0.65, 1 | 0.84 | 23.72 | 24.01 |

### nfet_01v8 0.42/0.15

From `swems fit nfet_01v8 0.42/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 1.092 V. Stage one: bisection closed at 3.875 nm with the Av SD error at +195.5%. Stage two: converged (23 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The gate shares come from its run at a drain coupling of 0.3602 /V, and the card's is 0.4049 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 9.363e-06 | -5.2 / +5.3 | -52.34 | +0.93 | +0.127 | - | 5.35 | 0.01 |
| cs_100_rout | predicted | 0.01332 | -4.5 / +4.3 | -36.55 | +1.59 | -0.000 | - | 2.52 | 0.00 |
| cs_100_av | predicted | 0.0009329 | -5.2 / +5.3 | -52.39 | +0.93 | +0.127 | - | 5.37 | 0.01 |
| cs_1k_gm | predicted | 1.046e-05 | -6.3 / +6.3 | -57.62 | -0.31 | +0.144 | - | 2.07 | 0.32 |
| cs_1k_rout | predicted | 1.403 | -4.9 / +4.6 | -41.31 | +0.79 | -0.003 | - | 0.71 | 0.01 |
| cs_1k_av | predicted | 0.01011 | -6.4 / +6.3 | -58.11 | -0.37 | +0.142 | - | 2.14 | 0.32 |
| cs_10k_gm | fit | 1.011e-05 | -5.8 / +5.6 | -55.20 | +0.14 | +0.136 | 0.0 / 100.0 / 0.0 | 4.43 | 0.33 |
| cs_10k_rout | fit | 114.1 | -4.9 / +4.7 | -39.33 | +0.92 | -0.024 | 0.0 / 100.0 / 0.0 | 2.92 | 0.06 |
| cs_10k_av | fit | 0.07148 | -6.4 / +6.1 | -60.57 | -0.41 | +0.111 | 0.0 / 100.0 / 0.0 | 5.43 | 0.27 |
| cs_100k_gm | predicted | 9.906e-06 | -5.7 / +6.0 | -55.09 | +0.40 | +0.135 | - | 0.14 | 0.05 |
| cs_100k_rout | predicted | 3171 | -5.6 / +5.9 | -41.81 | +0.26 | -0.122 | - | 0.03 | 0.02 |
| cs_100k_av | predicted | 0.09227 | -4.2 / +3.9 | +33.58 | +1.55 | +0.010 | - | 0.06 | 0.03 |
| cs_1meg_gm | predicted | 9.9e-06 | -5.7 / +5.7 | -56.24 | +0.51 | +0.138 | - | 2.38 | 0.32 |
| cs_1meg_rout | predicted | 1.003e+04 | -6.6 / +7.0 | -46.37 | -0.56 | -0.219 | - | 3.45 | 0.64 |
| cs_1meg_av | predicted | 0.8832 | -5.2 / +5.2 | -30.46 | +0.59 | -0.081 | - | 2.13 | 0.28 |
| cs_open_gm | fit | 9.909e-06 | -5.2 / +5.1 | -54.57 | +0.26 | +0.134 | 0.0 / 100.0 / 0.0 | 5.28 | 0.37 |
| cs_open_rout | fit | 1.208e+04 | -6.3 / +6.3 | -45.70 | -0.83 | -0.233 | 0.0 / 100.0 / 0.0 | 7.45 | 0.86 |
| cs_open_av | fit | 1.148 | -5.2 / +5.1 | -31.78 | +0.10 | -0.095 | 0.0 / 100.0 / 0.0 | 5.39 | 0.40 |
| sf_gm | left out | 2.397e-06 | -4.3 / +4.2 | +32.41 | +9.79 | +0.015 | - | - | - |
| sf_rout | left out | 32.33 | -4.4 / +4.1 | +158.07 | +37.88 | -0.006 | - | - | - |
| sf_av | left out | 0.005404 | -4.4 / +4.2 | -96.23 | -19.91 | +0.004 | - | - | - |
| cg_gm | left out | 2.425e-06 | -4.8 / +5.0 | +27.99 | +10.09 | +0.014 | - | - | - |
| cg_rout | left out | 1867 | -4.8 / +4.9 | +182.01 | +17.90 | -0.006 | - | - | - |
| cg_av | left out | 0.2795 | -4.8 / +4.8 | +195.50 | +8.80 | -0.007 | - | - | - |
| ota5_gm | predicted | 1.528e-06 | -4.5 / +4.6 | - | - | - | - | 2.83 | 0.46 |
| ota5_rout | predicted | 9.352e+04 | -4.7 / +5.0 | - | - | - | - | 0.67 | 0.42 |
| ota5_av | predicted | 0.1998 | -4.4 / +4.2 | - | - | - | - | 5.37 | 0.10 |
| ota5_offset | predicted | 0.07366 | -4.4 / +4.3 | - | - | - | - | 1.63 | 19.04 |
| par1_gm | predicted | 9.549e-06 | -5.4 / +6.3 | -54.67 | +0.25 | +0.121 | - | 1.53 | 0.23 |
| par1_rout | predicted | 1.176e+04 | -8.1 / +10.6 | -46.22 | -1.07 | -0.211 | - | 1.91 | 0.48 |
| par1_av | predicted | 1.107 | -5.4 / +6.1 | -31.72 | +0.13 | -0.086 | - | 1.66 | 0.23 |
| par2_gm | predicted | 1.397e-05 | -5.4 / +5.4 | -55.21 | +0.04 | +0.126 | - | 3.55 | 0.25 |
| par2_rout | predicted | 4076 | -6.1 / +6.2 | -43.79 | -0.26 | -0.217 | - | 4.66 | 0.51 |
| par2_av | predicted | 0.7821 | -5.3 / +5.4 | -30.09 | +0.56 | -0.091 | - | 2.85 | 0.23 |
| par4_gm | predicted | 1.951e-05 | -4.3 / +4.5 | -53.72 | +0.45 | +0.130 | - | 3.87 | 0.36 |
| par4_rout | predicted | 1362 | -4.6 / +4.7 | -39.54 | +0.52 | -0.225 | - | 4.51 | 0.78 |
| par4_av | predicted | 0.5323 | -4.3 / +4.3 | -26.12 | +1.20 | -0.097 | - | 2.87 | 0.40 |
| par8_gm | predicted | 2.912e-05 | -4.3 / +4.3 | -55.14 | +0.11 | +0.138 | - | 0.99 | 0.16 |
| par8_rout | predicted | 500.5 | -4.4 / +4.5 | -40.57 | +0.41 | -0.243 | - | 0.70 | 0.32 |
| par8_av | predicted | 0.3899 | -4.2 / +4.3 | -27.18 | +1.11 | -0.106 | - | 0.28 | 0.15 |

The fit runs no OTA, because its stand-in needs the mirror's card entry, so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| sf_rout | +37.88 | left out, own reference |
| sf_av | -19.91 | left out, own reference |
| cg_rout | +17.90 | left out, own reference |
| cg_gm | +10.09 | left out, own reference |
| sf_gm | +9.79 | left out, own reference |
| cg_av | +8.80 | left out, own reference |

### nfet_01v8 0.64/0.15

From `swems fit nfet_01v8 0.64/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.940 V. Stage one: bisection closed at 2.625 nm with the Av SD error at +80.3%. Stage two: converged (19 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The gate shares come from its run at a drain coupling of 0.2492 /V, and the card's is 0.3011 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 1.719e-05 | -4.6 / +4.5 | -66.09 | +0.17 | +0.053 | - | 4.18 | 0.18 |
| cs_100_rout | predicted | 0.01534 | -4.4 / +4.0 | -51.34 | +0.56 | -0.000 | - | 2.55 | 0.00 |
| cs_100_av | predicted | 0.001714 | -4.6 / +4.5 | -66.12 | +0.17 | +0.053 | - | 4.19 | 0.18 |
| cs_1k_gm | predicted | 1.875e-05 | -5.4 / +5.1 | -69.03 | -0.17 | +0.059 | - | 1.96 | 0.32 |
| cs_1k_rout | predicted | 1.591 | -4.6 / +4.3 | -54.19 | +0.23 | -0.001 | - | 1.32 | 0.01 |
| cs_1k_av | predicted | 0.01819 | -5.4 / +5.1 | -69.39 | -0.19 | +0.058 | - | 1.99 | 0.31 |
| cs_10k_gm | fit | 1.83e-05 | -5.1 / +4.8 | -67.79 | -0.01 | +0.056 | 0.1 / 99.9 / 0.0 | 3.95 | 0.31 |
| cs_10k_rout | fit | 129.3 | -4.5 / +4.3 | -53.70 | +0.33 | -0.011 | 0.1 / 99.9 / 0.0 | 3.24 | 0.05 |
| cs_10k_av | fit | 0.1356 | -5.4 / +5.3 | -71.56 | -0.19 | +0.045 | 0.0 / 100.0 / 0.0 | 4.37 | 0.27 |
| cs_100k_gm | predicted | 1.8e-05 | -4.9 / +5.0 | -68.03 | +0.03 | +0.049 | - | 0.38 | 0.06 |
| cs_100k_rout | predicted | 3519 | -5.0 / +5.2 | -57.78 | +0.04 | -0.050 | - | 0.32 | 0.06 |
| cs_100k_av | predicted | 0.1068 | -17.4 / +18.2 | -8.67 | -2.37 | -0.001 | - | 0.44 | 0.00 |
| cs_1meg_gm | predicted | 1.801e-05 | -5.1 / +4.9 | -68.86 | +0.06 | +0.055 | - | 2.36 | 0.31 |
| cs_1meg_rout | predicted | 1.092e+04 | -6.1 / +6.2 | -62.22 | -0.27 | -0.094 | - | 2.98 | 0.56 |
| cs_1meg_av | predicted | 0.9287 | -4.6 / +4.5 | -41.18 | +0.43 | -0.037 | - | 1.57 | 0.19 |
| cs_open_gm | fit | 1.801e-05 | -4.7 / +4.6 | -67.19 | -0.09 | +0.052 | 0.1 / 99.9 / 0.0 | 4.97 | 0.36 |
| cs_open_rout | fit | 1.312e+04 | -5.8 / +5.8 | -61.40 | -0.43 | -0.100 | 0.1 / 99.9 / 0.0 | 6.53 | 0.77 |
| cs_open_av | fit | 1.253 | -4.6 / +4.5 | -43.18 | +0.11 | -0.043 | 0.1 / 99.9 / 0.0 | 4.65 | 0.28 |
| sf_gm | left out | 9.046e-07 | -4.5 / +4.2 | +281.39 | +11.96 | +0.011 | - | - | - |
| sf_rout | left out | 5.053 | -4.5 / +4.3 | +1064.82 | +71.94 | -0.009 | - | - | - |
| sf_av | left out | 0.002192 | -4.4 / +4.2 | +37.67 | -17.95 | +0.001 | - | - | - |
| cg_gm | left out | 9.149e-07 | -4.8 / +5.1 | +268.28 | +13.69 | +0.010 | - | - | - |
| cg_rout | left out | 1210 | -4.8 / +4.9 | +158.45 | +10.98 | -0.002 | - | - | - |
| cg_av | left out | 0.2999 | -4.8 / +4.8 | +80.33 | +5.11 | +0.004 | - | - | - |
| ota5_gm | predicted | 1.597e-06 | -4.4 / +4.5 | - | - | - | - | 2.32 | 0.32 |
| ota5_rout | predicted | 8.109e+04 | -4.8 / +4.9 | - | - | - | - | 0.67 | 0.34 |
| ota5_av | predicted | 0.1316 | -4.4 / +4.1 | - | - | - | - | 7.13 | 0.02 |
| ota5_offset | predicted | 0.04441 | -4.3 / +4.1 | - | - | - | - | 0.59 | 22.06 |
| par1_gm | predicted | 1.735e-05 | -4.6 / +4.9 | -67.38 | -0.03 | +0.047 | - | 1.97 | 0.19 |
| par1_rout | predicted | 1.269e+04 | -6.7 / +8.1 | -61.64 | -0.45 | -0.091 | - | 1.75 | 0.38 |
| par1_av | predicted | 1.206 | -4.5 / +4.7 | -43.30 | +0.14 | -0.040 | - | 1.81 | 0.15 |
| par2_gm | predicted | 2.532e-05 | -5.1 / +4.9 | -67.84 | -0.10 | +0.051 | - | 3.17 | 0.20 |
| par2_rout | predicted | 4443 | -5.8 / +6.0 | -59.41 | -0.17 | -0.095 | - | 4.25 | 0.40 |
| par2_av | predicted | 0.8621 | -4.9 / +4.8 | -40.99 | +0.34 | -0.043 | - | 2.46 | 0.15 |
| par4_gm | predicted | 3.549e-05 | -4.1 / +4.2 | -67.04 | +0.07 | +0.051 | - | 3.55 | 0.38 |
| par4_rout | predicted | 1495 | -4.5 / +4.6 | -56.06 | +0.15 | -0.097 | - | 4.45 | 0.72 |
| par4_av | predicted | 0.5985 | -4.1 / +4.1 | -37.99 | +0.60 | -0.046 | - | 2.43 | 0.32 |
| par8_gm | predicted | 5.271e-05 | -4.2 / +4.2 | -67.33 | -0.07 | +0.057 | - | 0.96 | 0.10 |
| par8_rout | predicted | 547.8 | -4.3 / +4.4 | -55.28 | +0.07 | -0.106 | - | 0.90 | 0.20 |
| par8_av | predicted | 0.4368 | -4.2 / +4.3 | -36.35 | +0.55 | -0.050 | - | 0.02 | 0.10 |

The fit runs no OTA, because its stand-in needs the mirror's card entry, so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| sf_rout | +71.94 | left out, own reference |
| sf_av | -17.95 | left out, own reference |
| cg_gm | +13.69 | left out, own reference |
| sf_gm | +11.96 | left out, own reference |
| cg_rout | +10.98 | left out, own reference |
| cg_av | +5.11 | left out, own reference |

### nfet_01v8 0.65/0.15

From `swems fit nfet_01v8 0.65/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.935 V. Stage one: bisection closed at 2.625 nm with the Av SD error at +75.4%. Stage two: converged (19 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The gate shares come from its run at a drain coupling of 0.2449 /V, and the card's is 0.297 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 1.763e-05 | -4.6 / +4.5 | -66.41 | +0.17 | +0.052 | - | 4.15 | 0.19 |
| cs_100_rout | predicted | 0.01542 | -4.4 / +4.0 | -52.84 | +0.53 | -0.000 | - | 2.57 | 0.00 |
| cs_100_av | predicted | 0.001757 | -4.6 / +4.5 | -66.44 | +0.17 | +0.052 | - | 4.16 | 0.19 |
| cs_1k_gm | predicted | 1.921e-05 | -5.3 / +5.0 | -69.28 | -0.16 | +0.057 | - | 1.97 | 0.32 |
| cs_1k_rout | predicted | 1.598 | -4.6 / +4.3 | -55.57 | +0.22 | -0.001 | - | 1.36 | 0.01 |
| cs_1k_av | predicted | 0.01864 | -5.4 / +5.1 | -69.62 | -0.18 | +0.056 | - | 2.00 | 0.32 |
| cs_10k_gm | fit | 1.875e-05 | -5.1 / +4.8 | -68.06 | -0.00 | +0.055 | 0.1 / 99.9 / 0.0 | 3.95 | 0.31 |
| cs_10k_rout | fit | 130 | -4.5 / +4.3 | -55.06 | +0.31 | -0.010 | 0.1 / 99.9 / 0.0 | 3.27 | 0.05 |
| cs_10k_av | fit | 0.1393 | -5.4 / +5.3 | -71.52 | -0.17 | +0.044 | 0.0 / 100.0 / 0.0 | 4.35 | 0.27 |
| cs_100k_gm | predicted | 1.845e-05 | -4.8 / +5.0 | -68.30 | +0.03 | +0.048 | - | 0.42 | 0.07 |
| cs_100k_rout | predicted | 3542 | -5.0 / +5.1 | -58.92 | +0.03 | -0.047 | - | 0.35 | 0.06 |
| cs_100k_av | predicted | 0.1141 | -17.0 / +17.5 | -22.16 | -2.29 | +0.001 | - | 0.30 | 0.00 |
| cs_1meg_gm | predicted | 1.846e-05 | -5.1 / +4.8 | -69.12 | +0.06 | +0.054 | - | 2.37 | 0.32 |
| cs_1meg_rout | predicted | 1.101e+04 | -6.1 / +6.2 | -63.19 | -0.26 | -0.089 | - | 2.99 | 0.56 |
| cs_1meg_av | predicted | 0.9278 | -4.6 / +4.5 | -43.09 | +0.43 | -0.033 | - | 1.57 | 0.19 |
| cs_open_gm | fit | 1.846e-05 | -4.7 / +4.6 | -67.48 | -0.09 | +0.050 | 0.1 / 99.9 / 0.0 | 4.97 | 0.36 |
| cs_open_rout | fit | 1.323e+04 | -5.8 / +5.8 | -62.40 | -0.41 | -0.095 | 0.1 / 99.9 / 0.0 | 6.54 | 0.77 |
| cs_open_av | fit | 1.256 | -4.6 / +4.5 | -45.01 | +0.12 | -0.039 | 0.1 / 99.9 / 0.0 | 4.66 | 0.27 |
| sf_gm | left out | 8.649e-07 | -4.5 / +4.2 | +303.68 | +12.29 | +0.011 | - | - | - |
| sf_rout | left out | 4.522 | -4.6 / +4.3 | +1176.56 | +77.70 | -0.009 | - | - | - |
| sf_av | left out | 0.002135 | -4.4 / +4.2 | +37.11 | -17.74 | +0.001 | - | - | - |
| cg_gm | left out | 8.748e-07 | -4.8 / +5.1 | +289.98 | +14.07 | +0.009 | - | - | - |
| cg_rout | left out | 1193 | -4.8 / +4.9 | +155.21 | +10.71 | -0.002 | - | - | - |
| cg_av | left out | 0.3003 | -4.8 / +4.8 | +75.37 | +4.91 | +0.004 | - | - | - |
| ota5_gm | predicted | 1.601e-06 | -4.4 / +4.5 | - | - | - | - | 2.31 | 0.32 |
| ota5_rout | predicted | 8.08e+04 | -4.8 / +4.9 | - | - | - | - | 0.68 | 0.34 |
| ota5_av | predicted | 0.1299 | -4.4 / +4.1 | - | - | - | - | 7.15 | 0.02 |
| ota5_offset | predicted | 0.04369 | -4.3 / +4.1 | - | - | - | - | 0.63 | 22.44 |
| par1_gm | predicted | 1.778e-05 | -4.6 / +4.9 | -67.66 | -0.02 | +0.046 | - | 1.99 | 0.19 |
| par1_rout | predicted | 1.28e+04 | -6.7 / +8.0 | -62.63 | -0.43 | -0.086 | - | 1.77 | 0.37 |
| par1_av | predicted | 1.209 | -4.5 / +4.7 | -45.14 | +0.15 | -0.036 | - | 1.84 | 0.14 |
| par2_gm | predicted | 2.594e-05 | -5.1 / +4.9 | -68.11 | -0.09 | +0.050 | - | 3.17 | 0.21 |
| par2_rout | predicted | 4482 | -5.8 / +6.0 | -60.49 | -0.17 | -0.090 | - | 4.26 | 0.40 |
| par2_av | predicted | 0.8646 | -4.9 / +4.8 | -42.96 | +0.33 | -0.039 | - | 2.48 | 0.15 |
| par4_gm | predicted | 3.637e-05 | -4.1 / +4.3 | -67.32 | +0.08 | +0.050 | - | 3.54 | 0.38 |
| par4_rout | predicted | 1508 | -4.5 / +4.6 | -57.26 | +0.14 | -0.091 | - | 4.46 | 0.72 |
| par4_av | predicted | 0.6007 | -4.1 / +4.1 | -40.14 | +0.59 | -0.042 | - | 2.44 | 0.32 |
| par8_gm | predicted | 5.4e-05 | -4.2 / +4.2 | -67.63 | -0.07 | +0.055 | - | 0.97 | 0.10 |
| par8_rout | predicted | 552.6 | -4.3 / +4.4 | -56.53 | +0.07 | -0.101 | - | 0.93 | 0.20 |
| par8_av | predicted | 0.4383 | -4.2 / +4.3 | -38.57 | +0.55 | -0.045 | - | 0.06 | 0.09 |

The fit runs no OTA, because its stand-in needs the mirror's card entry, so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| sf_rout | +77.70 | left out, own reference |
| sf_av | -17.74 | left out, own reference |
| cg_gm | +14.07 | left out, own reference |
| sf_gm | +12.29 | left out, own reference |
| cg_rout | +10.71 | left out, own reference |
| cg_av | +4.91 | left out, own reference |

### nfet_01v8 0.84/0.15

From `swems fit nfet_01v8 0.84/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.871 V. Stage one: bisection closed at 2.625 nm with the Av SD error at +76.4%. Stage two: converged (19 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The gate shares come from its run at a drain coupling of 0.1806 /V, and the card's is 0.2358 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) | law SD error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 2.441e-05 | -4.4 / +4.2 | -72.16 | +0.11 | +0.033 | - | 3.31 | 0.30 | 4.98 |
| cs_100_rout | predicted | 0.01604 | -4.3 / +3.9 | -70.26 | +0.28 | -0.000 | - | 2.42 | 0.00 | 3.92 |
| cs_100_av | predicted | 0.002434 | -4.4 / +4.2 | -72.16 | +0.11 | +0.033 | - | 3.31 | 0.30 | 4.98 |
| cs_1k_gm | predicted | 2.612e-05 | -4.7 / +4.5 | -74.10 | -0.06 | +0.036 | - | 1.75 | 0.36 | 3.45 |
| cs_1k_rout | predicted | 1.65 | -4.5 / +4.1 | -71.75 | +0.11 | -0.001 | - | 1.43 | 0.01 | 2.94 |
| cs_1k_av | predicted | 0.02543 | -4.7 / +4.5 | -74.17 | -0.07 | +0.036 | - | 1.77 | 0.36 | 3.47 |
| cs_10k_gm | fit | 2.565e-05 | -4.6 / +4.4 | -73.12 | +0.04 | +0.034 | 0.0 / 100.0 / 0.0 | 3.57 | 0.33 | 5.24 |
| cs_10k_rout | fit | 135.4 | -4.3 / +4.2 | -71.03 | +0.18 | -0.005 | 0.0 / 100.0 / 0.0 | 3.25 | 0.05 | 4.74 |
| cs_10k_av | fit | 0.1973 | -4.8 / +4.6 | -73.75 | -0.03 | +0.029 | 0.0 / 100.0 / 0.0 | 3.78 | 0.30 | 5.48 |
| cs_100k_gm | predicted | 2.535e-05 | -4.4 / +4.3 | -73.34 | +0.04 | +0.028 | - | 0.64 | 0.12 | 2.35 |
| cs_100k_rout | predicted | 3806 | -4.7 / +4.8 | -72.33 | +0.01 | -0.022 | - | 0.46 | 0.10 | 2.01 |
| cs_100k_av | predicted | 0.2796 | -9.1 / +9.3 | -82.65 | -0.68 | +0.005 | - | 0.50 | 0.02 | 2.11 |
| cs_1meg_gm | predicted | 2.54e-05 | -4.8 / +4.6 | -74.08 | +0.05 | +0.034 | - | 1.99 | 0.34 | 3.68 |
| cs_1meg_rout | predicted | 1.219e+04 | -5.7 / +5.8 | -74.62 | -0.14 | -0.047 | - | 2.77 | 0.54 | 4.44 |
| cs_1meg_av | predicted | 0.8471 | -4.4 / +4.5 | -68.41 | +0.34 | -0.012 | - | 1.27 | 0.13 | 2.27 |
| cs_open_gm | fit | 2.532e-05 | -4.3 / +4.3 | -72.87 | -0.05 | +0.030 | 0.0 / 100.0 / 0.0 | 4.54 | 0.39 | 6.19 |
| cs_open_rout | fit | 1.476e+04 | -5.6 / +5.6 | -74.11 | -0.24 | -0.048 | 0.0 / 100.0 / 0.0 | 6.14 | 0.76 | 7.78 |
| cs_open_av | fit | 1.234 | -4.4 / +4.3 | -68.71 | +0.09 | -0.014 | 0.0 / 100.0 / 0.0 | 4.49 | 0.20 | 5.64 |
| sf_gm | left out | 3.82e-07 | -4.5 / +4.3 | +889.68 | +20.53 | +0.006 | - | - | - | - |
| sf_rout | left out | 0.7476 | -5.7 / +6.0 | +5135.72 | +166.50 | -0.005 | - | - | - | - |
| sf_av | left out | 0.001459 | -4.3 / +4.2 | +76.41 | -14.66 | +0.001 | - | - | - | - |
| cg_gm | left out | 3.862e-07 | -5.0 / +5.2 | +857.93 | +23.29 | +0.005 | - | - | - | - |
| cg_rout | left out | 978.9 | -4.8 / +4.9 | +145.23 | +6.99 | -0.001 | - | - | - | - |
| cg_av | left out | 0.2999 | -4.8 / +4.8 | +50.08 | +2.73 | +0.002 | - | - | - | - |
| ota5_gm | predicted | 1.667e-06 | -4.4 / +4.5 | - | - | - | - | 2.14 | 0.28 | 2.16 |
| ota5_rout | predicted | 7.698e+04 | -4.8 / +5.0 | - | - | - | - | 0.72 | 0.31 | 0.74 |
| ota5_av | predicted | 0.1064 | -4.3 / +4.1 | - | - | - | - | 7.72 | 0.01 | 7.00 |
| ota5_offset | predicted | 0.03389 | -4.3 / +4.0 | - | - | - | - | 1.47 | 30.14 | 0.31 |
| par1_gm | predicted | 2.438e-05 | -4.3 / +4.4 | -72.94 | +0.00 | +0.028 | - | 2.00 | 0.19 | 3.69 |
| par1_rout | predicted | 1.426e+04 | -6.1 / +7.2 | -74.23 | -0.23 | -0.043 | - | 1.69 | 0.34 | 3.42 |
| par1_av | predicted | 1.188 | -4.4 / +4.6 | -68.82 | +0.13 | -0.013 | - | 1.88 | 0.10 | 3.06 |
| par2_gm | predicted | 3.545e-05 | -4.9 / +4.7 | -73.15 | -0.03 | +0.031 | - | 2.68 | 0.21 | 4.35 |
| par2_rout | predicted | 5015 | -5.7 / +5.7 | -73.22 | -0.10 | -0.046 | - | 4.00 | 0.37 | 5.56 |
| par2_av | predicted | 0.854 | -4.7 / +4.7 | -68.12 | +0.22 | -0.014 | - | 2.41 | 0.10 | 3.56 |
| par4_gm | predicted | 5e-05 | -4.1 / +4.1 | -72.57 | +0.06 | +0.031 | - | 2.91 | 0.45 | 4.58 |
| par4_rout | predicted | 1694 | -4.4 / +4.5 | -71.38 | +0.07 | -0.046 | - | 4.26 | 0.73 | 5.76 |
| par4_av | predicted | 0.5987 | -4.0 / +4.0 | -67.15 | +0.37 | -0.016 | - | 2.15 | 0.25 | 3.29 |
| par8_gm | predicted | 7.391e-05 | -4.1 / +4.2 | -73.00 | -0.02 | +0.035 | - | 0.75 | 0.10 | 2.47 |
| par8_rout | predicted | 620 | -4.3 / +4.4 | -71.38 | +0.03 | -0.052 | - | 0.90 | 0.16 | 2.43 |
| par8_av | predicted | 0.4364 | -4.1 / +4.3 | -66.84 | +0.36 | -0.017 | - | 0.18 | 0.06 | 1.34 |

The fit runs no OTA, because its stand-in needs the mirror's card entry, so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| sf_rout | +166.50 | left out, own reference |
| cg_gm | +23.29 | left out, own reference |
| sf_gm | +20.53 | left out, own reference |
| sf_av | -14.66 | left out, own reference |
| cg_rout | +6.99 | left out, own reference |

### nfet_01v8 1/0.15

From `swems fit nfet_01v8 1/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.834 V. Stage one: bisection closed at 2.312 nm with the Av SD error at +109.0%. Stage two: converged (16 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The gate shares come from its run at a drain coupling of 0.1419 /V, and the card's is 0.1419 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 2.842e-05 | -4.4 / +4.0 | -79.36 | -0.25 | +0.005 | - | 3.16 | 0.40 |
| cs_100_rout | predicted | 0.0157 | -4.3 / +4.0 | -79.07 | +0.14 | -0.000 | - | 2.29 | 0.00 |
| cs_100_av | predicted | 0.002835 | -4.4 / +4.0 | -79.36 | -0.25 | +0.005 | - | 3.16 | 0.40 |
| cs_1k_gm | predicted | 3.009e-05 | -4.6 / +4.2 | -80.62 | -0.29 | +0.006 | - | 1.92 | 0.38 |
| cs_1k_rout | predicted | 1.608 | -4.4 / +4.2 | -80.08 | +0.07 | -0.000 | - | 1.43 | 0.01 |
| cs_1k_av | predicted | 0.02938 | -4.6 / +4.3 | -80.64 | -0.30 | +0.006 | - | 1.93 | 0.37 |
| cs_10k_gm | fit | 2.966e-05 | -4.4 / +4.2 | -79.89 | -0.26 | +0.006 | 0.0 / 100.0 / 0.0 | 3.69 | 0.33 |
| cs_10k_rout | fit | 133.9 | -4.1 / +4.2 | -79.35 | +0.10 | -0.002 | 0.0 / 100.0 / 0.0 | 3.22 | 0.04 |
| cs_10k_av | fit | 0.2351 | -4.5 / +4.3 | -80.02 | -0.32 | +0.005 | 0.0 / 100.0 / 0.0 | 3.84 | 0.30 |
| cs_100k_gm | predicted | 2.939e-05 | -4.3 / +4.1 | -80.04 | -0.27 | +0.002 | - | 1.10 | 0.17 |
| cs_100k_rout | predicted | 4023 | -4.5 / +4.5 | -79.67 | +0.04 | -0.008 | - | 0.50 | 0.11 |
| cs_100k_av | predicted | 0.4535 | -6.6 / +6.7 | -82.48 | -1.05 | -0.004 | - | 0.51 | 0.04 |
| cs_1meg_gm | predicted | 2.948e-05 | -4.6 / +4.6 | -80.62 | -0.27 | +0.004 | - | 2.00 | 0.35 |
| cs_1meg_rout | predicted | 1.378e+04 | -5.6 / +5.6 | -81.05 | -0.02 | -0.018 | - | 2.56 | 0.53 |
| cs_1meg_av | predicted | 0.7458 | -4.5 / +4.6 | -77.76 | +1.31 | -0.009 | - | 0.01 | 0.10 |
| cs_open_gm | fit | 2.931e-05 | -4.2 / +4.2 | -79.83 | -0.30 | +0.004 | 0.0 / 100.0 / 0.0 | 4.58 | 0.39 |
| cs_open_rout | fit | 1.694e+04 | -5.4 / +5.4 | -80.84 | -0.06 | -0.018 | 0.0 / 100.0 / 0.0 | 5.85 | 0.75 |
| cs_open_av | fit | 1.204 | -4.3 / +4.2 | -78.20 | +0.81 | -0.008 | 0.0 / 100.0 / 0.0 | 3.73 | 0.17 |
| sf_gm | left out | 1.766e-07 | -4.5 / +4.3 | +1654.58 | -42.34 | +0.004 | - | - | - |
| sf_rout | left out | 2.296 | -4.3 / +4.3 | +1214.27 | +35.00 | -0.004 | - | - | - |
| sf_av | left out | 0.001179 | -4.3 / +4.2 | +108.97 | -13.07 | +0.000 | - | - | - |
| cg_gm | left out | 1.784e-07 | -5.3 / +5.5 | +1600.61 | -41.03 | +0.004 | - | - | - |
| cg_rout | left out | 934.6 | -4.8 / +4.9 | +134.24 | +2.16 | -0.002 | - | - | - |
| cg_av | left out | 0.3013 | -4.8 / +4.8 | +43.73 | +3.71 | +0.002 | - | - | - |
| ota5_gm | predicted | 1.707e-06 | -4.4 / +4.5 | - | - | - | - | 2.05 | 0.26 |
| ota5_rout | predicted | 7.488e+04 | -4.9 / +5.0 | - | - | - | - | 0.73 | 0.29 |
| ota5_av | predicted | 0.09407 | -4.2 / +4.0 | - | - | - | - | 9.20 | 0.00 |
| ota5_offset | predicted | 0.0291 | -4.3 / +4.0 | - | - | - | - | 2.26 | 44.86 |
| par1_gm | predicted | 2.821e-05 | -4.2 / +4.2 | -79.81 | -0.28 | +0.005 | - | 2.32 | 0.18 |
| par1_rout | predicted | 1.635e+04 | -5.8 / +6.8 | -80.86 | -0.05 | -0.015 | - | 1.57 | 0.33 |
| par1_av | predicted | 1.159 | -4.4 / +4.5 | -78.15 | +0.83 | -0.006 | - | 1.21 | 0.08 |
| par2_gm | predicted | 4.092e-05 | -4.8 / +4.6 | -79.87 | -0.28 | +0.006 | - | 2.67 | 0.20 |
| par2_rout | predicted | 5768 | -5.5 / +5.6 | -80.32 | -0.00 | -0.018 | - | 3.78 | 0.35 |
| par2_av | predicted | 0.8361 | -4.6 / +4.6 | -77.95 | +0.88 | -0.009 | - | 1.70 | 0.09 |
| par4_gm | predicted | 5.799e-05 | -4.0 / +4.1 | -79.48 | -0.26 | +0.005 | - | 2.74 | 0.49 |
| par4_rout | predicted | 1955 | -4.4 / +4.5 | -79.07 | +0.06 | -0.018 | - | 4.08 | 0.74 |
| par4_av | predicted | 0.5888 | -4.1 / +4.0 | -77.45 | +0.97 | -0.013 | - | 1.34 | 0.23 |
| par8_gm | predicted | 8.544e-05 | -4.1 / +4.2 | -79.96 | -0.28 | +0.006 | - | 0.91 | 0.09 |
| par8_rout | predicted | 714.5 | -4.2 / +4.4 | -79.51 | +0.04 | -0.021 | - | 0.85 | 0.14 |
| par8_av | predicted | 0.4291 | -4.1 / +4.3 | -78.10 | +0.96 | -0.014 | - | 0.42 | 0.05 |

The fit runs no OTA, because its stand-in needs the mirror's card entry, so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| sf_gm | -42.34 | left out, own reference |
| cg_gm | -41.03 | left out, own reference |
| sf_rout | +35.00 | left out, own reference |
| sf_av | -13.07 | left out, own reference |
| cg_av | +3.71 | left out, own reference |

### nfet_01v8 1/0.5

From `swems fit nfet_01v8 1/0.5` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.714 V. Stage one: bisection closed at 0.7188 nm with the Av SD error at +197.4%. Stage two: converged (21 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The gate shares come from its run at a drain coupling of 0 /V, and the card's is 1.148 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 2.986e-06 | -4.4 / +4.0 | -98.64 | +0.01 | +0.035 | - | 2.68 | 0.25 |
| cs_100_rout | predicted | 0.000229 | -4.4 / +4.1 | -95.04 | +0.03 | -0.000 | - | 2.58 | 0.00 |
| cs_100_av | predicted | 0.0002986 | -4.4 / +4.0 | -98.64 | +0.01 | +0.035 | - | 2.68 | 0.25 |
| cs_1k_gm | predicted | 3.125e-06 | -4.5 / +4.2 | -98.70 | -0.14 | +0.038 | - | 1.66 | 0.28 |
| cs_1k_rout | predicted | 0.0239 | -4.5 / +4.2 | -95.27 | -0.10 | -0.000 | - | 1.61 | 0.00 |
| cs_1k_av | predicted | 0.003123 | -4.5 / +4.2 | -98.70 | -0.14 | +0.038 | - | 1.66 | 0.28 |
| cs_10k_gm | fit | 3.091e-06 | -4.1 / +4.3 | -98.67 | -0.09 | +0.037 | 0.0 / 100.0 / 0.0 | 3.45 | 0.24 |
| cs_10k_rout | fit | 2.353 | -4.1 / +4.3 | -95.13 | -0.06 | -0.000 | 0.0 / 100.0 / 0.0 | 3.40 | 0.00 |
| cs_10k_av | fit | 0.03073 | -4.1 / +4.3 | -98.68 | -0.10 | +0.037 | 0.0 / 100.0 / 0.0 | 3.45 | 0.24 |
| cs_100k_gm | predicted | 3.073e-06 | -4.3 / +4.0 | -98.70 | -0.05 | +0.036 | - | 1.27 | 0.09 |
| cs_100k_rout | predicted | 222.2 | -4.3 / +4.0 | -95.19 | -0.03 | -0.001 | - | 1.29 | 0.00 |
| cs_100k_av | predicted | 0.2897 | -4.3 / +4.0 | -98.80 | -0.06 | +0.035 | - | 1.26 | 0.09 |
| cs_1meg_gm | predicted | 3.094e-06 | -4.7 / +4.8 | -98.74 | -0.01 | +0.037 | - | 1.47 | 0.27 |
| cs_1meg_rout | predicted | 1.419e+04 | -4.6 / +4.7 | -95.33 | -0.05 | -0.007 | - | 1.61 | 0.06 |
| cs_1meg_av | predicted | 1.826 | -4.6 / +4.6 | -99.56 | -0.09 | +0.030 | - | 1.74 | 0.21 |
| cs_open_gm | fit | 3.059e-06 | -4.3 / +4.2 | -98.65 | -0.08 | +0.036 | 0.0 / 100.0 / 0.0 | 4.18 | 0.27 |
| cs_open_rout | fit | 2.814e+05 | -4.5 / +4.4 | -95.17 | -0.30 | -0.034 | 0.0 / 100.0 / 0.0 | 5.06 | 0.34 |
| cs_open_av | fit | 0.4834 | -4.5 / +4.4 | -16.56 | +0.45 | +0.005 | 0.2 / 99.8 / 0.0 | 2.84 | 0.00 |
| sf_gm | left out | 1.089e-08 | -4.4 / +4.2 | +53.72 | +709.29 | -0.001 | - | - | - |
| sf_rout | left out | 5.228 | -4.2 / +4.2 | +74.53 | +611.99 | +0.001 | - | - | - |
| sf_av | left out | 0.0004379 | -4.3 / +4.2 | -94.74 | -21.67 | -0.000 | - | - | - |
| cg_gm | left out | 1.103e-08 | -4.8 / +5.0 | +48.80 | +710.81 | -0.002 | - | - | - |
| cg_rout | left out | 2274 | -4.7 / +4.8 | +373.79 | +295.88 | +0.003 | - | - | - |
| cg_av | left out | 0.1513 | -4.7 / +4.8 | +197.35 | -5.14 | +0.000 | - | - | - |
| ota5_gm | predicted | 1.669e-06 | -4.3 / +4.5 | - | - | - | - | 1.74 | 0.20 |
| ota5_rout | predicted | 1.322e+05 | -5.0 / +5.0 | - | - | - | - | 0.56 | 0.21 |
| ota5_av | predicted | 0.06616 | -4.6 / +4.5 | - | - | - | - | 18.62 | 0.02 |
| ota5_offset | predicted | 0.01611 | -4.6 / +4.5 | - | - | - | - | 0.03 | 14.69 |
| par1_gm | predicted | 2.94e-06 | -4.3 / +4.3 | -98.66 | -0.09 | +0.034 | - | 2.36 | 0.14 |
| par1_rout | predicted | 2.709e+05 | -4.5 / +4.7 | -95.17 | -0.30 | -0.032 | - | 2.26 | 0.17 |
| par1_av | predicted | 0.464 | -4.7 / +4.6 | -16.26 | +0.70 | +0.005 | - | 2.04 | 0.00 |
| par2_gm | predicted | 4.252e-06 | -4.6 / +4.6 | -98.67 | -0.13 | +0.035 | - | 2.31 | 0.16 |
| par2_rout | predicted | 9.797e+04 | -5.0 / +4.8 | -95.18 | -0.25 | -0.032 | - | 3.11 | 0.18 |
| par2_av | predicted | 0.3377 | -4.3 / +4.4 | -16.64 | +0.62 | +0.004 | - | 1.38 | 0.00 |
| par4_gm | predicted | 6.068e-06 | -4.1 / +4.0 | -98.66 | -0.05 | +0.035 | - | 1.93 | 0.37 |
| par4_rout | predicted | 3.435e+04 | -4.2 / +4.1 | -95.04 | -0.12 | -0.031 | - | 3.04 | 0.39 |
| par4_av | predicted | 0.2464 | -4.1 / +4.1 | -17.47 | +0.39 | +0.004 | - | 0.01 | 0.01 |
| par8_gm | predicted | 8.907e-06 | -4.1 / +4.1 | -98.66 | -0.09 | +0.037 | - | 0.63 | 0.09 |
| par8_rout | predicted | 1.261e+04 | -4.1 / +4.2 | -95.11 | -0.15 | -0.033 | - | 0.84 | 0.09 |
| par8_av | predicted | 0.1794 | -4.2 / +4.3 | -18.54 | +0.33 | +0.004 | - | 0.12 | 0.00 |

The fit runs no OTA, because its stand-in needs the mirror's card entry, so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| cg_gm | +710.81 | left out, own reference |
| sf_gm | +709.29 | left out, own reference |
| sf_rout | +611.99 | left out, own reference |
| cg_rout | +295.88 | left out, own reference |
| sf_av | -21.67 | left out, own reference |
| cg_av | -5.14 | left out, own reference |
| ota5_av | +18.62 | prediction against signoff |

## pfet_01v8_hvt

Card `cards/pfet_01v8_hvt.toml`. A_vt is the pair coefficient of the fitted sigma_vgs, and the kit's A_vt is its threshold sigma times sqrt(2 W L).

| W/L (um) | abs VGS (V) | sigma_l (nm) | sigma_vgs (mV) | sigma_id | id_per_vgs (/V) | kit sigma_vth (mV) | A_vt (mV um) | kit A_vt (mV um) | evaluations | fit benches | left out |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 0.965 | 0.1891 | 16.79 | 0 | -0.5069 | 21.91 | 5.959 | 7.777 | 33 | cs_open, cs_10k | cg (cg_rout +1200.71%), sf (sf_av -60.84%) |
| 0.64/0.15 | 0.880 | 0.009885 | 10.51 | 0 | -3.755 | 17.75 | 4.606 | 7.778 | 49 | cs_open, cs_10k | cg (cg_rout +4303.34%), sf (sf_gm +485.11%), par4 (par4_av -5.44%), par8 (par8_av -5.04%) |
| 0.75/0.15 | 0.855 | 0.04006 | 13.55 | 0 | -0.5491 | 16.4 | 6.429 | 7.779 | 27 | cs_open, cs_10k | cg (cg_rout +1072.32%), sf (sf_gm +136.21%), par8 (par8_av +32.42%), par4 (par4_av +17.90%), par2 (par2_av +15.26%), par1 (par1_av -9.05%) |
| 1/0.15 | 0.787 | 0.05648 | 14.15 | 0 | 1.208 | 14.2 | 7.75 | 7.778 | 15 | cs_open, cs_10k | sf (sf_gm +92.65%), cg (cg_gm +90.00%), par4 (par4_av +4.50%) |

### pfet_01v8_hvt 0.42/0.15

From `swems fit pfet_01v8_hvt 0.42/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.965 V. Stage one: bisection closed at 1.094 nm with the Av SD error at +182.4%. Stage two: converged (33 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The gate shares come from its run at a drain coupling of 0 /V, and the card's is -0.5069 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 2.437e-06 | -4.2 / +4.1 | -89.16 | +0.47 | +0.250 | - | 1.71 | 0.64 |
| cs_100_rout | predicted | 0.0007432 | -4.1 / +4.0 | -77.87 | +0.54 | -0.000 | - | 2.05 | 0.00 |
| cs_100_av | predicted | 0.0002436 | -4.2 / +4.1 | -89.16 | +0.47 | +0.250 | - | 1.71 | 0.64 |
| cs_1k_gm | predicted | 2.517e-06 | -4.6 / +4.3 | -89.58 | +0.78 | +0.272 | - | 1.43 | 0.65 |
| cs_1k_rout | predicted | 0.07694 | -4.7 / +4.2 | -78.78 | +0.76 | -0.000 | - | 1.35 | 0.00 |
| cs_1k_av | predicted | 0.002514 | -4.6 / +4.3 | -89.59 | +0.77 | +0.272 | - | 1.43 | 0.65 |
| cs_10k_gm | fit | 2.51e-06 | -4.3 / +4.2 | -89.30 | +0.72 | +0.267 | 0.0 / 100.0 / 0.0 | 2.76 | 0.10 |
| cs_10k_rout | fit | 7.575 | -4.2 / +4.2 | -78.21 | +0.75 | -0.002 | 0.2 / 99.8 / 0.0 | 2.85 | 0.00 |
| cs_10k_av | fit | 0.02475 | -4.3 / +4.3 | -89.38 | +0.71 | +0.265 | 0.0 / 100.0 / 0.0 | 2.78 | 0.09 |
| cs_100k_gm | predicted | 2.398e-06 | -4.2 / +4.3 | -88.98 | +0.59 | +0.233 | - | 1.70 | 0.69 |
| cs_100k_rout | predicted | 646.5 | -4.2 / +4.2 | -77.57 | +0.47 | -0.013 | - | 1.84 | 0.04 |
| cs_100k_av | predicted | 0.2096 | -4.2 / +4.3 | -89.86 | +0.48 | +0.219 | - | 1.79 | 0.65 |
| cs_1meg_gm | predicted | 2.535e-06 | -4.1 / +4.0 | -89.85 | +0.83 | +0.271 | - | 0.02 | 0.13 |
| cs_1meg_rout | predicted | 2.868e+04 | -4.1 / +3.9 | -79.47 | +0.05 | -0.098 | - | 0.97 | 0.04 |
| cs_1meg_av | predicted | 0.8495 | -4.4 / +4.1 | -98.62 | -0.05 | +0.169 | - | 1.56 | 0.10 |
| cs_open_gm | fit | 2.512e-06 | -4.1 / +3.9 | -89.41 | +0.88 | +0.263 | 0.0 / 100.0 / 0.0 | 1.56 | 0.05 |
| cs_open_rout | fit | 1.907e+05 | -4.9 / +4.9 | -79.41 | -0.82 | -0.242 | 0.1 / 99.9 / 0.0 | 2.39 | 0.05 |
| cs_open_av | fit | 0.5993 | -4.2 / +4.0 | -7.61 | +0.73 | +0.021 | 2.5 / 97.5 / 0.0 | 3.06 | 0.06 |
| sf_gm | left out | 7.596e-08 | -4.7 / +4.9 | -91.19 | +49.81 | +0.041 | - | - | - |
| sf_rout | left out | 179.4 | -4.4 / +4.3 | -97.07 | -33.04 | -0.042 | - | - | - |
| sf_av | left out | 0.001985 | -4.3 / +4.3 | -82.59 | -60.84 | -0.000 | - | - | - |
| cg_gm | left out | 7.557e-08 | -4.6 / +4.7 | -91.35 | +50.84 | +0.057 | - | - | - |
| cg_rout | left out | 894.3 | -4.8 / +4.8 | +1967.14 | +1200.71 | -0.038 | - | - | - |
| cg_av | left out | 0.1982 | -4.5 / +4.6 | +182.41 | +4.74 | +0.018 | - | - | - |
| ota5_gm | predicted | 1.255e-06 | -4.3 / +4.0 | - | - | - | - | 1.08 | 0.13 |
| ota5_rout | predicted | 5.766e+04 | -4.6 / +4.1 | - | - | - | - | 2.57 | 0.23 |
| ota5_av | predicted | 0.3146 | -4.6 / +4.0 | - | - | - | - | 7.25 | 0.11 |
| ota5_offset | predicted | 0.03025 | -4.4 / +4.4 | - | - | - | - | 7.84 | 62.46 |
| par1_gm | predicted | 2.512e-06 | -4.7 / +4.5 | -89.80 | +0.54 | +0.258 | - | 3.44 | 0.00 |
| par1_rout | predicted | 1.945e+05 | -5.2 / +5.2 | -80.55 | -1.49 | -0.249 | - | 2.59 | 0.12 |
| par1_av | predicted | 0.5934 | -4.9 / +4.8 | -10.10 | +0.46 | +0.023 | - | 2.85 | 0.06 |
| par2_gm | predicted | 3.527e-06 | -4.7 / +4.2 | -89.48 | +0.98 | +0.252 | - | 2.81 | 0.08 |
| par2_rout | predicted | 6.541e+04 | -4.9 / +4.8 | -79.03 | -0.23 | -0.229 | - | 2.23 | 0.00 |
| par2_av | predicted | 0.4267 | -4.7 / +4.3 | -9.40 | +0.49 | +0.018 | - | 2.27 | 0.05 |
| par4_gm | predicted | 4.777e-06 | -4.4 / +4.3 | -88.78 | +0.61 | +0.252 | - | 0.58 | 0.39 |
| par4_rout | predicted | 2.209e+04 | -4.7 / +4.4 | -77.61 | -0.14 | -0.233 | - | 1.55 | 0.39 |
| par4_av | predicted | 0.2886 | -4.3 / +4.3 | -3.35 | +0.72 | +0.018 | - | 1.64 | 0.00 |
| par8_gm | predicted | 7.046e-06 | -4.4 / +4.4 | -89.07 | +0.89 | +0.262 | - | 1.92 | 0.12 |
| par8_rout | predicted | 8076 | -4.5 / +4.4 | -77.94 | +0.30 | -0.247 | - | 2.35 | 0.08 |
| par8_av | predicted | 0.2149 | -4.5 / +4.3 | -6.39 | +1.35 | +0.013 | - | 3.60 | 0.04 |

The fit runs no OTA, because its stand-in needs the mirror's card entry, so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| cg_rout | +1200.71 | left out, own reference |
| sf_av | -60.84 | left out, own reference |
| cg_gm | +50.84 | left out, own reference |
| sf_gm | +49.81 | left out, own reference |
| sf_rout | -33.04 | left out, own reference |
| cg_av | +4.74 | left out, own reference |

### pfet_01v8_hvt 0.64/0.15

From `swems fit pfet_01v8_hvt 0.64/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.880 V. Stage one: bisection closed at 0.2422 nm with the Av SD error at +101.6%. Stage two: converged (49 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The gate shares come from its run at a drain coupling of 0 /V, and the card's is -3.755 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) | law SD error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 2.873e-06 | -4.0 / +3.9 | -94.18 | +0.47 | +0.342 | - | 1.80 | 0.81 | 0.34 |
| cs_100_rout | predicted | 0.001011 | -4.0 / +3.9 | -89.73 | +0.72 | -0.000 | - | 1.85 | 0.00 | 1.29 |
| cs_100_av | predicted | 0.0002872 | -4.0 / +3.9 | -94.18 | +0.47 | +0.342 | - | 1.80 | 0.81 | 0.34 |
| cs_1k_gm | predicted | 2.975e-06 | -4.6 / +4.2 | -94.42 | +0.96 | +0.369 | - | 1.22 | 0.83 | 1.01 |
| cs_1k_rout | predicted | 0.1047 | -4.6 / +4.1 | -90.17 | +1.11 | -0.000 | - | 1.04 | 0.00 | 2.21 |
| cs_1k_av | predicted | 0.00297 | -4.6 / +4.2 | -94.43 | +0.95 | +0.369 | - | 1.22 | 0.83 | 1.01 |
| cs_10k_gm | fit | 2.964e-06 | -4.1 / +4.1 | -94.27 | +0.80 | +0.365 | 0.0 / 100.0 / 0.0 | 2.61 | 0.10 | 0.48 |
| cs_10k_rout | fit | 10.28 | -4.2 / +4.1 | -89.89 | +0.98 | -0.002 | 0.0 / 100.0 / 0.0 | 2.50 | 0.00 | 0.59 |
| cs_10k_av | fit | 0.02916 | -4.1 / +4.1 | -94.30 | +0.78 | +0.362 | 0.0 / 100.0 / 0.0 | 2.63 | 0.10 | 0.50 |
| cs_100k_gm | predicted | 2.832e-06 | -4.2 / +4.2 | -94.10 | +0.67 | +0.332 | - | 1.72 | 0.88 | 0.53 |
| cs_100k_rout | predicted | 853 | -4.2 / +4.2 | -89.58 | +0.72 | -0.020 | - | 1.74 | 0.06 | 1.60 |
| cs_100k_av | predicted | 0.2419 | -4.1 / +4.2 | -94.47 | +0.46 | +0.310 | - | 1.89 | 0.82 | 0.34 |
| cs_1meg_gm | predicted | 2.999e-06 | -4.2 / +4.0 | -94.57 | +1.00 | +0.376 | - | 0.38 | 0.20 | 2.58 |
| cs_1meg_rout | predicted | 3.23e+04 | -4.0 / +3.9 | -90.46 | +0.15 | -0.132 | - | 0.93 | 0.06 | 2.58 |
| cs_1meg_av | predicted | 0.9046 | -4.2 / +3.9 | -98.08 | -0.43 | +0.238 | - | 1.71 | 0.14 | 0.21 |
| cs_open_gm | fit | 2.972e-06 | -4.1 / +3.8 | -94.34 | +0.96 | +0.369 | 0.0 / 100.0 / 0.0 | 1.78 | 0.10 | 0.39 |
| cs_open_rout | fit | 1.655e+05 | -4.8 / +4.8 | -90.42 | -1.01 | -0.296 | 0.0 / 100.0 / 0.0 | 2.34 | 0.08 | 1.73 |
| cs_open_av | fit | 0.08236 | -7.6 / +6.9 | +101.58 | +0.54 | +0.076 | 0.6 / 99.4 / 0.0 | 9.84 | 0.08 | 49.38 |
| sf_gm | left out | 4.861e-08 | -4.5 / +4.7 | -98.77 | +485.11 | +0.022 | - | - | - | - |
| sf_rout | left out | 124.1 | -4.3 / +4.3 | -96.67 | +218.01 | -0.010 | - | - | - | - |
| sf_av | left out | 0.001311 | -4.3 / +4.3 | -90.77 | -71.06 | -0.001 | - | - | - | - |
| cg_gm | left out | 4.843e-08 | -4.6 / +4.7 | -98.79 | +489.27 | +0.050 | - | - | - | - |
| cg_rout | left out | 354.4 | -5.6 / +5.6 | +1667.23 | +4303.34 | -0.034 | - | - | - | - |
| cg_av | left out | 0.1049 | -4.6 / +4.6 | +74.94 | -22.77 | +0.002 | - | - | - | - |
| ota5_gm | predicted | 1.36e-06 | -4.2 / +3.9 | - | - | - | - | 0.64 | 0.18 | 1.68 |
| ota5_rout | predicted | 5.095e+04 | -4.6 / +4.2 | - | - | - | - | 2.10 | 0.21 | 2.64 |
| ota5_av | predicted | 0.1366 | -4.4 / +4.0 | - | - | - | - | 8.44 | 0.03 | 5.01 |
| ota5_offset | predicted | 0.02498 | -4.4 / +4.4 | - | - | - | - | 9.86 | 66.20 | 3.42 |
| par1_gm | predicted | 2.961e-06 | -4.7 / +4.5 | -94.53 | +0.81 | +0.364 | - | 3.38 | 0.06 | 5.68 |
| par1_rout | predicted | 1.686e+05 | -5.2 / +5.1 | -90.93 | -1.53 | -0.302 | - | 2.36 | 0.09 | 6.84 |
| par1_av | predicted | 0.08236 | -11.1 / +11.2 | +94.17 | -1.07 | +0.077 | - | 0.83 | 0.07 | 69.50 |
| par2_gm | predicted | 4.177e-06 | -4.6 / +4.3 | -94.38 | +1.09 | +0.350 | - | 2.83 | 0.15 | 5.15 |
| par2_rout | predicted | 5.68e+04 | -4.9 / +4.8 | -90.25 | -0.20 | -0.275 | - | 2.22 | 0.03 | 6.14 |
| par2_av | predicted | 0.06298 | -7.0 / +6.6 | +84.01 | -3.31 | +0.067 | - | 3.94 | 0.07 | 61.44 |
| par4_gm | left out | 5.636e-06 | -4.4 / +4.3 | -93.98 | +0.71 | +0.352 | - | - | - | - |
| par4_rout | left out | 1.917e+04 | -4.7 / +4.4 | -89.57 | -0.03 | -0.281 | - | - | - | - |
| par4_av | left out | 0.04414 | -6.2 / +6.6 | +89.54 | -5.44 | +0.068 | - | - | - | - |
| par8_gm | left out | 8.332e-06 | -4.4 / +4.3 | -94.15 | +0.96 | +0.360 | - | - | - | - |
| par8_rout | left out | 7012 | -4.5 / +4.4 | -89.75 | +0.34 | -0.289 | - | - | - | - |
| par8_av | left out | 0.03318 | -5.2 / +5.0 | +81.43 | -5.04 | +0.068 | - | - | - | - |

The fit runs no OTA, because its stand-in needs the mirror's card entry, so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| cg_rout | +4303.34 | left out, own reference |
| cg_gm | +489.27 | left out, own reference |
| sf_gm | +485.11 | left out, own reference |
| sf_rout | +218.01 | left out, own reference |
| sf_av | -71.06 | left out, own reference |
| cg_av | -22.77 | left out, own reference |
| par4_av | -5.44 | predicted, own reference |
| par8_av | -5.04 | predicted, own reference |
| cs_open_av | +49.38 | law against signoff |
| par1_av | +69.50 | law against signoff |
| par2_av | +61.44 | law against signoff |

### pfet_01v8_hvt 0.75/0.15

From `swems fit pfet_01v8_hvt 0.75/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.855 V. Stage one: bisection closed at 0.1367 nm with the Av SD error at +157.3%. Stage two: converged (27 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The gate shares come from its run at a drain coupling of 0 /V, and the card's is -0.5491 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 2.939e-06 | -4.0 / +4.0 | -95.95 | -0.45 | +0.165 | - | 3.22 | 0.66 |
| cs_100_rout | predicted | 0.001102 | -4.1 / +4.0 | -92.76 | +0.74 | -0.000 | - | 2.23 | 0.00 |
| cs_100_av | predicted | 0.0002938 | -4.0 / +4.0 | -95.95 | -0.45 | +0.165 | - | 3.22 | 0.66 |
| cs_1k_gm | predicted | 3.051e-06 | -4.6 / +4.1 | -96.13 | -0.24 | +0.172 | - | 2.32 | 0.68 |
| cs_1k_rout | predicted | 0.1144 | -4.7 / +4.1 | -93.09 | +0.92 | -0.000 | - | 1.17 | 0.00 |
| cs_1k_av | predicted | 0.003046 | -4.6 / +4.1 | -96.13 | -0.25 | +0.172 | - | 2.32 | 0.68 |
| cs_10k_gm | fit | 3.037e-06 | -4.2 / +4.2 | -96.02 | -0.29 | +0.169 | 0.0 / 100.0 / 0.0 | 3.80 | 0.35 |
| cs_10k_rout | fit | 11.21 | -4.2 / +4.2 | -92.88 | +0.89 | -0.001 | 0.1 / 99.9 / 0.0 | 2.73 | 0.00 |
| cs_10k_av | fit | 0.02988 | -4.2 / +4.2 | -96.04 | -0.31 | +0.167 | 0.0 / 100.0 / 0.0 | 3.81 | 0.35 |
| cs_100k_gm | predicted | 2.9e-06 | -4.3 / +4.2 | -95.90 | -0.39 | +0.151 | - | 2.93 | 0.72 |
| cs_100k_rout | predicted | 928.5 | -4.3 / +4.2 | -92.66 | +0.68 | -0.011 | - | 1.85 | 0.05 |
| cs_100k_av | predicted | 0.2476 | -4.2 / +4.2 | -96.16 | -0.57 | +0.140 | - | 3.07 | 0.68 |
| cs_1meg_gm | predicted | 3.076e-06 | -4.2 / +4.1 | -96.23 | -0.23 | +0.179 | - | 0.68 | 0.02 |
| cs_1meg_rout | predicted | 3.481e+04 | -4.0 / +3.9 | -93.26 | +0.35 | -0.074 | - | 0.64 | 0.01 |
| cs_1meg_av | predicted | 0.9334 | -4.1 / +3.8 | -98.64 | -1.74 | +0.104 | - | 2.83 | 0.00 |
| cs_open_gm | fit | 3.049e-06 | -4.1 / +3.9 | -96.07 | -0.24 | +0.171 | 0.0 / 100.0 / 0.0 | 3.19 | 0.13 |
| cs_open_rout | fit | 1.763e+05 | -4.8 / +4.8 | -93.23 | -0.15 | -0.154 | 0.0 / 100.0 / 0.0 | 1.52 | 0.07 |
| cs_open_av | fit | 0.0441 | -9.0 / +9.1 | +157.35 | +0.04 | +0.026 | 46.3 / 53.7 / 0.0 | 5.23 | 0.03 |
| sf_gm | left out | 2.483e-08 | -4.7 / +4.9 | -97.98 | +136.21 | +0.017 | - | - | - |
| sf_rout | left out | 93.82 | -4.3 / +4.3 | -96.69 | -22.04 | -0.018 | - | - | - |
| sf_av | left out | 0.001167 | -4.3 / +4.3 | -95.66 | -51.28 | -0.000 | - | - | - |
| cg_gm | left out | 2.47e-08 | -4.6 / +4.7 | -98.02 | +137.85 | +0.025 | - | - | - |
| cg_rout | left out | 575 | -5.1 / +5.1 | +724.51 | +1072.32 | -0.025 | - | - | - |
| cg_av | left out | 0.08895 | -4.6 / +4.6 | +44.61 | +39.17 | +0.000 | - | - | - |
| ota5_gm | predicted | 1.342e-06 | -4.2 / +3.9 | - | - | - | - | 0.99 | 0.22 |
| ota5_rout | predicted | 5.194e+04 | -4.6 / +4.3 | - | - | - | - | 1.27 | 0.24 |
| ota5_av | predicted | 0.0752 | -4.4 / +4.0 | - | - | - | - | 1.14 | 0.03 |
| ota5_offset | predicted | 0.02333 | -4.4 / +4.4 | - | - | - | - | 5.75 | 42.22 |
| par1_gm | left out | 3.032e-06 | -4.8 / +4.6 | -96.20 | -0.30 | +0.170 | - | - | - |
| par1_rout | left out | 1.794e+05 | -5.1 / +5.1 | -93.59 | -0.50 | -0.155 | - | - | - |
| par1_av | left out | 0.04977 | -8.7 / +8.5 | +119.68 | -9.05 | +0.032 | - | - | - |
| par2_gm | left out | 4.288e-06 | -4.6 / +4.3 | -96.10 | -0.17 | +0.161 | - | - | - |
| par2_rout | left out | 6.053e+04 | -4.9 / +4.7 | -93.11 | +0.21 | -0.152 | - | - | - |
| par2_av | left out | 0.02862 | -8.0 / +8.3 | +176.79 | +15.26 | +0.008 | - | - | - |
| par4_gm | left out | 5.772e-06 | -4.3 / +4.3 | -95.82 | -0.33 | +0.165 | - | - | - |
| par4_rout | left out | 2.043e+04 | -4.7 / +4.4 | -92.63 | +0.31 | -0.157 | - | - | - |
| par4_av | left out | 0.02039 | -6.4 / +6.6 | +180.52 | +17.90 | +0.007 | - | - | - |
| par8_gm | left out | 8.545e-06 | -4.4 / +4.3 | -95.94 | -0.19 | +0.170 | - | - | - |
| par8_rout | left out | 7474 | -4.6 / +4.4 | -92.76 | +0.57 | -0.169 | - | - | - |
| par8_av | left out | 0.01385 | -5.4 / +5.2 | +197.08 | +32.42 | -0.000 | - | - | - |

The fit runs no OTA, because its stand-in needs the mirror's card entry, so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| cg_rout | +1072.32 | left out, own reference |
| cg_gm | +137.85 | left out, own reference |
| sf_gm | +136.21 | left out, own reference |
| sf_av | -51.28 | left out, own reference |
| cg_av | +39.17 | left out, own reference |
| par8_av | +32.42 | predicted, own reference |
| sf_rout | -22.04 | left out, own reference |
| par4_av | +17.90 | predicted, own reference |
| par2_av | +15.26 | predicted, own reference |
| par1_av | -9.05 | predicted, own reference |

### pfet_01v8_hvt 1/0.15

From `swems fit pfet_01v8_hvt 1/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.787 V. Stage one: bisection closed at 0.1445 nm with the Av SD error at +105.7%. Stage two: converged (15 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The gate shares come from its run at a drain coupling of 1.208 /V, and the card's is 1.208 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 1.946e-06 | -4.1 / +4.1 | -94.30 | -0.27 | -0.005 | - | 4.03 | 0.52 |
| cs_100_rout | predicted | 0.0008019 | -4.1 / +4.1 | -90.73 | +0.46 | -0.000 | - | 3.33 | 0.00 |
| cs_100_av | predicted | 0.0001946 | -4.1 / +4.1 | -94.30 | -0.27 | -0.005 | - | 4.02 | 0.52 |
| cs_1k_gm | predicted | 2.035e-06 | -4.8 / +4.2 | -94.59 | -0.35 | -0.009 | - | 2.31 | 0.57 |
| cs_1k_rout | predicted | 0.08373 | -4.9 / +4.3 | -91.19 | +0.35 | -0.000 | - | 1.61 | 0.00 |
| cs_1k_av | predicted | 0.002033 | -4.8 / +4.2 | -94.59 | -0.35 | -0.009 | - | 2.31 | 0.57 |
| cs_10k_gm | fit | 2.021e-06 | -4.2 / +4.3 | -94.42 | -0.30 | -0.012 | 0.1 / 99.9 / 0.0 | 4.00 | 0.67 |
| cs_10k_rout | fit | 8.239 | -4.2 / +4.3 | -90.92 | +0.43 | -0.000 | 0.5 / 99.5 / 0.0 | 3.34 | 0.00 |
| cs_10k_av | fit | 0.02 | -4.2 / +4.3 | -94.43 | -0.30 | -0.012 | 0.1 / 99.9 / 0.0 | 4.00 | 0.67 |
| cs_100k_gm | predicted | 1.927e-06 | -4.5 / +4.4 | -94.24 | -0.36 | -0.027 | - | 3.12 | 0.61 |
| cs_100k_rout | predicted | 717.2 | -4.5 / +4.4 | -90.61 | +0.32 | +0.001 | - | 2.36 | 0.03 |
| cs_100k_av | predicted | 0.1742 | -4.5 / +4.3 | -94.40 | -0.39 | -0.026 | - | 3.12 | 0.58 |
| cs_1meg_gm | predicted | 2.053e-06 | -4.6 / +4.4 | -94.74 | -0.36 | -0.012 | - | 0.36 | 0.24 |
| cs_1meg_rout | predicted | 3.673e+04 | -4.2 / +4.0 | -91.30 | +0.32 | -0.002 | - | 0.26 | 0.07 |
| cs_1meg_av | predicted | 0.8988 | -4.2 / +4.0 | -96.30 | -0.67 | -0.014 | - | 1.24 | 0.16 |
| cs_open_gm | fit | 2.033e-06 | -4.3 / +4.2 | -94.50 | -0.33 | -0.018 | 0.1 / 99.9 / 0.0 | 4.14 | 0.41 |
| cs_open_rout | fit | 3.346e+05 | -4.7 / +4.6 | -91.23 | +0.59 | +0.021 | 0.1 / 99.9 / 0.0 | 0.82 | 0.28 |
| cs_open_av | fit | 0.06432 | -3.9 / +3.7 | +105.73 | +0.58 | -0.003 | 62.0 / 38.0 / 0.0 | 1.88 | 0.01 |
| sf_gm | left out | 3.108e-09 | -4.9 / +5.0 | -71.18 | +92.65 | -0.002 | - | - | - |
| sf_rout | left out | 63.66 | -4.2 / +4.3 | -87.98 | +35.67 | +0.002 | - | - | - |
| sf_av | left out | 0.0009932 | -4.3 / +4.3 | -96.53 | -32.86 | -0.000 | - | - | - |
| cg_gm | left out | 3.142e-09 | -5.4 / +5.3 | -72.09 | +90.00 | -0.003 | - | - | - |
| cg_rout | left out | 4124 | -4.6 / +4.6 | +143.95 | +51.59 | +0.004 | - | - | - |
| cg_av | left out | 0.0868 | -4.6 / +4.6 | +76.03 | +40.98 | +0.002 | - | - | - |
| ota5_gm | predicted | 9.401e-07 | -4.2 / +3.9 | - | - | - | - | 1.90 | 0.23 |
| ota5_rout | predicted | 9.304e+04 | -4.9 / +4.5 | - | - | - | - | 2.32 | 0.20 |
| ota5_av | predicted | 0.04606 | -4.6 / +4.2 | - | - | - | - | 31.17 | 0.01 |
| ota5_offset | predicted | 0.02103 | -4.3 / +4.4 | - | - | - | - | 2.00 | 11.65 |
| par1_gm | predicted | 2.019e-06 | -5.3 / +5.2 | -94.67 | -0.40 | -0.021 | - | 1.81 | 0.37 |
| par1_rout | predicted | 3.399e+05 | -5.0 / +5.0 | -91.68 | +0.42 | +0.024 | - | 4.01 | 0.50 |
| par1_av | predicted | 0.06337 | -4.3 / +4.2 | +101.15 | +0.45 | +0.002 | - | 5.04 | 0.01 |
| par2_gm | predicted | 2.864e-06 | -4.8 / +4.4 | -94.56 | -0.31 | -0.017 | - | 1.42 | 0.29 |
| par2_rout | predicted | 1.152e+05 | -4.8 / +4.6 | -91.11 | +0.42 | +0.003 | - | 2.88 | 0.33 |
| par2_av | predicted | 0.04593 | -4.5 / +4.1 | +101.05 | +0.04 | -0.016 | - | 1.86 | 0.02 |
| par4_gm | left out | 3.837e-06 | -4.3 / +4.3 | -94.13 | -0.31 | -0.016 | - | - | - |
| par4_rout | left out | 3.891e+04 | -4.6 / +4.5 | -90.50 | +0.39 | -0.001 | - | - | - |
| par4_av | left out | 0.03122 | -4.3 / +4.3 | +113.54 | +4.50 | -0.017 | - | - | - |
| par8_gm | predicted | 5.698e-06 | -4.5 / +4.3 | -94.32 | -0.23 | -0.009 | - | 6.06 | 0.33 |
| par8_rout | predicted | 1.426e+04 | -4.6 / +4.3 | -90.68 | +0.53 | -0.016 | - | 4.29 | 0.27 |
| par8_av | predicted | 0.02325 | -4.6 / +4.2 | +106.53 | -0.28 | -0.026 | - | 2.95 | 0.02 |

The fit runs no OTA, because its stand-in needs the mirror's card entry, so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| sf_gm | +92.65 | left out, own reference |
| cg_gm | +90.00 | left out, own reference |
| cg_rout | +51.59 | left out, own reference |
| cg_av | +40.98 | left out, own reference |
| sf_rout | +35.67 | left out, own reference |
| sf_av | -32.86 | left out, own reference |
| par4_av | +4.50 | predicted, own reference |
| ota5_av | +31.17 | prediction against signoff |

## Against the paper

The paper's second stage reaches 5% on SDs and claims means within 1%. The counts are of the served figures (fit and predicted benches). The own columns are the fit's stage-two check against the own reference. The signoff columns are the prediction against signoff's Monte Carlo. The OTA offset sits near zero, so its relative mean error is left out of the mean count.

| flavour | W/L (um) | own SD within 5% | worst own SD (%) | own means within 1% | worst own mean (%) | signoff SD within 5% | worst signoff SD (%) | signoff means within 1% | worst signoff mean (%) | worst law SD (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42/0.15 | 30 of 30 | +1.59 (cs_100_rout) | 30 of 30 | -0.243 (par8_rout) | 27 of 34 | 7.45 (cs_open_rout) | 33 of 33 | 0.86 (cs_open_rout) | - |
| nfet_01v8 | 0.64/0.15 | 30 of 30 | -2.37 (cs_100k_av) | 30 of 30 | -0.106 (par8_rout) | 32 of 34 | 7.13 (ota5_av) | 33 of 33 | 0.77 (cs_open_rout) | - |
| nfet_01v8 | 0.65/0.15 | 30 of 30 | -2.29 (cs_100k_av) | 30 of 30 | -0.101 (par8_rout) | 32 of 34 | 7.15 (ota5_av) | 33 of 33 | 0.77 (cs_open_rout) | - |
| nfet_01v8 | 0.84/0.15 | 30 of 30 | -0.68 (cs_100k_av) | 30 of 30 | -0.052 (par8_rout) | 32 of 34 | 7.72 (ota5_av) | 33 of 33 | 0.76 (cs_open_rout) | 7.78 (cs_open_rout) |
| nfet_01v8 | 1/0.15 | 30 of 30 | +1.31 (cs_1meg_av) | 30 of 30 | -0.021 (par8_rout) | 32 of 34 | 9.20 (ota5_av) | 33 of 33 | 0.75 (cs_open_rout) | - |
| nfet_01v8 | 1/0.5 | 30 of 30 | +0.70 (par1_av) | 30 of 30 | +0.038 (cs_1k_gm) | 32 of 34 | 18.62 (ota5_av) | 33 of 33 | 0.39 (par4_rout) | - |
| pfet_01v8_hvt | 0.42/0.15 | 30 of 30 | -1.49 (par1_rout) | 30 of 30 | +0.272 (cs_1k_gm) | 32 of 34 | 7.84 (ota5_offset) | 33 of 33 | 0.69 (cs_100k_gm) | - |
| pfet_01v8_hvt | 0.64/0.15 | 24 of 24 | -3.31 (par2_av) | 24 of 24 | +0.376 (cs_1meg_gm) | 25 of 28 | 9.86 (ota5_offset) | 27 of 27 | 0.88 (cs_100k_gm) | 69.50 (par1_av) |
| pfet_01v8_hvt | 0.75/0.15 | 18 of 18 | -1.74 (cs_1meg_av) | 18 of 18 | +0.179 (cs_1meg_gm) | 20 of 22 | 5.75 (ota5_offset) | 21 of 21 | 0.72 (cs_100k_gm) | - |
| pfet_01v8_hvt | 1/0.15 | 27 of 27 | -0.67 (cs_1meg_av) | 27 of 27 | -0.027 (cs_100k_gm) | 28 of 31 | 31.17 (ota5_av) | 30 of 30 | 0.67 (cs_10k_gm) | - |

## Run records without a card entry

These records name no card entry: a fit that missed on a bench that it kept writes no entry, and a reference alone has no fit yet.

| flavour | W/L (um) | reference seed | figures over the acceptance |
|---|---|---|---|
| pfet_01v8_hvt | 1/0.5 | 1000 | sf_rout +14055.18% (left out), cg_rout +5803.67% (left out), sf_gm +3252.72% (left out), cg_gm +3032.52% (left out), sf_av -68.80% (left out), cg_av -62.79% (left out), par4_av +24.93% (predicted), par2_av +17.90% (predicted), par8_av +17.83% (predicted), par4_rout +4.60% (predicted), par1_av +4.45% (predicted), cs_100k_rout +4.29% (predicted), cs_100k_av +4.18% (predicted), cs_100k_gm +4.17% (predicted), par4_gm +4.09% (predicted), cs_open_av +11.75% (fitted), cs_open_rout +5.23% (fitted) |

## Performance

`python -m swems.perf FLAVOUR W/L` runs every bench of the reference on an empty cache, then the same number of samples as brute force, one deck a sample on the kit's full library with ngspice's own mismatch (reference chunk k seeded 1000 + k, brute-force sample k seeded 5000 + k).

| flavour | W/L (um) | samples | reference decks | reference CPU (s) | brute-force decks | brute-force CPU (s) | brute force over reference |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 1/0.15 | 1000 | 274 | 191 | 1000 | 8983 | 47.1 |

CPU of one signoff deck at 1000 samples, as given to the writer, against the plan's 0.37 s a sample for the six-copy cs deck and CI's 80 minutes of CPU:

| deck | CPU (s) | CPU a sample (s) | share of CI's CPU (%) |
|---|---|---|---|
| nfet_01v8_w1_l0p15 | 561 | 0.56 | 12 |

The whole spec check of `signoff run signoff/release.toml`, every deck's Monte Carlo and every command bench, took 2442 s of wall time.

CPU of the fits, from their run records. A run served from the deck cache adds no CPU. A fit that read a reference file already written records no reference step, so its reference has no figures here.

| flavour | W/L (um) | reference decks | reference CPU (s) | fit evaluations | fit CPU (s) |
|---|---|---|---|---|---|
| nfet_01v8 | 0.42/0.15 | not in the run record | not in the run record | 23 | 400 |
| nfet_01v8 | 0.64/0.15 | 275 | 178 | 19 | 870 |
| nfet_01v8 | 0.65/0.15 | not in the run record | not in the run record | 19 | 410 |
| nfet_01v8 | 0.84/0.15 | 275 | 201 | 19 | 903 |
| nfet_01v8 | 1/0.15 | not in the run record | not in the run record | 16 | 216 |
| nfet_01v8 | 1/0.5 | 274 | 190 | 21 | 899 |
| pfet_01v8_hvt | 0.42/0.15 | not in the run record | not in the run record | 33 | 546 |
| pfet_01v8_hvt | 0.64/0.15 | 275 | 173 | 49 | 1363 |
| pfet_01v8_hvt | 0.75/0.15 | 275 | 163 | 27 | 825 |
| pfet_01v8_hvt | 1/0.15 | not in the run record | not in the run record | 15 | 204 |

## Runs

Commit c2f2759, date 2026-12-20. The report was written by `python -m swems.report --signoff build/signoff/release/report.json --commit c2f2759 --date 2026-12-20 --deck-cpu nfet_01v8_w1_l0p15=561` from the records of these runs.

| run | command | seeds | record |
|---|---|---|---|
| fit of nfet_01v8 0.42/0.15 | `swems fit nfet_01v8 0.42/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_01v8_w0p42_l0p15.json |
| fit of nfet_01v8 0.64/0.15 | `swems fit nfet_01v8 0.64/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_01v8_w0p64_l0p15.json |
| fit of nfet_01v8 0.65/0.15 | `swems fit nfet_01v8 0.65/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_01v8_w0p65_l0p15.json |
| fit of nfet_01v8 0.84/0.15 | `swems fit nfet_01v8 0.84/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_01v8_w0p84_l0p15.json |
| fit of nfet_01v8 1/0.15 | `swems fit nfet_01v8 1/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_01v8_w1_l0p15.json |
| fit of nfet_01v8 1/0.5 | `swems fit nfet_01v8 1/0.5` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_01v8_w1_l0p5.json |
| fit of pfet_01v8_hvt 0.42/0.15 | `swems fit pfet_01v8_hvt 0.42/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/pfet_01v8_hvt_w0p42_l0p15.json |
| fit of pfet_01v8_hvt 0.64/0.15 | `swems fit pfet_01v8_hvt 0.64/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/pfet_01v8_hvt_w0p64_l0p15.json |
| fit of pfet_01v8_hvt 0.75/0.15 | `swems fit pfet_01v8_hvt 0.75/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/pfet_01v8_hvt_w0p75_l0p15.json |
| fit of pfet_01v8_hvt 1/0.15 | `swems fit pfet_01v8_hvt 1/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/pfet_01v8_hvt_w1_l0p15.json |
| scaling law of nfet_01v8 | `swems law nfet_01v8` | none, it fits the card's entries | cards/nfet_01v8.toml |
| perf of nfet_01v8 1/0.15 | `python -m swems.perf nfet_01v8 1/0.15` | reference 1000 (chunk k at 1000 + k), brute force 5000 + k | build/runs/perf_nfet_01v8_w1_l0p15.json |
| signoff | `signoff run signoff/release.toml`, verdict FAIL | signoff's own Monte Carlo seeds; the prediction's as `swems predict` sets them | build/signoff/release/report.json |
