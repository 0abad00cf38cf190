# Stand-in mismatch fits of the sky130 device flavours

## Design

Each flavour and geometry sits in the paper's benches: a common-source stage with R_D of 100 ohm, 1k, 10k, 100k, 1 Mohm and open (cs_100 to cs_open), the same stage of 1, 2, 4 and 8 unit devices in parallel (par1 to par8), a source follower (sf) and a common gate (cg), both fed by an ideal current source, and a five-transistor OTA (ota5) whose mirror is set per flavour in the table below. Every bench gives gm, Rout and Av at 1 kHz, and the OTA also its input offset. Each device is biased where gm/Id times the kit's threshold sigma is 0.2, with gm/Id held to 15 /V at most. The reference is 1000 samples of the kit's own mismatch Monte Carlo with fixed seeds, and its SDs carry a 95% bootstrap band.

The stand-in puts three Gaussian sources on each device: sigma_l on the channel length, sigma_vgs in series with the gate and sigma_id as a share of the drain current. A drain share of id_per_vgs per volt also follows the gate source, because the kit's threshold shift moves mobility too, which a gate source alone misses in strong inversion. Stage one raises sigma_l alone until the Av SD error of the fit benches (cs_open, cs_10k, sf, cg) is under 10%, its bisection closes or sigma_l reaches its bound. Stage two fits the variances of sigma_l and sigma_vgs and the drain coupling by least squares, and adds sigma_id only where a kept fit figure stays above 5%. An sf or cg bench that the sources can't bring within the acceptance (3% at the cell geometries, 3.5% elsewhere) leaves the fit and the card. The cs fit benches always stay, and a predicted bench over 3.5% leaves the card as well. Both stages are checked against the own reference with the kit's threshold draws paired into the gate source, so their errors show the model's bias with little sampling error. Where the kit draws delvto, a device's paired draw is its delvto less the nominal device's. Where the kit draws inside the model card instead (special_nfet_01v8 varies vth0, voff and toxe), the paired draw is the shift of the device's operating-point vth from the nominal device, scaled by the SD of that shift. Each card entry names the parameters that the kit varies and its draw. The signoff run then compares fresh stand-in samples of each served bench with its own 1000-sample Monte Carlo of the committed deck, and gates each SD at 10%.

The OTA's mirror is the complement flavour at the geometry below, or an ideal current mirror where the complement is not fitted. Its stand-in takes the sigmas of the mirror's card entry.

| flavour | supply (V) | OTA mirror (W/L in um) |
|---|---|---|
| nfet_01v8 | 1.8 | pfet_01v8_hvt at 1/0.15 |
| pfet_01v8_hvt | 1.8 | nfet_01v8 at 1/0.5 |
| nfet_01v8_lvt | 1.8 | pfet_01v8_hvt at 1/0.15 |
| pfet_01v8 | 1.8 | nfet_01v8 at 1/0.5 |
| nfet_g5v0d10v5 | 5 | ideal current mirror |
| special_nfet_01v8 | 1.8 | pfet_01v8_hvt at 1/0.15 |

The share columns split each figure's predicted variance among the sources. Stage two's linear start runs each source alone at a scale (sigma_l at its bound, sigma_vgs at the kit's threshold sigma, sigma_id at 1%), and a source at sigma adds that variance times (sigma / scale) squared. The gate source's run is the one at the drain coupling nearest the card's, which each geometry names. The linear start runs the fit benches, some of its runs only those kept, so a figure that lacks the run of a source has no shares.

The verdict of `signoff run signoff/release.toml` was FAIL. Its failing rows are listed under their geometry. Each part that failed is left out of the signoff configurations since that run and stands in `signoff/pending` with its measured error.

Each flavour's error tables count every served figure (fit and predicted benches) of all its geometries, against the paper's 5% on SDs and 1% on means and against the 10% gate. The SD band is the median over those figures of the 95% bootstrap band of the own reference's SD. The mean band is the median of 1.96 SD / mean / sqrt(N) over the figures, from the own reference's N samples. The misses list every geometry of the flavour without a card entry (from its run records, and the first cells' geometries without one) and every bench left out of an entry. A histogram of each flavour's SD errors is written to `build/report`, and it is not committed. Signoff's report holds no SD band, so its rows show the own reference's bands of the same figures. Both sides of that comparison are sampled, so its spread is about sqrt(2) wider. Signoff gives the size of each SD error, and the sign here is that of the prediction's SD against the Monte Carlo's. Its mean band is from signoff's own Monte Carlo at 1000 samples, and the OTA offset, whose mean sits near zero, is left out of its means. The misses also list every signoff SD error over 10%.

No card entry, because no card was given to the writer: special_nfet_01v8.

## nfet_01v8

Card `cards/nfet_01v8.toml`. A_vt is the pair coefficient of the fitted sigma_vgs, and the kit's A_vt is its threshold sigma times sqrt(2 W L).

| W/L (um) | abs VGS (V) | sigma_l (nm) | sigma_vgs (mV) | sigma_id | id_per_vgs (/V) | kit sigma_vth (mV) | A_vt (mV um) | kit A_vt (mV um) | evaluations | fit benches | left out | kit varies | paired draw |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 1.092 | 0.07356 | 53.69 | 0 | 0.4049 | 55.45 | 19.06 | 19.68 | 23 | cs_open, cs_10k | sf (sf_rout +37.88%), cg (cg_rout +17.90%) | swx_vth, delvto | delvto, nominal 0 mV |
| 0.64/0.15 | 0.940 | 0.1724 | 32.13 | 0 | 0.3011 | 32.77 | 14.08 | 14.36 | 19 | cs_open, cs_10k | sf (sf_rout +71.94%), cg (cg_gm +13.69%) | swx_vth, delvto | delvto, nominal 0 mV |
| 0.65/0.15 | 0.935 | 0.1695 | 31.57 | 0 | 0.297 | 32.19 | 13.94 | 14.21 | 19 | cs_open, cs_10k | sf (sf_rout +77.70%), cg (cg_gm +14.07%) | swx_vth, delvto | delvto, nominal 0 mV |
| 0.84/0.15 | 0.871 | 0.1254 | 24.01 | 0 | 0.2358 | 24.33 | 12.05 | 12.21 | 19 | cs_open, cs_10k | sf (sf_rout +166.50%), cg (cg_gm +23.29%) | swx_vth, delvto | delvto, nominal 0 mV |
| 1/0.15 | 0.834 | 0.05357 | 20.36 | 0 | 0.1419 | 20.41 | 11.15 | 11.18 | 16 | cs_open, cs_10k | sf (sf_gm -42.34%), cg (cg_gm -41.03%) | swx_vth, delvto | delvto, nominal 0 mV |
| 1/0.5 | 0.714 | 0.03993 | 6.39 | 0 | 1.148 | 7.146 | 6.39 | 7.146 | 21 | cs_open, cs_10k | cg (cg_gm +710.81%), sf (sf_gm +709.29%) | swx_vth, delvto | delvto, nominal 0 mV |

Scaling law of the card, from `swems law nfet_01v8`: sigma_vgs = k_vgs times the kit's sigma, sigma_l = A_l / sqrt(W).

| L bin (um) | k_vgs | A_l (nm um^0.5) | sigma_id | widths (um) | held-out W (um) | its sigma_vgs by the law (mV) | its fitted sigma_vgs (mV) |
|---|---|---|---|---|---|---|---|
| 0.15 to 0.18 | 0.9751 | 0.09146 | 0 | 0.42, 0.64, 0.65, 1 | 0.84 | 23.72 | 24.01 |

### Errors of nfet_01v8

| SD error | figures | within 5% | within 10% | median abs error (%) | worst (%) | median 95% band of the SD (%) |
|---|---|---|---|---|---|---|
| stage two against the own reference | 180 | 180 | 180 | 0.17 | -2.37 (0.64/0.15 cs_100k_av) | -4.57 / +4.51 |
| prediction against signoff's Monte Carlo | 200 | 184 | 200 | 2.31 | +9.20 (1/0.15 ota5_av) | -4.54 / +4.51 |

| mean error | figures | within 1% | worst (%) | median 95% band of the mean (%) |
|---|---|---|---|---|
| stage two against the own reference | 180 | 180 | -0.243 (0.42/0.15 par8_rout) | +-0.37 |
| prediction against signoff's Monte Carlo | 195 | 195 | +0.863 (0.42/0.15 cs_open_rout) | +-0.40 |

Histogram of the SD errors: `build/report/nfet_01v8_sd_error.png`.

### Misses of nfet_01v8

| W/L (um) | miss | figure | SD error (%) |
|---|---|---|---|
| 0.42/0.15 | sf left out of the card entry | sf_rout | +37.88 |
| 0.42/0.15 | cg left out of the card entry | cg_rout | +17.90 |
| 0.64/0.15 | sf left out of the card entry | sf_rout | +71.94 |
| 0.64/0.15 | cg left out of the card entry | cg_gm | +13.69 |
| 0.65/0.15 | sf left out of the card entry | sf_rout | +77.70 |
| 0.65/0.15 | cg left out of the card entry | cg_gm | +14.07 |
| 0.84/0.15 | sf left out of the card entry | sf_rout | +166.50 |
| 0.84/0.15 | cg left out of the card entry | cg_gm | +23.29 |
| 1/0.15 | sf left out of the card entry | sf_gm | -42.34 |
| 1/0.15 | cg left out of the card entry | cg_gm | -41.03 |
| 1/0.5 | cg left out of the card entry | cg_gm | +710.81 |
| 1/0.5 | sf left out of the card entry | sf_gm | +709.29 |

### nfet_01v8 0.42/0.15

From `swems fit nfet_01v8 0.42/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 1.092 V. Stage one: bisection closed at 3.875 nm with the Av SD error at +195.5%. Stage two: converged (23 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies swx_vth, delvto. The gate shares come from its run at a drain coupling of 0.3602 /V, and the card's is 0.4049 /V. The signoff columns are from `signoff run signoff/release.toml`.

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

The fit runs no OTA, because its stand-in needs the card entry of the mirror (pfet_01v8_hvt at 1/0.15), so the OTA rows have no stage errors of their own.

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

From `swems fit nfet_01v8 0.64/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.940 V. Stage one: bisection closed at 2.625 nm with the Av SD error at +80.3%. Stage two: converged (19 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies swx_vth, delvto. The gate shares come from its run at a drain coupling of 0.2492 /V, and the card's is 0.3011 /V. The signoff columns are from `signoff run signoff/release.toml`.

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

The fit runs no OTA, because its stand-in needs the card entry of the mirror (pfet_01v8_hvt at 1/0.15), so the OTA rows have no stage errors of their own.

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

From `swems fit nfet_01v8 0.65/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.935 V. Stage one: bisection closed at 2.625 nm with the Av SD error at +75.4%. Stage two: converged (19 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies swx_vth, delvto. The gate shares come from its run at a drain coupling of 0.2449 /V, and the card's is 0.297 /V. The signoff columns are from `signoff run signoff/release.toml`.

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

The fit runs no OTA, because its stand-in needs the card entry of the mirror (pfet_01v8_hvt at 1/0.15), so the OTA rows have no stage errors of their own.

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

From `swems fit nfet_01v8 0.84/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.871 V. Stage one: bisection closed at 2.625 nm with the Av SD error at +76.4%. Stage two: converged (19 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies swx_vth, delvto. The gate shares come from its run at a drain coupling of 0.1806 /V, and the card's is 0.2358 /V. The signoff columns are from `signoff run signoff/release.toml`.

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

The fit runs no OTA, because its stand-in needs the card entry of the mirror (pfet_01v8_hvt at 1/0.15), so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| sf_rout | +166.50 | left out, own reference |
| cg_gm | +23.29 | left out, own reference |
| sf_gm | +20.53 | left out, own reference |
| sf_av | -14.66 | left out, own reference |
| cg_rout | +6.99 | left out, own reference |

### nfet_01v8 1/0.15

From `swems fit nfet_01v8 1/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.834 V. Stage one: bisection closed at 2.312 nm with the Av SD error at +109.0%. Stage two: converged (16 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies swx_vth, delvto. The gate shares come from its run at a drain coupling of 0.1419 /V, and the card's is 0.1419 /V. The signoff columns are from `signoff run signoff/release.toml`.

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

The fit runs no OTA, because its stand-in needs the card entry of the mirror (pfet_01v8_hvt at 1/0.15), so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| sf_gm | -42.34 | left out, own reference |
| cg_gm | -41.03 | left out, own reference |
| sf_rout | +35.00 | left out, own reference |
| sf_av | -13.07 | left out, own reference |
| cg_av | +3.71 | left out, own reference |

### nfet_01v8 1/0.5

From `swems fit nfet_01v8 1/0.5` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.714 V. Stage one: bisection closed at 0.7188 nm with the Av SD error at +197.4%. Stage two: converged (21 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies swx_vth, delvto. The gate shares come from its run at a drain coupling of 0 /V, and the card's is 1.148 /V. The signoff columns are from `signoff run signoff/release.toml`.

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
| sf_gm | left out | 1.089e-08 | -4.4 / +4.2 | +53.72 | +709.29 | -0.001 | 1.8 / 98.2 / 0.0 | - | - |
| sf_rout | left out | 5.228 | -4.2 / +4.2 | +74.53 | +611.99 | +0.001 | 1.2 / 98.8 / 0.0 | - | - |
| sf_av | left out | 0.0004379 | -4.3 / +4.2 | -94.74 | -21.67 | -0.000 | 0.0 / 100.0 / 0.0 | - | - |
| cg_gm | left out | 1.103e-08 | -4.8 / +5.0 | +48.80 | +710.81 | -0.002 | 1.7 / 98.3 / 0.0 | - | - |
| cg_rout | left out | 2274 | -4.7 / +4.8 | +373.79 | +295.88 | +0.003 | 3.6 / 96.4 / 0.0 | - | - |
| cg_av | left out | 0.1513 | -4.7 / +4.8 | +197.35 | -5.14 | +0.000 | 1.7 / 98.3 / 0.0 | - | - |
| ota5_gm | predicted | 1.669e-06 | -4.3 / +4.5 | - | - | - | - | - | - |
| ota5_rout | predicted | 1.322e+05 | -5.0 / +5.0 | - | - | - | - | - | - |
| ota5_av | predicted | 0.06616 | -4.6 / +4.5 | - | - | - | - | - | - |
| ota5_offset | predicted | 0.01611 | -4.6 / +4.5 | - | - | - | - | - | - |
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

The fit runs no OTA, because its stand-in needs the card entry of the mirror (pfet_01v8_hvt at 1/0.15), so the OTA rows have no stage errors of their own.

The signoff report holds no prediction of ota5_gm, ota5_rout, ota5_av, ota5_offset.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| cg_gm | +710.81 | left out, own reference |
| sf_gm | +709.29 | left out, own reference |
| sf_rout | +611.99 | left out, own reference |
| cg_rout | +295.88 | left out, own reference |
| sf_av | -21.67 | left out, own reference |
| cg_av | -5.14 | left out, own reference |

## pfet_01v8_hvt

Card `cards/pfet_01v8_hvt.toml`. A_vt is the pair coefficient of the fitted sigma_vgs, and the kit's A_vt is its threshold sigma times sqrt(2 W L).

| W/L (um) | abs VGS (V) | sigma_l (nm) | sigma_vgs (mV) | sigma_id | id_per_vgs (/V) | kit sigma_vth (mV) | A_vt (mV um) | kit A_vt (mV um) | evaluations | fit benches | left out | kit varies | paired draw |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 0.965 | 0.1891 | 16.79 | 0 | -0.5069 | 21.91 | 5.959 | 7.777 | 33 | cs_open, cs_10k | cg (cg_rout +1200.71%), sf (sf_av -60.84%) | delvto | delvto, nominal -10.32 mV |
| 0.64/0.15 | 0.880 | 0.009885 | 10.51 | 0 | -3.755 | 17.75 | 4.606 | 7.778 | 49 | cs_open, cs_10k | cg (cg_rout +4303.34%), sf (sf_gm +485.11%), par4 (par4_av -5.44%), par8 (par8_av -5.04%) | delvto | delvto, nominal -12.5 mV |
| 0.75/0.15 | 0.855 | 0.04006 | 13.55 | 0 | -0.5491 | 16.4 | 6.429 | 7.779 | 27 | cs_open, cs_10k | cg (cg_rout +1072.32%), sf (sf_gm +136.21%), par8 (par8_av +32.42%), par4 (par4_av +17.90%), par2 (par2_av +15.26%), par1 (par1_av -9.05%) | delvto | delvto, nominal -13.11 mV |
| 1/0.15 | 0.787 | 0.05648 | 14.15 | 0 | 1.208 | 14.2 | 7.75 | 7.778 | 15 | cs_open, cs_10k | sf (sf_gm +92.65%), cg (cg_gm +90.00%), par4 (par4_av +4.50%) | delvto | delvto, nominal -14 mV |

### Errors of pfet_01v8_hvt

| SD error | figures | within 5% | within 10% | median abs error (%) | worst (%) | median 95% band of the SD (%) |
|---|---|---|---|---|---|---|
| stage two against the own reference | 99 | 99 | 99 | 0.47 | -3.31 (0.64/0.15 par2_av) | -4.30 / +4.20 |
| prediction against signoff's Monte Carlo | 111 | 102 | 111 | 2.31 | -9.86 (0.64/0.15 ota5_offset) | -4.37 / +4.19 |

| mean error | figures | within 1% | worst (%) | median 95% band of the mean (%) |
|---|---|---|---|---|
| stage two against the own reference | 99 | 99 | +0.376 (0.64/0.15 cs_1meg_gm) | +-0.62 |
| prediction against signoff's Monte Carlo | 108 | 108 | +0.881 (0.64/0.15 cs_100k_gm) | +-0.54 |

Histogram of the SD errors: `build/report/pfet_01v8_hvt_sd_error.png`.

### Misses of pfet_01v8_hvt

| W/L (um) | miss | figure | SD error (%) |
|---|---|---|---|
| 0.42/0.15 | cg left out of the card entry | cg_rout | +1200.71 |
| 0.42/0.15 | sf left out of the card entry | sf_av | -60.84 |
| 0.64/0.15 | cg left out of the card entry | cg_rout | +4303.34 |
| 0.64/0.15 | sf left out of the card entry | sf_gm | +485.11 |
| 0.64/0.15 | par4 left out of the card entry | par4_av | -5.44 |
| 0.64/0.15 | par8 left out of the card entry | par8_av | -5.04 |
| 0.75/0.15 | cg left out of the card entry | cg_rout | +1072.32 |
| 0.75/0.15 | sf left out of the card entry | sf_gm | +136.21 |
| 0.75/0.15 | par8 left out of the card entry | par8_av | +32.42 |
| 0.75/0.15 | par4 left out of the card entry | par4_av | +17.90 |
| 0.75/0.15 | par2 left out of the card entry | par2_av | +15.26 |
| 0.75/0.15 | par1 left out of the card entry | par1_av | -9.05 |
| 1/0.15 | sf left out of the card entry | sf_gm | +92.65 |
| 1/0.15 | cg left out of the card entry | cg_gm | +90.00 |
| 1/0.15 | par4 left out of the card entry | par4_av | +4.50 |
| 1/0.5 | no card entry, fit of seed 1000 (left out) | sf_rout | +14055.18 |
| 1/0.5 | no card entry, fit of seed 1000 (left out) | cg_rout | +5803.67 |
| 1/0.5 | no card entry, fit of seed 1000 (left out) | sf_gm | +3252.72 |
| 1/0.5 | no card entry, fit of seed 1000 (left out) | cg_gm | +3032.52 |
| 1/0.5 | no card entry, fit of seed 1000 (left out) | sf_av | -68.80 |
| 1/0.5 | no card entry, fit of seed 1000 (left out) | cg_av | -62.79 |
| 1/0.5 | no card entry, fit of seed 1000 (predicted) | par4_av | +24.93 |
| 1/0.5 | no card entry, fit of seed 1000 (predicted) | par2_av | +17.90 |
| 1/0.5 | no card entry, fit of seed 1000 (predicted) | par8_av | +17.83 |
| 1/0.5 | no card entry, fit of seed 1000 (predicted) | par4_rout | +4.60 |
| 1/0.5 | no card entry, fit of seed 1000 (predicted) | par1_av | +4.45 |
| 1/0.5 | no card entry, fit of seed 1000 (predicted) | cs_100k_rout | +4.29 |
| 1/0.5 | no card entry, fit of seed 1000 (predicted) | cs_100k_av | +4.18 |
| 1/0.5 | no card entry, fit of seed 1000 (predicted) | cs_100k_gm | +4.17 |
| 1/0.5 | no card entry, fit of seed 1000 (predicted) | par4_gm | +4.09 |
| 1/0.5 | no card entry, fit of seed 1000 (fitted) | cs_open_av | +11.75 |
| 1/0.5 | no card entry, fit of seed 1000 (fitted) | cs_open_rout | +5.23 |

### pfet_01v8_hvt 0.42/0.15

From `swems fit pfet_01v8_hvt 0.42/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.965 V. Stage one: bisection closed at 1.094 nm with the Av SD error at +182.4%. Stage two: converged (33 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies delvto. The gate shares come from its run at a drain coupling of 0 /V, and the card's is -0.5069 /V. The signoff columns are from `signoff run signoff/release.toml`.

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
| sf_gm | left out | 7.596e-08 | -4.7 / +4.9 | -91.19 | +49.81 | +0.041 | 0.3 / 99.7 / 0.0 | - | - |
| sf_rout | left out | 179.4 | -4.4 / +4.3 | -97.07 | -33.04 | -0.042 | 10.4 / 89.6 / 0.0 | - | - |
| sf_av | left out | 0.001985 | -4.3 / +4.3 | -82.59 | -60.84 | -0.000 | 0.6 / 99.4 / 0.0 | - | - |
| cg_gm | left out | 7.557e-08 | -4.6 / +4.7 | -91.35 | +50.84 | +0.057 | 0.2 / 99.8 / 0.0 | - | - |
| cg_rout | left out | 894.3 | -4.8 / +4.8 | +1967.14 | +1200.71 | -0.038 | 15.4 / 84.6 / 0.0 | - | - |
| cg_av | left out | 0.1982 | -4.5 / +4.6 | +182.41 | +4.74 | +0.018 | 16.8 / 83.2 / 0.0 | - | - |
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

The fit runs no OTA, because its stand-in needs the card entry of the mirror (nfet_01v8 at 1/0.5), so the OTA rows have no stage errors of their own.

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

From `swems fit pfet_01v8_hvt 0.64/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.880 V. Stage one: bisection closed at 0.2422 nm with the Av SD error at +101.6%. Stage two: converged (49 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies delvto. The gate shares come from its run at a drain coupling of 0 /V, and the card's is -3.755 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 2.873e-06 | -4.0 / +3.9 | -94.18 | +0.47 | +0.342 | - | 1.80 | 0.81 |
| cs_100_rout | predicted | 0.001011 | -4.0 / +3.9 | -89.73 | +0.72 | -0.000 | - | 1.85 | 0.00 |
| cs_100_av | predicted | 0.0002872 | -4.0 / +3.9 | -94.18 | +0.47 | +0.342 | - | 1.80 | 0.81 |
| cs_1k_gm | predicted | 2.975e-06 | -4.6 / +4.2 | -94.42 | +0.96 | +0.369 | - | 1.22 | 0.83 |
| cs_1k_rout | predicted | 0.1047 | -4.6 / +4.1 | -90.17 | +1.11 | -0.000 | - | 1.04 | 0.00 |
| cs_1k_av | predicted | 0.00297 | -4.6 / +4.2 | -94.43 | +0.95 | +0.369 | - | 1.22 | 0.83 |
| cs_10k_gm | fit | 2.964e-06 | -4.1 / +4.1 | -94.27 | +0.80 | +0.365 | 0.0 / 100.0 / 0.0 | 2.61 | 0.10 |
| cs_10k_rout | fit | 10.28 | -4.2 / +4.1 | -89.89 | +0.98 | -0.002 | 0.0 / 100.0 / 0.0 | 2.50 | 0.00 |
| cs_10k_av | fit | 0.02916 | -4.1 / +4.1 | -94.30 | +0.78 | +0.362 | 0.0 / 100.0 / 0.0 | 2.63 | 0.10 |
| cs_100k_gm | predicted | 2.832e-06 | -4.2 / +4.2 | -94.10 | +0.67 | +0.332 | - | 1.72 | 0.88 |
| cs_100k_rout | predicted | 853 | -4.2 / +4.2 | -89.58 | +0.72 | -0.020 | - | 1.74 | 0.06 |
| cs_100k_av | predicted | 0.2419 | -4.1 / +4.2 | -94.47 | +0.46 | +0.310 | - | 1.89 | 0.82 |
| cs_1meg_gm | predicted | 2.999e-06 | -4.2 / +4.0 | -94.57 | +1.00 | +0.376 | - | 0.38 | 0.20 |
| cs_1meg_rout | predicted | 3.23e+04 | -4.0 / +3.9 | -90.46 | +0.15 | -0.132 | - | 0.93 | 0.06 |
| cs_1meg_av | predicted | 0.9046 | -4.2 / +3.9 | -98.08 | -0.43 | +0.238 | - | 1.71 | 0.14 |
| cs_open_gm | fit | 2.972e-06 | -4.1 / +3.8 | -94.34 | +0.96 | +0.369 | 0.0 / 100.0 / 0.0 | 1.78 | 0.10 |
| cs_open_rout | fit | 1.655e+05 | -4.8 / +4.8 | -90.42 | -1.01 | -0.296 | 0.0 / 100.0 / 0.0 | 2.34 | 0.08 |
| cs_open_av | fit | 0.08236 | -7.6 / +6.9 | +101.58 | +0.54 | +0.076 | 0.6 / 99.4 / 0.0 | 9.84 | 0.08 |
| sf_gm | left out | 4.861e-08 | -4.5 / +4.7 | -98.77 | +485.11 | +0.022 | 0.0 / 100.0 / 0.0 | - | - |
| sf_rout | left out | 124.1 | -4.3 / +4.3 | -96.67 | +218.01 | -0.010 | 0.0 / 100.0 / 0.0 | - | - |
| sf_av | left out | 0.001311 | -4.3 / +4.3 | -90.77 | -71.06 | -0.001 | 0.0 / 100.0 / 0.0 | - | - |
| cg_gm | left out | 4.843e-08 | -4.6 / +4.7 | -98.79 | +489.27 | +0.050 | 0.0 / 100.0 / 0.0 | - | - |
| cg_rout | left out | 354.4 | -5.6 / +5.6 | +1667.23 | +4303.34 | -0.034 | 0.5 / 99.5 / 0.0 | - | - |
| cg_av | left out | 0.1049 | -4.6 / +4.6 | +74.94 | -22.77 | +0.002 | 0.6 / 99.4 / 0.0 | - | - |
| ota5_gm | predicted | 1.36e-06 | -4.2 / +3.9 | - | - | - | - | 0.64 | 0.18 |
| ota5_rout | predicted | 5.095e+04 | -4.6 / +4.2 | - | - | - | - | 2.10 | 0.21 |
| ota5_av | predicted | 0.1366 | -4.4 / +4.0 | - | - | - | - | 8.44 | 0.03 |
| ota5_offset | predicted | 0.02498 | -4.4 / +4.4 | - | - | - | - | 9.86 | 66.20 |
| par1_gm | predicted | 2.961e-06 | -4.7 / +4.5 | -94.53 | +0.81 | +0.364 | - | 3.38 | 0.06 |
| par1_rout | predicted | 1.686e+05 | -5.2 / +5.1 | -90.93 | -1.53 | -0.302 | - | 2.36 | 0.09 |
| par1_av | predicted | 0.08236 | -11.1 / +11.2 | +94.17 | -1.07 | +0.077 | - | 0.83 | 0.07 |
| par2_gm | predicted | 4.177e-06 | -4.6 / +4.3 | -94.38 | +1.09 | +0.350 | - | 2.83 | 0.15 |
| par2_rout | predicted | 5.68e+04 | -4.9 / +4.8 | -90.25 | -0.20 | -0.275 | - | 2.22 | 0.03 |
| par2_av | predicted | 0.06298 | -7.0 / +6.6 | +84.01 | -3.31 | +0.067 | - | 3.94 | 0.07 |
| par4_gm | left out | 5.636e-06 | -4.4 / +4.3 | -93.98 | +0.71 | +0.352 | - | - | - |
| par4_rout | left out | 1.917e+04 | -4.7 / +4.4 | -89.57 | -0.03 | -0.281 | - | - | - |
| par4_av | left out | 0.04414 | -6.2 / +6.6 | +89.54 | -5.44 | +0.068 | - | - | - |
| par8_gm | left out | 8.332e-06 | -4.4 / +4.3 | -94.15 | +0.96 | +0.360 | - | - | - |
| par8_rout | left out | 7012 | -4.5 / +4.4 | -89.75 | +0.34 | -0.289 | - | - | - |
| par8_av | left out | 0.03318 | -5.2 / +5.0 | +81.43 | -5.04 | +0.068 | - | - | - |

The fit runs no OTA, because its stand-in needs the card entry of the mirror (nfet_01v8 at 1/0.5), so the OTA rows have no stage errors of their own.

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

### pfet_01v8_hvt 0.75/0.15

From `swems fit pfet_01v8_hvt 0.75/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.855 V. Stage one: bisection closed at 0.1367 nm with the Av SD error at +157.3%. Stage two: converged (27 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies delvto. The gate shares come from its run at a drain coupling of 0 /V, and the card's is -0.5491 /V. The signoff columns are from `signoff run signoff/release.toml`.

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
| sf_gm | left out | 2.483e-08 | -4.7 / +4.9 | -97.98 | +136.21 | +0.017 | 0.0 / 100.0 / 0.0 | - | - |
| sf_rout | left out | 93.82 | -4.3 / +4.3 | -96.69 | -22.04 | -0.018 | 0.5 / 99.5 / 0.0 | - | - |
| sf_av | left out | 0.001167 | -4.3 / +4.3 | -95.66 | -51.28 | -0.000 | 0.1 / 99.9 / 0.0 | - | - |
| cg_gm | left out | 2.47e-08 | -4.6 / +4.7 | -98.02 | +137.85 | +0.025 | 0.0 / 100.0 / 0.0 | - | - |
| cg_rout | left out | 575 | -5.1 / +5.1 | +724.51 | +1072.32 | -0.025 | 8.1 / 91.9 / 0.0 | - | - |
| cg_av | left out | 0.08895 | -4.6 / +4.6 | +44.61 | +39.17 | +0.000 | 9.7 / 90.3 / 0.0 | - | - |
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

The fit runs no OTA, because its stand-in needs the card entry of the mirror (nfet_01v8 at 1/0.5), so the OTA rows have no stage errors of their own.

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

From `swems fit pfet_01v8_hvt 1/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.787 V. Stage one: bisection closed at 0.1445 nm with the Av SD error at +105.7%. Stage two: converged (15 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies delvto. The gate shares come from its run at a drain coupling of 1.208 /V, and the card's is 1.208 /V. The signoff columns are from `signoff run signoff/release.toml`.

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
| ota5_gm | predicted | 9.401e-07 | -4.2 / +3.9 | - | - | - | - | - | - |
| ota5_rout | predicted | 9.304e+04 | -4.9 / +4.5 | - | - | - | - | - | - |
| ota5_av | predicted | 0.04606 | -4.6 / +4.2 | - | - | - | - | - | - |
| ota5_offset | predicted | 0.02103 | -4.3 / +4.4 | - | - | - | - | - | - |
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

The fit runs no OTA, because its stand-in needs the card entry of the mirror (nfet_01v8 at 1/0.5), so the OTA rows have no stage errors of their own.

The signoff report holds no prediction of ota5_gm, ota5_rout, ota5_av, ota5_offset.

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

## nfet_01v8_lvt

Card `cards/nfet_01v8_lvt.toml`. A_vt is the pair coefficient of the fitted sigma_vgs, and the kit's A_vt is its threshold sigma times sqrt(2 W L).

| W/L (um) | abs VGS (V) | sigma_l (nm) | sigma_vgs (mV) | sigma_id | id_per_vgs (/V) | kit sigma_vth (mV) | A_vt (mV um) | kit A_vt (mV um) | evaluations | fit benches | left out | kit varies | paired draw |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 0.778 | 2.323e-05 | 18.02 | 0 | 0.5248 | 21.74 | 6.396 | 7.717 | 40 | cs_open, cs_10k | cg (cg_rout +9407.56%), sf (sf_gm +268.75%), cs_1meg (cs_1meg_av -20.01%) | delvto | delvto, nominal 0 mV |
| 0.7/0.15 | 0.709 | 0.01937 | 10.97 | 0.04989 | 2.126 | 16.84 | 5.025 | 7.717 | 51 | cs_open, cs_10k | cg (cg_rout +3581.01%), sf (sf_gm +2175.96%), cs_1meg (cs_1meg_av -4.91%), par4 (par4_av -3.57%) | delvto | delvto, nominal 0 mV |
| 1/0.15 | 0.665 | 0.0005553 | 9.561 | 0 | 3.918 | 14.09 | 5.237 | 7.717 | 60 | cs_open, cs_10k | sf (sf_gm +1711.16%), cg (cg_gm +1699.85%), par4 (par4_av +28.64%), par8 (par8_av +28.41%), par2 (par2_av +12.57%), cs_1meg (cs_1meg_av -8.60%) | delvto | delvto, nominal 0 mV |
| 1/0.5 | 0.608 | 0.8387 | 7.702 | 0 | -0.2184 | 7.716 | 7.702 | 7.716 | 16 | cs_open, cs_10k | sf (sf_gm +414.29%), cg (cg_gm +408.85%), par4 (par4_av +7.44%) | delvto | delvto, nominal 0 mV |

### Errors of nfet_01v8_lvt

| SD error | figures | within 5% | within 10% | median abs error (%) | worst (%) | median 95% band of the SD (%) |
|---|---|---|---|---|---|---|
| stage two against the own reference | 96 | 96 | 96 | 0.72 | +3.23 (0.7/0.15 cs_100_gm) | -4.55 / +4.32 |
| prediction against signoff's Monte Carlo | 112 | 98 | 105 | 2.07 | -19.61 (0.7/0.15 ota5_offset) | -4.57 / +4.34 |

| mean error | figures | within 1% | worst (%) | median 95% band of the mean (%) |
|---|---|---|---|---|
| stage two against the own reference | 96 | 96 | +0.501 (0.7/0.15 par2_gm) | +-0.44 |
| prediction against signoff's Monte Carlo | 108 | 105 | +1.111 (1/0.15 par1_rout) | +-0.48 |

Histogram of the SD errors: `build/report/nfet_01v8_lvt_sd_error.png`.

### Misses of nfet_01v8_lvt

| W/L (um) | miss | figure | SD error (%) |
|---|---|---|---|
| 0.42/0.15 | cg left out of the card entry | cg_rout | +9407.56 |
| 0.42/0.15 | sf left out of the card entry | sf_gm | +268.75 |
| 0.42/0.15 | cs_1meg left out of the card entry | cs_1meg_av | -20.01 |
| 0.42/0.15 | signoff SD error over 10% | ota5_av | -11.18 |
| 0.42/0.15 | signoff SD error over 10% | ota5_offset | -11.09 |
| 0.7/0.15 | cg left out of the card entry | cg_rout | +3581.01 |
| 0.7/0.15 | sf left out of the card entry | sf_gm | +2175.96 |
| 0.7/0.15 | cs_1meg left out of the card entry | cs_1meg_av | -4.91 |
| 0.7/0.15 | par4 left out of the card entry | par4_av | -3.57 |
| 0.7/0.15 | signoff SD error over 10% | ota5_av | -16.85 |
| 0.7/0.15 | signoff SD error over 10% | ota5_offset | -19.61 |
| 1/0.15 | sf left out of the card entry | sf_gm | +1711.16 |
| 1/0.15 | cg left out of the card entry | cg_gm | +1699.85 |
| 1/0.15 | par4 left out of the card entry | par4_av | +28.64 |
| 1/0.15 | par8 left out of the card entry | par8_av | +28.41 |
| 1/0.15 | par2 left out of the card entry | par2_av | +12.57 |
| 1/0.15 | cs_1meg left out of the card entry | cs_1meg_av | -8.60 |
| 1/0.15 | signoff SD error over 10% | cs_open_av | -11.81 |
| 1/0.15 | signoff SD error over 10% | ota5_offset | -14.01 |
| 1/0.5 | sf left out of the card entry | sf_gm | +414.29 |
| 1/0.5 | cg left out of the card entry | cg_gm | +408.85 |
| 1/0.5 | par4 left out of the card entry | par4_av | +7.44 |
| 1/0.5 | signoff SD error over 10% | ota5_av | +12.89 |

### nfet_01v8_lvt 0.42/0.15

From `swems fit nfet_01v8_lvt 0.42/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.778 V. Stage one: bisection closed at 0.4219 nm with the Av SD error at +235.6%. Stage two: converged (40 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies delvto. The gate shares come from its run at a drain coupling of 0 /V, and the card's is 0.5248 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 1.071e-05 | -4.3 / +4.2 | -99.70 | +1.30 | +0.278 | - | 3.47 | 0.04 |
| cs_100_rout | predicted | 0.004607 | -4.1 / +4.1 | -90.74 | +1.47 | -0.000 | - | 2.48 | 0.00 |
| cs_100_av | predicted | 0.00107 | -4.3 / +4.2 | -99.69 | +1.30 | +0.277 | - | 3.47 | 0.04 |
| cs_1k_gm | predicted | 1.125e-05 | -4.9 / +4.5 | -99.74 | +0.68 | +0.290 | - | 1.19 | 0.01 |
| cs_1k_rout | predicted | 0.4764 | -4.8 / +4.2 | -91.17 | +1.03 | -0.001 | - | 0.94 | 0.00 |
| cs_1k_av | predicted | 0.01113 | -5.0 / +4.5 | -99.69 | +0.67 | +0.289 | - | 1.21 | 0.01 |
| cs_10k_gm | fit | 1.116e-05 | -4.3 / +4.4 | -99.71 | +0.88 | +0.289 | 0.0 / 100.0 / 0.0 | 3.01 | 0.62 |
| cs_10k_rout | fit | 43.32 | -4.2 / +4.3 | -90.95 | +1.08 | -0.013 | 0.0 / 100.0 / 0.0 | 2.69 | 0.03 |
| cs_10k_av | fit | 0.1002 | -4.3 / +4.4 | -99.20 | +0.74 | +0.275 | 0.0 / 100.0 / 0.0 | 3.17 | 0.59 |
| cs_100k_gm | predicted | 1.062e-05 | -4.7 / +4.7 | -99.70 | +1.05 | +0.268 | - | 2.28 | 0.00 |
| cs_100k_rout | predicted | 2011 | -4.7 / +4.7 | -90.78 | +0.62 | -0.083 | - | 2.61 | 0.03 |
| cs_100k_av | predicted | 0.4281 | -5.4 / +5.7 | -93.46 | -0.03 | +0.181 | - | 3.66 | 0.04 |
| cs_1meg_gm | left out | 1.135e-05 | -4.8 / +4.7 | -99.74 | +0.65 | +0.301 | - | - | - |
| cs_1meg_rout | left out | 1.358e+04 | -5.7 / +5.5 | -91.94 | -0.84 | -0.231 | - | - | - |
| cs_1meg_av | left out | 0.1222 | -12.8 / +13.3 | +30.90 | -20.01 | +0.070 | - | - | - |
| cs_open_gm | fit | 1.125e-05 | -4.5 / +4.3 | -99.73 | +0.69 | +0.294 | 0.0 / 100.0 / 0.0 | 1.61 | 0.35 |
| cs_open_rout | fit | 1.94e+04 | -5.5 / +5.1 | -91.64 | -1.01 | -0.271 | 0.0 / 100.0 / 0.0 | 6.08 | 0.39 |
| cs_open_av | fit | 0.4097 | -4.2 / +4.1 | -42.47 | +0.73 | +0.025 | 0.0 / 100.0 / 0.0 | 0.75 | 0.02 |
| sf_gm | left out | 2.148e-07 | -4.6 / +4.8 | +99.88 | +268.75 | -0.007 | 0.0 / 100.0 / 0.0 | - | - |
| sf_rout | left out | 18.62 | -4.3 / +4.4 | -10.78 | +52.56 | +0.012 | 0.0 / 100.0 / 0.0 | - | - |
| sf_av | left out | 0.001335 | -4.2 / +4.3 | -78.79 | -36.79 | +0.003 | 0.0 / 100.0 / 0.0 | - | - |
| cg_gm | left out | 2.167e-07 | -5.1 / +5.1 | +93.99 | +265.90 | -0.022 | 0.0 / 100.0 / 0.0 | - | - |
| cg_rout | left out | 15.28 | -9.2 / +9.1 | +8769.17 | +9407.56 | +0.037 | 0.0 / 100.0 / 0.0 | - | - |
| cg_av | left out | 0.08884 | -4.6 / +4.6 | +235.63 | +9.42 | +0.007 | 0.0 / 100.0 / 0.0 | - | - |
| ota5_gm | predicted | 1.824e-06 | -4.5 / +4.3 | - | - | - | - | 0.60 | 0.34 |
| ota5_rout | predicted | 8.16e+04 | -5.5 / +5.4 | - | - | - | - | 0.15 | 0.35 |
| ota5_av | predicted | 0.04896 | -4.7 / +4.5 | - | - | - | - | 11.18 | 0.02 |
| ota5_offset | predicted | 0.02922 | -4.6 / +4.6 | - | - | - | - | 11.09 | 76.00 |
| par1_gm | predicted | 1.113e-05 | -5.6 / +5.7 | -99.74 | +0.91 | +0.294 | - | 1.48 | 0.73 |
| par1_rout | predicted | 1.951e+04 | -7.6 / +7.7 | -92.00 | -1.52 | -0.273 | - | 4.91 | 0.83 |
| par1_av | predicted | 0.4121 | -4.6 / +4.5 | -44.97 | +0.63 | +0.024 | - | 1.97 | 0.06 |
| par2_gm | predicted | 1.586e-05 | -4.9 / +4.5 | -99.71 | +0.54 | +0.275 | - | 1.19 | 0.56 |
| par2_rout | predicted | 6657 | -5.5 / +5.0 | -91.55 | -0.45 | -0.251 | - | 2.13 | 0.58 |
| par2_av | predicted | 0.2889 | -4.6 / +4.2 | -43.36 | +0.75 | +0.023 | - | 0.28 | 0.01 |
| par4_gm | predicted | 2.116e-05 | -4.4 / +4.3 | -99.69 | +0.98 | +0.281 | - | 2.44 | 0.30 |
| par4_rout | predicted | 2164 | -4.6 / +4.5 | -90.63 | +0.40 | -0.256 | - | 1.36 | 0.28 |
| par4_av | predicted | 0.1997 | -4.5 / +4.3 | -40.86 | +0.47 | +0.022 | - | 1.08 | 0.01 |
| par8_gm | predicted | 3.149e-05 | -4.6 / +4.3 | -99.72 | +0.72 | +0.285 | - | 2.65 | 0.47 |
| par8_rout | predicted | 801.3 | -4.6 / +4.5 | -90.85 | +0.33 | -0.262 | - | 3.53 | 0.50 |
| par8_av | predicted | 0.1457 | -4.3 / +4.3 | -41.52 | +0.66 | +0.022 | - | 1.42 | 0.02 |

The fit runs no OTA, because its stand-in needs the card entry of the mirror (pfet_01v8_hvt at 1/0.15), so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| cg_rout | +9407.56 | left out, own reference |
| sf_gm | +268.75 | left out, own reference |
| cg_gm | +265.90 | left out, own reference |
| sf_rout | +52.56 | left out, own reference |
| sf_av | -36.79 | left out, own reference |
| cs_1meg_av | -20.01 | predicted, own reference |
| cg_av | +9.42 | left out, own reference |
| ota5_av | -11.18 | prediction against signoff |
| ota5_offset | -11.09 | prediction against signoff |

### nfet_01v8_lvt 0.7/0.15

From `swems fit nfet_01v8_lvt 0.7/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.709 V. Stage one: bisection closed at 0.8438 nm with the Av SD error at -94.1%. Stage two: converged (51 evaluations in all). sigma_id entered, because cs_open_av was +8.85% with two sources, a fitted figure over 5%. The paired gate draws are each device's delvto less the nominal device's, and the kit varies delvto. The gate shares come from its run at a drain coupling of 2.155 /V, and the card's is 2.126 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 1.897e-05 | -4.0 / +3.9 | -93.53 | +3.23 | +0.254 | - | 0.99 | 0.02 |
| cs_100_rout | predicted | 0.008668 | -4.0 / +3.9 | -88.41 | +2.86 | -0.000 | - | 1.13 | 0.00 |
| cs_100_av | predicted | 0.001894 | -4.0 / +3.9 | -93.53 | +3.23 | +0.253 | - | 0.99 | 0.02 |
| cs_1k_gm | predicted | 1.971e-05 | -4.6 / +4.1 | -93.82 | -1.12 | +0.151 | - | 0.01 | 0.00 |
| cs_1k_rout | predicted | 0.8867 | -4.6 / +4.1 | -88.92 | -1.37 | -0.001 | - | 0.36 | 0.00 |
| cs_1k_av | predicted | 0.0194 | -4.6 / +4.1 | -93.86 | -1.14 | +0.150 | - | 0.01 | 0.00 |
| cs_10k_gm | fit | 1.962e-05 | -4.2 / +4.2 | -93.63 | +1.41 | +0.399 | 0.0 / 79.8 / 20.2 | 1.48 | 0.80 |
| cs_10k_rout | fit | 76.91 | -4.2 / +4.2 | -88.59 | +0.89 | -0.027 | 0.0 / 81.0 / 19.0 | 2.00 | 0.06 |
| cs_10k_av | fit | 0.1679 | -4.1 / +4.2 | -94.06 | +1.17 | +0.370 | 0.0 / 79.7 / 20.3 | 1.71 | 0.75 |
| cs_100k_gm | predicted | 1.873e-05 | -4.3 / +4.2 | -93.44 | +2.83 | +0.151 | - | 0.48 | 0.02 |
| cs_100k_rout | predicted | 2662 | -4.6 / +4.5 | -88.38 | +1.05 | -0.043 | - | 2.48 | 0.03 |
| cs_100k_av | predicted | 0.5697 | -4.7 / +4.7 | -97.92 | +1.50 | +0.089 | - | 2.26 | 0.02 |
| cs_1meg_gm | left out | 1.988e-05 | -4.2 / +4.1 | -93.98 | -0.55 | +0.273 | - | - | - |
| cs_1meg_rout | left out | 1.175e+04 | -5.5 / +5.3 | -89.83 | -4.51 | -0.260 | - | - | - |
| cs_1meg_av | left out | 0.2075 | -7.0 / +7.1 | -58.82 | -4.91 | +0.071 | - | - | - |
| cs_open_gm | fit | 1.971e-05 | -4.1 / +3.9 | -93.73 | +1.27 | +0.270 | 0.0 / 78.4 / 21.6 | 0.36 | 0.39 |
| cs_open_rout | fit | 1.484e+04 | -5.2 / +4.9 | -89.51 | -2.80 | -0.253 | 0.0 / 81.9 / 18.1 | 6.28 | 0.42 |
| cs_open_av | fit | 0.07515 | -5.6 / +5.4 | +73.09 | +0.65 | +0.038 | 0.1 / 99.9 / 0.0 | 0.96 | 0.04 |
| sf_gm | left out | 1.998e-07 | -4.4 / +4.5 | +116.52 | +2175.96 | -0.057 | - | - | - |
| sf_rout | left out | 10.14 | -4.3 / +4.3 | -2.52 | +1081.51 | +0.119 | - | - | - |
| sf_av | left out | 0.0008824 | -4.2 / +4.4 | -67.08 | -35.60 | +0.001 | - | - | - |
| cg_gm | left out | 2.01e-07 | -4.9 / +4.8 | +110.72 | +2042.67 | -0.057 | - | - | - |
| cg_rout | left out | 76.56 | -4.6 / +4.7 | +980.57 | +3581.01 | +0.111 | - | - | - |
| cg_av | left out | 0.06694 | -4.6 / +4.6 | +83.47 | -7.13 | -0.005 | - | - | - |
| ota5_gm | predicted | 1.839e-06 | -4.5 / +4.3 | - | - | - | - | 1.51 | 0.32 |
| ota5_rout | predicted | 6.887e+04 | -5.5 / +5.4 | - | - | - | - | 1.33 | 0.37 |
| ota5_av | predicted | 0.03917 | -4.7 / +4.5 | - | - | - | - | 16.85 | 0.02 |
| ota5_offset | predicted | 0.02349 | -4.6 / +4.5 | - | - | - | - | 19.61 | 31.96 |
| par1_gm | predicted | 1.956e-05 | -4.8 / +4.7 | -93.91 | +3.19 | +0.318 | - | 0.68 | 0.98 |
| par1_rout | predicted | 1.485e+04 | -7.0 / +7.0 | -89.90 | -1.52 | -0.256 | - | 5.61 | 1.01 |
| par1_av | predicted | 0.07764 | -6.0 / +5.9 | +61.54 | -1.15 | +0.037 | - | 3.56 | 0.02 |
| par2_gm | predicted | 2.771e-05 | -4.6 / +4.3 | -93.77 | +3.05 | +0.501 | - | 1.08 | 0.76 |
| par2_rout | predicted | 5085 | -5.3 / +5.0 | -89.29 | +0.68 | -0.440 | - | 1.61 | 0.73 |
| par2_av | predicted | 0.05425 | -5.1 / +5.2 | +68.00 | -0.78 | +0.036 | - | 2.72 | 0.03 |
| par4_gm | left out | 3.726e-05 | -4.3 / +4.3 | -93.31 | +0.85 | +0.499 | - | - | - |
| par4_rout | left out | 1656 | -4.5 / +4.4 | -88.13 | -0.63 | -0.459 | - | - | - |
| par4_av | left out | 0.03907 | -5.0 / +4.8 | +68.51 | -3.57 | +0.037 | - | - | - |
| par8_gm | predicted | 5.52e-05 | -4.4 / +4.4 | -93.52 | +1.51 | +0.358 | - | 2.74 | 0.64 |
| par8_rout | predicted | 612.3 | -4.6 / +4.6 | -88.50 | +0.46 | -0.316 | - | 0.78 | 0.60 |
| par8_av | predicted | 0.02822 | -4.5 / +4.4 | +66.53 | -2.64 | +0.038 | - | 0.56 | 0.03 |

The fit runs no OTA, because its stand-in needs the card entry of the mirror (pfet_01v8_hvt at 1/0.15), so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| cg_rout | +3581.01 | left out, own reference |
| sf_gm | +2175.96 | left out, own reference |
| cg_gm | +2042.67 | left out, own reference |
| sf_rout | +1081.51 | left out, own reference |
| sf_av | -35.60 | left out, own reference |
| cg_av | -7.13 | left out, own reference |
| cs_1meg_av | -4.91 | predicted, own reference |
| cs_1meg_rout | -4.51 | predicted, own reference |
| par4_av | -3.57 | predicted, own reference |
| ota5_av | -16.85 | prediction against signoff |
| ota5_offset | -19.61 | prediction against signoff |

### nfet_01v8_lvt 1/0.15

From `swems fit nfet_01v8_lvt 1/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.665 V. Stage one: bisection closed at 0.1445 nm with the Av SD error at +200.2%. Stage two: converged (60 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies delvto. The gate shares come from its run at a drain coupling of 0 /V, and the card's is 3.918 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 2.406e-05 | -4.1 / +4.0 | -98.19 | +0.85 | +0.338 | - | 2.04 | 0.13 |
| cs_100_rout | predicted | 0.01147 | -4.1 / +4.0 | -96.47 | +1.57 | -0.000 | - | 1.31 | 0.00 |
| cs_100_av | predicted | 0.002401 | -4.1 / +4.0 | -98.19 | +0.84 | +0.338 | - | 2.04 | 0.13 |
| cs_1k_gm | predicted | 2.487e-05 | -4.6 / +4.2 | -98.26 | +0.63 | +0.361 | - | 1.47 | 0.15 |
| cs_1k_rout | predicted | 1.167 | -4.6 / +4.2 | -96.61 | +1.33 | -0.003 | - | 0.80 | 0.00 |
| cs_1k_av | predicted | 0.02442 | -4.6 / +4.2 | -98.28 | +0.60 | +0.358 | - | 1.50 | 0.15 |
| cs_10k_gm | fit | 2.479e-05 | -4.1 / +4.2 | -98.21 | +0.71 | +0.360 | 0.0 / 100.0 / 0.0 | 2.90 | 0.81 |
| cs_10k_rout | fit | 99.39 | -4.1 / +4.1 | -96.51 | +1.21 | -0.029 | 0.0 / 100.0 / 0.0 | 2.42 | 0.07 |
| cs_10k_av | fit | 0.2081 | -4.1 / +4.1 | -98.37 | +0.41 | +0.328 | 0.0 / 100.0 / 0.0 | 3.19 | 0.75 |
| cs_100k_gm | predicted | 2.37e-05 | -4.1 / +4.1 | -98.16 | +0.69 | +0.327 | - | 2.04 | 0.19 |
| cs_100k_rout | predicted | 3112 | -4.5 / +4.4 | -96.44 | +0.28 | -0.147 | - | 2.76 | 0.08 |
| cs_100k_av | predicted | 0.6533 | -4.5 / +4.3 | -99.76 | -1.14 | +0.173 | - | 4.16 | 0.07 |
| cs_1meg_gm | left out | 2.506e-05 | -4.1 / +3.9 | -98.31 | +0.50 | +0.362 | - | - | - |
| cs_1meg_rout | left out | 1.227e+04 | -5.2 / +5.1 | -96.87 | -1.13 | -0.317 | - | - | - |
| cs_1meg_av | left out | 0.2649 | -5.6 / +5.4 | -88.05 | -8.60 | +0.054 | - | - | - |
| cs_open_gm | fit | 2.485e-05 | -4.0 / +3.8 | -98.24 | +0.45 | +0.356 | 0.0 / 100.0 / 0.0 | 0.37 | 0.43 |
| cs_open_rout | fit | 1.51e+04 | -5.0 / +4.8 | -96.76 | -1.27 | -0.348 | 0.0 / 100.0 / 0.0 | 5.04 | 0.49 |
| cs_open_av | fit | 0.01516 | -9.5 / +9.1 | +200.23 | +0.10 | +0.022 | 0.0 / 100.0 / 0.0 | 11.81 | 0.02 |
| sf_gm | left out | 1.322e-07 | -4.4 / +4.5 | -83.47 | +1711.16 | -0.059 | 0.0 / 100.0 / 0.0 | - | - |
| sf_rout | left out | 6.732 | -4.3 / +4.4 | -95.37 | +715.05 | +0.075 | 0.0 / 100.0 / 0.0 | - | - |
| sf_av | left out | 0.0006889 | -4.2 / +4.4 | -94.17 | -33.21 | +0.001 | 0.0 / 100.0 / 0.0 | - | - |
| cg_gm | left out | 1.33e-07 | -4.9 / +4.8 | -83.91 | +1699.85 | -0.086 | 0.0 / 100.0 / 0.0 | - | - |
| cg_rout | left out | 104 | -4.5 / +4.6 | +128.73 | +1356.53 | +0.108 | 0.0 / 100.0 / 0.0 | - | - |
| cg_av | left out | 0.05593 | -4.6 / +4.6 | -9.60 | +12.17 | +0.002 | 0.0 / 100.0 / 0.0 | - | - |
| ota5_gm | predicted | 1.844e-06 | -4.5 / +4.3 | - | - | - | - | 0.53 | 0.41 |
| ota5_rout | predicted | 6.38e+04 | -5.5 / +5.5 | - | - | - | - | 1.17 | 0.45 |
| ota5_av | predicted | 0.03639 | -4.6 / +4.6 | - | - | - | - | 6.74 | 0.03 |
| ota5_offset | predicted | 0.02043 | -4.6 / +4.4 | - | - | - | - | 14.01 | 17.56 |
| par1_gm | predicted | 2.476e-05 | -4.6 / +4.4 | -98.30 | +0.95 | +0.358 | - | 0.36 | 1.08 |
| par1_rout | predicted | 1.507e+04 | -6.6 / +6.6 | -96.88 | -1.50 | -0.347 | - | 4.42 | 1.11 |
| par1_av | predicted | 0.01634 | -13.5 / +13.5 | +168.30 | -0.96 | +0.018 | - | 6.37 | 0.02 |
| par2_gm | left out | 3.49e-05 | -4.6 / +4.2 | -98.25 | +0.39 | +0.337 | - | - | - |
| par2_rout | left out | 5177 | -5.2 / +4.9 | -96.70 | -0.54 | -0.320 | - | - | - |
| par2_av | left out | 0.01001 | -8.3 / +7.9 | +217.33 | +12.57 | +0.017 | - | - | - |
| par4_gm | left out | 4.716e-05 | -4.4 / +4.3 | -98.13 | +0.82 | +0.342 | - | - | - |
| par4_rout | left out | 1691 | -4.5 / +4.4 | -96.35 | +0.43 | -0.325 | - | - | - |
| par4_av | left out | 0.006584 | -6.5 / +7.0 | +248.51 | +28.64 | +0.011 | - | - | - |
| par8_gm | left out | 6.965e-05 | -4.4 / +4.4 | -98.18 | +0.56 | +0.349 | - | - | - |
| par8_rout | left out | 624.2 | -4.5 / +4.6 | -96.45 | +0.37 | -0.335 | - | - | - |
| par8_av | left out | 0.004744 | -5.8 / +6.8 | +247.47 | +28.41 | +0.011 | - | - | - |

The fit runs no OTA, because its stand-in needs the card entry of the mirror (pfet_01v8_hvt at 1/0.15), so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| sf_gm | +1711.16 | left out, own reference |
| cg_gm | +1699.85 | left out, own reference |
| cg_rout | +1356.53 | left out, own reference |
| sf_rout | +715.05 | left out, own reference |
| sf_av | -33.21 | left out, own reference |
| par4_av | +28.64 | predicted, own reference |
| par8_av | +28.41 | predicted, own reference |
| par2_av | +12.57 | predicted, own reference |
| cg_av | +12.17 | left out, own reference |
| cs_1meg_av | -8.60 | predicted, own reference |
| cs_open_av | -11.81 | prediction against signoff |
| ota5_offset | -14.01 | prediction against signoff |

### nfet_01v8_lvt 1/0.5

From `swems fit nfet_01v8_lvt 1/0.5` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.608 V. Stage one: bisection closed at 2.188 nm with the Av SD error at +145.9%. Stage two: converged (16 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies delvto. The gate shares come from its run at a drain coupling of -0.2184 /V, and the card's is -0.2184 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 3.566e-06 | -4.2 / +4.1 | -97.40 | -0.18 | +0.025 | - | 2.75 | 0.28 |
| cs_100_rout | predicted | 0.0002523 | -4.2 / +4.2 | -95.45 | +0.42 | -0.000 | - | 2.10 | 0.00 |
| cs_100_av | predicted | 0.0003566 | -4.2 / +4.1 | -97.40 | -0.18 | +0.025 | - | 2.75 | 0.28 |
| cs_1k_gm | predicted | 3.687e-06 | -4.6 / +4.4 | -97.48 | -0.17 | +0.027 | - | 2.36 | 0.29 |
| cs_1k_rout | predicted | 0.02606 | -4.7 / +4.3 | -95.64 | +0.42 | -0.000 | - | 1.80 | 0.00 |
| cs_1k_av | predicted | 0.003685 | -4.6 / +4.4 | -97.48 | -0.17 | +0.027 | - | 2.36 | 0.29 |
| cs_10k_gm | fit | 3.676e-06 | -4.3 / +4.2 | -97.45 | -0.21 | +0.026 | 0.0 / 100.0 / 0.0 | 3.67 | 0.31 |
| cs_10k_rout | fit | 2.583 | -4.3 / +4.3 | -95.57 | +0.43 | -0.001 | 0.0 / 100.0 / 0.0 | 3.14 | 0.00 |
| cs_10k_av | fit | 0.03652 | -4.3 / +4.2 | -97.45 | -0.22 | +0.025 | 0.0 / 100.0 / 0.0 | 3.67 | 0.31 |
| cs_100k_gm | predicted | 3.511e-06 | -4.2 / +4.2 | -97.39 | -0.18 | +0.022 | - | 2.75 | 0.32 |
| cs_100k_rout | predicted | 232.9 | -4.2 / +4.3 | -95.45 | +0.39 | -0.005 | - | 2.15 | 0.01 |
| cs_100k_av | predicted | 0.3296 | -4.1 / +4.2 | -97.38 | -0.20 | +0.016 | - | 2.78 | 0.32 |
| cs_1meg_gm | predicted | 3.712e-06 | -4.1 / +4.0 | -97.59 | -0.16 | +0.025 | - | 0.98 | 0.13 |
| cs_1meg_rout | predicted | 1.497e+04 | -4.2 / +4.0 | -95.85 | +0.31 | -0.042 | - | 0.38 | 0.07 |
| cs_1meg_av | predicted | 2.134 | -4.2 / +4.1 | -97.27 | -0.37 | -0.017 | - | 0.98 | 0.06 |
| cs_open_gm | fit | 3.679e-06 | -4.1 / +3.9 | -97.45 | -0.20 | +0.024 | 0.0 / 100.0 / 0.0 | 2.37 | 0.18 |
| cs_open_rout | fit | 2.522e+05 | -4.3 / +4.2 | -95.71 | +0.09 | -0.171 | 0.0 / 100.0 / 0.0 | 3.79 | 0.36 |
| cs_open_av | fit | 0.2917 | -6.4 / +5.9 | +38.75 | +0.57 | -0.148 | 26.9 / 73.1 / 0.0 | 6.21 | 0.14 |
| sf_gm | left out | 5.53e-09 | -4.7 / +5.1 | +1064.52 | +414.29 | +0.002 | - | - | - |
| sf_rout | left out | 8.27 | -4.3 / +4.4 | +221.48 | +114.17 | -0.003 | - | - | - |
| sf_av | left out | 0.0004785 | -4.2 / +4.3 | -92.43 | -19.45 | -0.001 | - | - | - |
| cg_gm | left out | 5.494e-09 | -4.8 / +4.8 | +1047.62 | +408.85 | +0.002 | - | - | - |
| cg_rout | left out | 2172 | -4.6 / +4.6 | +257.48 | +61.37 | -0.136 | - | - | - |
| cg_av | left out | 0.1825 | -4.6 / +4.6 | +145.94 | +51.51 | -0.134 | - | - | - |
| ota5_gm | predicted | 1.795e-06 | -4.5 / +4.3 | - | - | - | - | 0.68 | 0.35 |
| ota5_rout | predicted | 1.275e+05 | -5.4 / +5.3 | - | - | - | - | 0.03 | 0.38 |
| ota5_av | predicted | 0.05594 | -4.7 / +4.8 | - | - | - | - | 12.89 | 0.04 |
| ota5_offset | predicted | 0.01602 | -4.3 / +4.3 | - | - | - | - | 0.45 | 14.16 |
| par1_gm | predicted | 3.678e-06 | -4.7 / +4.5 | -97.54 | -0.18 | +0.022 | - | 0.42 | 0.26 |
| par1_rout | predicted | 2.509e+05 | -5.3 / +5.3 | -95.85 | +0.08 | -0.166 | - | 0.47 | 0.40 |
| par1_av | predicted | 0.2893 | -9.3 / +9.5 | +35.24 | +0.39 | -0.144 | - | 0.56 | 0.14 |
| par2_gm | predicted | 5.167e-06 | -4.7 / +4.3 | -97.50 | -0.20 | +0.025 | - | 3.30 | 0.31 |
| par2_rout | predicted | 8.804e+04 | -4.7 / +4.5 | -95.68 | +0.07 | -0.170 | - | 3.01 | 0.47 |
| par2_av | predicted | 0.1998 | -6.2 / +5.9 | +47.44 | +2.31 | -0.145 | - | 1.35 | 0.14 |
| par4_gm | left out | 6.995e-06 | -4.4 / +4.3 | -97.34 | -0.20 | +0.025 | - | - | - |
| par4_rout | left out | 2.938e+04 | -4.4 / +4.2 | -95.37 | +0.04 | -0.175 | - | - | - |
| par4_av | left out | 0.1275 | -4.8 / +4.8 | +66.06 | +7.44 | -0.150 | - | - | - |
| par8_gm | predicted | 1.032e-05 | -4.4 / +4.4 | -97.35 | -0.19 | +0.027 | - | 2.85 | 0.23 |
| par8_rout | predicted | 1.086e+04 | -4.4 / +4.3 | -95.57 | +0.13 | -0.175 | - | 3.23 | 0.38 |
| par8_av | predicted | 0.09505 | -4.8 / +4.8 | +48.16 | -0.95 | -0.148 | - | 0.04 | 0.15 |

The fit runs no OTA, because its stand-in needs the card entry of the mirror (pfet_01v8_hvt at 1/0.15), so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| sf_gm | +414.29 | left out, own reference |
| cg_gm | +408.85 | left out, own reference |
| sf_rout | +114.17 | left out, own reference |
| cg_rout | +61.37 | left out, own reference |
| cg_av | +51.51 | left out, own reference |
| sf_av | -19.45 | left out, own reference |
| par4_av | +7.44 | predicted, own reference |
| ota5_av | +12.89 | prediction against signoff |

## pfet_01v8

Card `cards/pfet_01v8.toml`. A_vt is the pair coefficient of the fitted sigma_vgs, and the kit's A_vt is its threshold sigma times sqrt(2 W L).

| W/L (um) | abs VGS (V) | sigma_l (nm) | sigma_vgs (mV) | sigma_id | id_per_vgs (/V) | kit sigma_vth (mV) | A_vt (mV um) | kit A_vt (mV um) | evaluations | fit benches | left out | kit varies | paired draw |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 0.835 | 1.23 | 11.49 | 0 | -3.855 | 23.33 | 4.078 | 8.281 | 60 | cs_open, cs_10k | cg (cg_rout +932.33%), sf (sf_gm +525.57%) | delvto | delvto, nominal 0 mV |
| 0.7/0.15 | 0.653 | 0.199 | 16.43 | 0 | 0.5845 | 18.07 | 7.531 | 8.281 | 36 | cs_open, cs_10k | cg (cg_av +206.57%), sf (sf_gm -68.04%), par4 (par4_av +4.79%), cs_1meg (cs_1meg_av -4.21%) | delvto | delvto, nominal 0 mV |
| 1/0.15 | 0.568 | 0.0866 | 14.76 | 0 | 1.105 | 15.12 | 8.082 | 8.282 | 19 | cs_open, cs_10k | cg (cg_av +107.29%), sf (sf_gm +26.49%), par4 (par4_av +3.93%) | delvto | delvto, nominal 0 mV |
| 1/0.5 | 0.952 | 0.04916 | 7.693 | 0 | -0.8222 | 8.282 | 7.693 | 8.282 | 17 | cs_open, cs_10k | sf (sf_rout +587.22%), cg (cg_gm +158.50%) | delvto | delvto, nominal 0 mV |

### Errors of pfet_01v8

| SD error | figures | within 5% | within 10% | median abs error (%) | worst (%) | median 95% band of the SD (%) |
|---|---|---|---|---|---|---|
| stage two against the own reference | 111 | 111 | 111 | 0.75 | -3.47 (0.42/0.15 par8_av) | -4.39 / +4.29 |
| prediction against signoff's Monte Carlo | 127 | 118 | 124 | 2.19 | +42.29 (0.7/0.15 ota5_av) | -4.40 / +4.27 |

| mean error | figures | within 1% | worst (%) | median 95% band of the mean (%) |
|---|---|---|---|---|
| stage two against the own reference | 111 | 111 | +0.523 (0.42/0.15 cs_1k_gm) | +-0.53 |
| prediction against signoff's Monte Carlo | 123 | 123 | +0.862 (0.42/0.15 cs_100_gm) | +-0.47 |

Histogram of the SD errors: `build/report/pfet_01v8_sd_error.png`.

### Misses of pfet_01v8

| W/L (um) | miss | figure | SD error (%) |
|---|---|---|---|
| 0.42/0.15 | cg left out of the card entry | cg_rout | +932.33 |
| 0.42/0.15 | sf left out of the card entry | sf_gm | +525.57 |
| 0.42/0.15 | signoff SD error over 10% | ota5_offset | -17.52 |
| 0.7/0.15 | cg left out of the card entry | cg_av | +206.57 |
| 0.7/0.15 | sf left out of the card entry | sf_gm | -68.04 |
| 0.7/0.15 | par4 left out of the card entry | par4_av | +4.79 |
| 0.7/0.15 | cs_1meg left out of the card entry | cs_1meg_av | -4.21 |
| 0.7/0.15 | signoff SD error over 10% | ota5_av | +42.29 |
| 1/0.15 | cg left out of the card entry | cg_av | +107.29 |
| 1/0.15 | sf left out of the card entry | sf_gm | +26.49 |
| 1/0.15 | par4 left out of the card entry | par4_av | +3.93 |
| 1/0.15 | signoff SD error over 10% | ota5_av | +39.20 |
| 1/0.5 | sf left out of the card entry | sf_rout | +587.22 |
| 1/0.5 | cg left out of the card entry | cg_gm | +158.50 |

### pfet_01v8 0.42/0.15

From `swems fit pfet_01v8 0.42/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.835 V. Stage one: bisection closed at 4.848 nm with the Av SD error at +44.7%. Stage two: cap of 60 evaluations reached, best point kept (60 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies delvto. The gate shares come from its run at a drain coupling of 0 /V, and the card's is -3.855 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 2.818e-06 | -4.4 / +4.0 | -29.96 | -0.24 | +0.462 | - | 1.62 | 0.86 |
| cs_100_rout | predicted | 0.001261 | -4.4 / +4.0 | -27.29 | -0.27 | -0.000 | - | 1.96 | 0.00 |
| cs_100_av | predicted | 0.0002817 | -4.4 / +4.0 | -29.96 | -0.24 | +0.462 | - | 1.62 | 0.86 |
| cs_1k_gm | predicted | 2.949e-06 | -4.5 / +4.2 | -33.46 | +1.73 | +0.523 | - | 0.48 | 0.07 |
| cs_1k_rout | predicted | 0.1323 | -4.6 / +4.1 | -31.23 | +1.49 | -0.001 | - | 0.65 | 0.00 |
| cs_1k_av | predicted | 0.002942 | -4.5 / +4.1 | -33.46 | +1.73 | +0.523 | - | 0.48 | 0.07 |
| cs_10k_gm | fit | 2.918e-06 | -4.1 / +4.3 | -31.34 | +0.59 | +0.471 | 8.4 / 91.6 / 0.0 | 2.70 | 0.16 |
| cs_10k_rout | fit | 12.8 | -4.2 / +4.3 | -28.83 | +0.37 | -0.005 | 8.4 / 91.6 / 0.0 | 2.96 | 0.00 |
| cs_10k_av | fit | 0.0285 | -4.1 / +4.3 | -31.39 | +0.55 | +0.466 | 8.4 / 91.6 / 0.0 | 2.73 | 0.16 |
| cs_100k_gm | predicted | 2.9e-06 | -4.3 / +3.9 | -32.15 | +0.30 | +0.387 | - | 0.32 | 0.59 |
| cs_100k_rout | predicted | 1047 | -4.3 / +4.0 | -29.63 | -0.12 | -0.033 | - | 0.14 | 0.05 |
| cs_100k_av | predicted | 0.2324 | -4.3 / +3.9 | -32.71 | -0.01 | +0.354 | - | 0.13 | 0.53 |
| cs_1meg_gm | predicted | 2.918e-06 | -4.6 / +4.7 | -34.27 | +0.26 | +0.480 | - | 0.30 | 0.13 |
| cs_1meg_rout | predicted | 2.895e+04 | -5.1 / +5.3 | -33.34 | -1.67 | -0.232 | - | 1.64 | 0.03 |
| cs_1meg_av | predicted | 0.616 | -5.4 / +5.8 | -40.19 | -1.94 | +0.259 | - | 1.42 | 0.11 |
| cs_open_gm | fit | 2.886e-06 | -4.3 / +4.2 | -30.98 | +1.52 | +0.438 | 8.5 / 91.5 / 0.0 | 3.89 | 0.08 |
| cs_open_rout | fit | 1.029e+05 | -5.1 / +4.9 | -32.00 | -1.50 | -0.379 | 7.8 / 92.2 / 0.0 | 6.32 | 0.13 |
| cs_open_av | fit | 0.1201 | -4.8 / +4.7 | +44.66 | +0.09 | +0.058 | 14.1 / 85.9 / 0.0 | 6.92 | 0.08 |
| sf_gm | left out | 8.003e-08 | -4.6 / +4.3 | +272.34 | +525.57 | -0.007 | 94.1 / 5.9 / 0.0 | - | - |
| sf_rout | left out | 166.7 | -4.4 / +4.2 | +52.36 | +219.93 | +0.040 | 99.5 / 0.5 / 0.0 | - | - |
| sf_av | left out | 0.00212 | -4.2 / +4.2 | +5.82 | -53.43 | +0.003 | 38.5 / 61.5 / 0.0 | - | - |
| cg_gm | left out | 8.083e-08 | -5.3 / +5.5 | +261.13 | +521.58 | -0.002 | 93.7 / 6.3 / 0.0 | - | - |
| cg_rout | left out | 1641 | -5.3 / +5.2 | +251.69 | +932.33 | +0.071 | 12.0 / 88.0 / 0.0 | - | - |
| cg_av | left out | 0.1835 | -4.7 / +4.8 | -17.93 | -28.51 | +0.025 | 8.5 / 91.5 / 0.0 | - | - |
| ota5_gm | predicted | 1.236e-06 | -4.2 / +4.0 | - | - | - | - | 1.50 | 0.05 |
| ota5_rout | predicted | 3.889e+04 | -4.5 / +4.3 | - | - | - | - | 0.39 | 0.07 |
| ota5_av | predicted | 0.1786 | -4.5 / +4.2 | - | - | - | - | 4.91 | 0.03 |
| ota5_offset | predicted | 0.03205 | -4.5 / +4.1 | - | - | - | - | 17.52 | 2037.90 |
| par1_gm | predicted | 2.775e-06 | -4.3 / +4.2 | -30.94 | +0.89 | +0.378 | - | 0.25 | 0.41 |
| par1_rout | predicted | 9.861e+04 | -5.4 / +5.4 | -31.62 | -2.23 | -0.336 | - | 4.79 | 0.40 |
| par1_av | predicted | 0.1159 | -4.6 / +5.0 | +44.47 | -1.54 | +0.057 | - | 0.96 | 0.07 |
| par2_gm | predicted | 4.014e-06 | -4.6 / +4.6 | -31.06 | +1.36 | +0.425 | - | 0.37 | 0.53 |
| par2_rout | predicted | 3.443e+04 | -4.6 / +4.7 | -29.23 | -0.53 | -0.363 | - | 2.93 | 0.49 |
| par2_av | predicted | 0.08675 | -5.0 / +4.9 | +39.20 | -3.04 | +0.057 | - | 1.94 | 0.05 |
| par4_gm | predicted | 5.726e-06 | -4.0 / +4.0 | -30.28 | +0.22 | +0.434 | - | 4.24 | 0.38 |
| par4_rout | predicted | 1.234e+04 | -4.3 / +4.2 | -29.16 | -1.16 | -0.379 | - | 3.75 | 0.29 |
| par4_av | predicted | 0.06144 | -4.0 / +4.3 | +39.23 | -2.96 | +0.056 | - | 0.20 | 0.06 |
| par8_gm | predicted | 8.405e-06 | -4.1 / +4.1 | -31.24 | +1.29 | +0.494 | - | 1.68 | 0.49 |
| par8_rout | predicted | 4486 | -4.3 / +4.3 | -29.93 | +0.05 | -0.434 | - | 0.07 | 0.43 |
| par8_av | predicted | 0.04641 | -4.3 / +4.0 | +25.98 | -3.47 | +0.056 | - | 3.04 | 0.06 |

The fit runs no OTA, because its stand-in needs the card entry of the mirror (nfet_01v8 at 1/0.5), so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| cg_rout | +932.33 | left out, own reference |
| sf_gm | +525.57 | left out, own reference |
| cg_gm | +521.58 | left out, own reference |
| sf_rout | +219.93 | left out, own reference |
| sf_av | -53.43 | left out, own reference |
| cg_av | -28.51 | left out, own reference |
| ota5_offset | -17.52 | prediction against signoff |

### pfet_01v8 0.7/0.15

From `swems fit pfet_01v8 0.7/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.653 V. Stage one: bisection closed at 0.2422 nm with the Av SD error at +192.0%. Stage two: converged (36 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies delvto. The gate shares come from its run at a drain coupling of 1.168 /V, and the card's is 0.5845 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 2.617e-06 | -4.3 / +3.9 | -90.16 | -1.03 | +0.103 | - | 3.54 | 0.54 |
| cs_100_rout | predicted | 0.002376 | -4.3 / +3.9 | -85.76 | +0.75 | -0.000 | - | 1.63 | 0.00 |
| cs_100_av | predicted | 0.0002616 | -4.3 / +3.9 | -90.16 | -1.03 | +0.103 | - | 3.54 | 0.54 |
| cs_1k_gm | predicted | 2.759e-06 | -4.6 / +4.2 | -90.73 | -0.51 | +0.116 | - | 2.29 | 0.33 |
| cs_1k_rout | predicted | 0.249 | -4.5 / +4.1 | -86.56 | +1.47 | -0.000 | - | 0.36 | 0.00 |
| cs_1k_av | predicted | 0.002747 | -4.5 / +4.2 | -90.74 | -0.52 | +0.116 | - | 2.29 | 0.33 |
| cs_10k_gm | fit | 2.723e-06 | -4.3 / +4.2 | -90.38 | -0.95 | +0.092 | 0.7 / 99.3 / 0.0 | 4.27 | 0.26 |
| cs_10k_rout | fit | 23.71 | -4.2 / +4.2 | -86.06 | +0.85 | -0.003 | 1.6 / 98.4 / 0.0 | 2.47 | 0.00 |
| cs_10k_av | fit | 0.02615 | -4.3 / +4.2 | -90.47 | -1.00 | +0.090 | 0.7 / 99.3 / 0.0 | 4.31 | 0.25 |
| cs_100k_gm | predicted | 2.701e-06 | -4.3 / +4.0 | -90.46 | -0.91 | +0.055 | - | 1.46 | 0.26 |
| cs_100k_rout | predicted | 1688 | -4.3 / +3.9 | -86.22 | +0.78 | -0.010 | - | 0.15 | 0.05 |
| cs_100k_av | predicted | 0.1874 | -4.2 / +3.9 | -91.32 | -1.34 | +0.045 | - | 2.12 | 0.21 |
| cs_1meg_gm | left out | 2.713e-06 | -4.5 / +4.6 | -90.76 | -0.87 | +0.102 | - | - | - |
| cs_1meg_rout | left out | 2.722e+04 | -5.3 / +5.6 | -87.11 | +0.35 | -0.080 | - | - | - |
| cs_1meg_av | left out | 0.3209 | -5.1 / +5.4 | -98.44 | -4.21 | +0.028 | - | - | - |
| cs_open_gm | fit | 2.691e-06 | -4.2 / +4.2 | -90.37 | -0.42 | +0.078 | 0.8 / 99.2 / 0.0 | 3.58 | 0.15 |
| cs_open_rout | fit | 6.05e+04 | -5.1 / +4.9 | -86.80 | +0.92 | -0.071 | 1.7 / 98.3 / 0.0 | 2.06 | 0.04 |
| cs_open_av | fit | 0.04883 | -4.3 / +4.3 | +1.19 | -0.03 | -0.001 | 66.4 / 33.6 / 0.0 | 1.08 | 0.02 |
| sf_gm | left out | 5.615e-08 | -4.4 / +4.2 | -98.04 | -68.04 | +0.005 | - | - | - |
| sf_rout | left out | 170.9 | -4.3 / +4.2 | -97.15 | -46.83 | -0.005 | - | - | - |
| sf_av | left out | 0.001943 | -4.2 / +4.2 | -96.26 | -25.44 | +0.001 | - | - | - |
| cg_gm | left out | 5.681e-08 | -4.8 / +5.1 | -98.10 | -67.93 | +0.006 | - | - | - |
| cg_rout | left out | 1514 | -4.8 / +4.9 | +46.08 | +20.81 | +0.003 | - | - | - |
| cg_av | left out | 0.02113 | -4.8 / +4.8 | +191.98 | +206.57 | +0.009 | - | - | - |
| ota5_gm | predicted | 1.263e-06 | -4.2 / +4.0 | - | - | - | - | 2.08 | 0.12 |
| ota5_rout | predicted | 2.485e+04 | -4.5 / +4.4 | - | - | - | - | 2.74 | 0.15 |
| ota5_av | predicted | 0.03041 | -4.4 / +4.1 | - | - | - | - | 42.29 | 0.01 |
| ota5_offset | predicted | 0.02443 | -4.6 / +4.1 | - | - | - | - | 4.48 | 8.52 |
| par1_gm | predicted | 2.589e-06 | -4.3 / +4.2 | -90.36 | -0.75 | +0.057 | - | 3.02 | 0.29 |
| par1_rout | predicted | 5.799e+04 | -5.4 / +5.3 | -86.73 | +0.42 | -0.066 | - | 3.30 | 0.18 |
| par1_av | predicted | 0.04698 | -4.4 / +4.3 | +1.34 | +2.25 | -0.005 | - | 1.44 | 0.02 |
| par2_gm | predicted | 3.752e-06 | -4.7 / +4.5 | -90.36 | -0.63 | +0.075 | - | 0.04 | 0.27 |
| par2_rout | predicted | 2.023e+04 | -4.6 / +4.7 | -86.21 | +0.94 | -0.101 | - | 0.47 | 0.27 |
| par2_av | predicted | 0.03417 | -4.8 / +4.6 | +0.97 | +1.41 | -0.028 | - | 2.62 | 0.01 |
| par4_gm | left out | 5.331e-06 | -4.0 / +4.0 | -90.20 | -0.97 | +0.082 | - | - | - |
| par4_rout | left out | 7245 | -4.3 / +4.2 | -86.11 | +0.52 | -0.108 | - | - | - |
| par4_av | left out | 0.0243 | -4.1 / +4.1 | +2.48 | +4.79 | -0.024 | - | - | - |
| par8_gm | predicted | 7.843e-06 | -4.1 / +4.2 | -90.43 | -0.60 | +0.103 | - | 1.55 | 0.12 |
| par8_rout | predicted | 2634 | -4.2 / +4.3 | -86.26 | +1.06 | -0.143 | - | 2.80 | 0.14 |
| par8_av | predicted | 0.01807 | -4.2 / +4.2 | -0.79 | +0.13 | -0.040 | - | 2.01 | 0.03 |

The fit runs no OTA, because its stand-in needs the card entry of the mirror (nfet_01v8 at 1/0.5), so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| cg_av | +206.57 | left out, own reference |
| sf_gm | -68.04 | left out, own reference |
| cg_gm | -67.93 | left out, own reference |
| sf_rout | -46.83 | left out, own reference |
| sf_av | -25.44 | left out, own reference |
| cg_rout | +20.81 | left out, own reference |
| par4_av | +4.79 | predicted, own reference |
| cs_1meg_av | -4.21 | predicted, own reference |
| ota5_av | +42.29 | prediction against signoff |

### pfet_01v8 1/0.15

From `swems fit pfet_01v8 1/0.15` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.568 V. Stage one: bisection closed at 0.1641 nm with the Av SD error at +162.5%. Stage two: converged (19 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies delvto. The gate shares come from its run at a drain coupling of 1.284 /V, and the card's is 1.105 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 2.375e-06 | -4.4 / +4.0 | -90.18 | -0.43 | +0.015 | - | 3.45 | 0.50 |
| cs_100_rout | predicted | 0.002741 | -4.4 / +4.0 | -86.95 | +0.19 | -0.000 | - | 2.74 | 0.00 |
| cs_100_av | predicted | 0.0002374 | -4.4 / +4.0 | -90.18 | -0.43 | +0.015 | - | 3.45 | 0.50 |
| cs_1k_gm | predicted | 2.526e-06 | -4.7 / +4.4 | -90.84 | -0.28 | +0.019 | - | 1.98 | 0.48 |
| cs_1k_rout | predicted | 0.29 | -4.7 / +4.3 | -87.79 | +0.42 | -0.000 | - | 1.29 | 0.00 |
| cs_1k_av | predicted | 0.002515 | -4.7 / +4.4 | -90.84 | -0.29 | +0.019 | - | 1.98 | 0.48 |
| cs_10k_gm | fit | 2.486e-06 | -4.5 / +4.3 | -90.46 | -0.49 | +0.004 | 0.3 / 99.7 / 0.0 | 3.94 | 0.42 |
| cs_10k_rout | fit | 27.53 | -4.4 / +4.3 | -87.30 | +0.14 | -0.000 | 0.5 / 99.5 / 0.0 | 3.28 | 0.01 |
| cs_10k_av | fit | 0.02387 | -4.5 / +4.3 | -90.52 | -0.50 | +0.004 | 0.3 / 99.7 / 0.0 | 3.93 | 0.41 |
| cs_100k_gm | predicted | 2.46e-06 | -4.3 / +4.2 | -90.52 | -0.43 | -0.025 | - | 0.93 | 0.20 |
| cs_100k_rout | predicted | 1959 | -4.3 / +4.0 | -87.37 | +0.20 | +0.004 | - | 0.46 | 0.04 |
| cs_100k_av | predicted | 0.1704 | -4.3 / +4.0 | -91.12 | -0.54 | -0.020 | - | 1.26 | 0.17 |
| cs_1meg_gm | predicted | 2.467e-06 | -4.6 / +4.6 | -90.80 | -0.37 | +0.010 | - | 2.13 | 0.44 |
| cs_1meg_rout | predicted | 3.19e+04 | -5.1 / +5.3 | -88.10 | +0.23 | -0.011 | - | 0.53 | 0.26 |
| cs_1meg_av | predicted | 0.2874 | -5.0 / +5.2 | -96.65 | -1.45 | +0.000 | - | 2.39 | 0.15 |
| cs_open_gm | fit | 2.455e-06 | -4.3 / +4.2 | -90.44 | -0.15 | -0.005 | 0.3 / 99.7 / 0.0 | 4.92 | 0.50 |
| cs_open_rout | fit | 7.206e+04 | -5.0 / +4.8 | -87.88 | +0.62 | +0.015 | 0.7 / 99.3 / 0.0 | 3.32 | 0.32 |
| cs_open_av | fit | 0.02639 | -4.4 / +4.3 | +31.56 | -0.01 | +0.001 | 46.5 / 53.5 / 0.0 | 1.14 | 0.01 |
| sf_gm | left out | 1.814e-08 | -4.5 / +4.2 | -89.18 | +26.49 | -0.001 | - | - | - |
| sf_rout | left out | 136.7 | -4.3 / +4.2 | -95.10 | -1.40 | +0.001 | - | - | - |
| sf_av | left out | 0.001677 | -4.2 / +4.2 | -87.85 | -14.02 | +0.001 | - | - | - |
| cg_gm | left out | 1.835e-08 | -4.8 / +5.1 | -89.53 | +26.13 | -0.001 | - | - | - |
| cg_rout | left out | 822.6 | -4.8 / +4.9 | +131.21 | +32.68 | +0.006 | - | - | - |
| cg_av | left out | 0.01637 | -4.7 / +4.8 | +162.52 | +107.29 | +0.005 | - | - | - |
| ota5_gm | predicted | 1.128e-06 | -4.2 / +4.0 | - | - | - | - | 1.06 | 0.12 |
| ota5_rout | predicted | 2.998e+04 | -4.7 / +4.5 | - | - | - | - | 1.26 | 0.13 |
| ota5_av | predicted | 0.01577 | -4.3 / +3.9 | - | - | - | - | 39.20 | 0.00 |
| ota5_offset | predicted | 0.02074 | -4.5 / +4.1 | - | - | - | - | 2.72 | 3.53 |
| par1_gm | predicted | 2.362e-06 | -4.3 / +4.3 | -90.43 | -0.36 | -0.015 | - | 1.29 | 0.03 |
| par1_rout | predicted | 6.908e+04 | -5.3 / +5.2 | -87.82 | +0.30 | +0.013 | - | 2.19 | 0.03 |
| par1_av | predicted | 0.02541 | -4.4 / +4.5 | +31.64 | +2.25 | -0.000 | - | 1.37 | 0.00 |
| par2_gm | predicted | 3.431e-06 | -4.8 / +4.6 | -90.45 | -0.33 | -0.003 | - | 0.88 | 0.13 |
| par2_rout | predicted | 2.412e+04 | -4.7 / +4.7 | -87.35 | +0.40 | -0.008 | - | 1.85 | 0.16 |
| par2_av | predicted | 0.01875 | -4.8 / +4.6 | +29.26 | +1.23 | -0.012 | - | 0.31 | 0.00 |
| par4_gm | left out | 4.854e-06 | -4.1 / +4.1 | -90.25 | -0.47 | -0.001 | - | - | - |
| par4_rout | left out | 8626 | -4.3 / +4.3 | -87.24 | +0.16 | -0.011 | - | - | - |
| par4_av | left out | 0.01337 | -4.0 / +4.2 | +30.85 | +3.93 | -0.011 | - | - | - |
| par8_gm | predicted | 7.16e-06 | -4.1 / +4.2 | -90.50 | -0.27 | +0.012 | - | 1.86 | 0.01 |
| par8_rout | predicted | 3142 | -4.2 / +4.3 | -87.40 | +0.40 | -0.031 | - | 1.31 | 0.03 |
| par8_av | predicted | 0.01003 | -4.1 / +4.1 | +25.59 | -0.35 | -0.019 | - | 0.63 | 0.01 |

The fit runs no OTA, because its stand-in needs the card entry of the mirror (nfet_01v8 at 1/0.5), so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| cg_av | +107.29 | left out, own reference |
| cg_rout | +32.68 | left out, own reference |
| sf_gm | +26.49 | left out, own reference |
| cg_gm | +26.13 | left out, own reference |
| sf_av | -14.02 | left out, own reference |
| par4_av | +3.93 | predicted, own reference |
| ota5_av | +39.20 | prediction against signoff |

### pfet_01v8 1/0.5

From `swems fit pfet_01v8 1/0.5` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.952 V. Stage one: bisection closed at 0.4219 nm with the Av SD error at +164.6%. Stage two: converged (17 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies delvto. The gate shares come from its run at a drain coupling of 0 /V, and the card's is -0.8222 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 6.951e-07 | -4.4 / +4.1 | -98.17 | -0.82 | +0.018 | - | 3.92 | 0.37 |
| cs_100_rout | predicted | 3.361e-05 | -4.4 / +4.1 | -93.58 | -0.82 | +0.000 | - | 4.06 | 0.00 |
| cs_100_av | predicted | 6.951e-05 | -4.4 / +4.1 | -98.17 | -0.82 | +0.018 | - | 3.92 | 0.37 |
| cs_1k_gm | predicted | 7.399e-07 | -4.7 / +4.4 | -98.31 | -0.72 | +0.018 | - | 2.47 | 0.33 |
| cs_1k_rout | predicted | 0.003589 | -4.8 / +4.5 | -94.11 | -0.74 | +0.000 | - | 2.51 | 0.00 |
| cs_1k_av | predicted | 0.0007398 | -4.7 / +4.4 | -98.31 | -0.72 | +0.018 | - | 2.47 | 0.33 |
| cs_10k_gm | fit | 7.279e-07 | -4.5 / +4.4 | -98.22 | -0.76 | +0.015 | 0.0 / 100.0 / 0.0 | 4.32 | 0.29 |
| cs_10k_rout | fit | 0.3525 | -4.6 / +4.4 | -93.77 | -0.80 | +0.000 | 0.0 / 100.0 / 0.0 | 4.40 | 0.00 |
| cs_10k_av | fit | 0.007274 | -4.5 / +4.4 | -98.22 | -0.76 | +0.015 | 0.0 / 100.0 / 0.0 | 4.32 | 0.29 |
| cs_100k_gm | predicted | 7.204e-07 | -4.4 / +4.2 | -98.22 | -0.78 | +0.019 | - | 1.52 | 0.17 |
| cs_100k_rout | predicted | 34.65 | -4.4 / +4.3 | -93.74 | -0.80 | +0.000 | - | 1.47 | 0.00 |
| cs_100k_av | predicted | 0.07156 | -4.4 / +4.2 | -98.24 | -0.78 | +0.019 | - | 1.53 | 0.17 |
| cs_1meg_gm | predicted | 7.228e-07 | -4.7 / +4.6 | -98.28 | -0.79 | +0.020 | - | 2.55 | 0.31 |
| cs_1meg_rout | predicted | 3281 | -4.7 / +4.6 | -93.97 | -0.81 | +0.000 | - | 2.61 | 0.01 |
| cs_1meg_av | predicted | 0.6772 | -4.7 / +4.6 | -98.42 | -0.79 | +0.020 | - | 2.52 | 0.29 |
| cs_open_gm | fit | 7.186e-07 | -4.3 / +4.2 | -98.23 | -0.76 | +0.016 | 0.0 / 100.0 / 0.0 | 5.23 | 0.34 |
| cs_open_rout | fit | 3.397e+06 | -4.6 / +4.4 | -93.85 | -0.86 | -0.005 | 0.0 / 100.0 / 0.0 | 4.61 | 0.28 |
| cs_open_av | fit | 0.8581 | -4.8 / +4.7 | +22.59 | +0.96 | +0.029 | 2.1 / 97.9 / 0.0 | 5.03 | 0.05 |
| sf_gm | left out | 3.945e-09 | -4.2 / +4.2 | -83.04 | +158.69 | -0.000 | 0.1 / 99.9 / 0.0 | - | - |
| sf_rout | left out | 14.71 | -4.3 / +4.2 | -23.84 | +587.22 | +0.000 | 0.4 / 99.6 / 0.0 | - | - |
| sf_av | left out | 0.0005593 | -4.2 / +4.2 | -99.54 | -16.73 | +0.000 | 0.0 / 100.0 / 0.0 | - | - |
| cg_gm | left out | 4.001e-09 | -4.7 / +4.8 | -83.62 | +158.50 | +0.000 | 0.1 / 99.9 / 0.0 | - | - |
| cg_rout | left out | 4.893e+04 | -4.7 / +4.8 | +190.54 | +55.07 | +0.022 | 10.4 / 89.6 / 0.0 | - | - |
| cg_av | left out | 0.4563 | -4.7 / +4.8 | +164.57 | -3.52 | +0.022 | 8.4 / 91.6 / 0.0 | - | - |
| ota5_gm | predicted | 6.338e-07 | -4.2 / +4.0 | - | - | - | - | 5.30 | 0.13 |
| ota5_rout | predicted | 7.897e+05 | -4.8 / +4.6 | - | - | - | - | 6.35 | 0.26 |
| ota5_av | predicted | 0.4522 | -4.4 / +4.3 | - | - | - | - | 3.78 | 0.03 |
| ota5_offset | predicted | 0.01767 | -4.5 / +4.2 | - | - | - | - | 4.95 | 128.18 |
| par1_gm | predicted | 6.916e-07 | -4.4 / +4.4 | -98.23 | -0.77 | +0.011 | - | 1.77 | 0.00 |
| par1_rout | predicted | 3.26e+06 | -4.8 / +4.5 | -93.82 | -0.89 | -0.001 | - | 2.92 | 0.02 |
| par1_av | predicted | 0.8274 | -4.7 / +5.2 | +22.75 | +0.32 | +0.028 | - | 0.33 | 0.03 |
| par2_gm | predicted | 1.004e-06 | -4.9 / +4.6 | -98.21 | -0.74 | +0.011 | - | 1.42 | 0.12 |
| par2_rout | predicted | 1.161e+06 | -4.5 / +4.6 | -93.63 | -0.79 | +0.009 | - | 2.54 | 0.12 |
| par2_av | predicted | 0.6195 | -5.1 / +5.0 | +20.48 | +0.23 | +0.028 | - | 0.45 | 0.02 |
| par4_gm | predicted | 1.421e-06 | -4.1 / +4.1 | -98.17 | -0.78 | +0.015 | - | 2.29 | 0.04 |
| par4_rout | predicted | 4.156e+05 | -4.1 / +4.1 | -93.58 | -0.82 | +0.009 | - | 3.09 | 0.08 |
| par4_av | predicted | 0.4401 | -4.1 / +4.4 | +22.47 | -0.14 | +0.028 | - | 3.47 | 0.03 |
| par8_gm | predicted | 2.097e-06 | -4.1 / +4.2 | -98.25 | -0.75 | +0.015 | - | 0.20 | 0.08 |
| par8_rout | predicted | 1.523e+05 | -4.2 / +4.3 | -93.88 | -0.76 | +0.010 | - | 0.56 | 0.05 |
| par8_av | predicted | 0.3328 | -4.3 / +4.2 | +12.57 | -0.14 | +0.027 | - | 0.15 | 0.03 |

The fit runs no OTA, because its stand-in needs the card entry of the mirror (nfet_01v8 at 1/0.5), so the OTA rows have no stage errors of their own.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| sf_rout | +587.22 | left out, own reference |
| sf_gm | +158.69 | left out, own reference |
| cg_gm | +158.50 | left out, own reference |
| cg_rout | +55.07 | left out, own reference |
| sf_av | -16.73 | left out, own reference |
| cg_av | -3.52 | left out, own reference |

## nfet_g5v0d10v5

Card `cards/nfet_g5v0d10v5.toml`. A_vt is the pair coefficient of the fitted sigma_vgs, and the kit's A_vt is its threshold sigma times sqrt(2 W L).

| W/L (um) | abs VGS (V) | sigma_l (nm) | sigma_vgs (mV) | sigma_id | id_per_vgs (/V) | kit sigma_vth (mV) | A_vt (mV um) | kit A_vt (mV um) | evaluations | fit benches | left out | kit varies | paired draw |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.5 | 0.811 | 0 | 17.89 | 0 | 0.07448 | 17.89 | 11.6 | 11.59 | 11 | cs_open, cs_10k | sf (sf_rout +15.21%), cg (cg_gm -8.08%) | delvto | delvto, nominal 0 mV |
| 0.7/0.5 | 0.745 | 0 | 13.86 | 0 | 0.09343 | 13.86 | 11.6 | 11.6 | 15 | cs_open, cs_10k | sf (sf_gm -17.13%), cg (cg_gm -17.08%) | delvto | delvto, nominal 0 mV |
| 1/0.5 | 0.733 | 0.9731 | 11.67 | 0 | -0.03562 | 11.6 | 11.67 | 11.6 | 18 | cs_open, cs_10k, cg | sf (sf_rout -22.42%) | delvto | delvto, nominal 0 mV |
| 2/1 | 0.870 | 0.05357 | 5.797 | 0 | 0.05946 | 5.798 | 11.59 | 11.6 | 11 | cs_open, cs_10k | sf (sf_gm +759.36%), cg (cg_gm +756.31%) | delvto | delvto, nominal 0 mV |

### Errors of nfet_g5v0d10v5

| SD error | figures | within 5% | within 10% | median abs error (%) | worst (%) | median 95% band of the SD (%) |
|---|---|---|---|---|---|---|
| stage two against the own reference | 123 | 123 | 123 | 0.02 | +1.19 (1/0.5 par1_av) | -4.44 / +4.35 |
| prediction against signoff's Monte Carlo | 127 | 123 | 127 | 2.37 | -6.44 (0.42/0.5 cs_open_rout) | -4.45 / +4.36 |

| mean error | figures | within 1% | worst (%) | median 95% band of the mean (%) |
|---|---|---|---|---|
| stage two against the own reference | 123 | 123 | +0.038 (1/0.5 cs_1k_gm) | +-0.42 |
| prediction against signoff's Monte Carlo | 123 | 123 | +0.801 (0.7/0.5 cs_100k_gm) | +-0.43 |

Histogram of the SD errors: `build/report/nfet_g5v0d10v5_sd_error.png`.

### Misses of nfet_g5v0d10v5

| W/L (um) | miss | figure | SD error (%) |
|---|---|---|---|
| 0.42/0.5 | sf left out of the card entry | sf_rout | +15.21 |
| 0.42/0.5 | cg left out of the card entry | cg_gm | -8.08 |
| 0.7/0.5 | sf left out of the card entry | sf_gm | -17.13 |
| 0.7/0.5 | cg left out of the card entry | cg_gm | -17.08 |
| 1/0.5 | sf left out of the card entry | sf_rout | -22.42 |
| 2/1 | sf left out of the card entry | sf_gm | +759.36 |
| 2/1 | cg left out of the card entry | cg_gm | +756.31 |

### nfet_g5v0d10v5 0.42/0.5

From `swems fit nfet_g5v0d10v5 0.42/0.5` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.811 V. Stage one: stopped at the sigma_l bound of 5.36 nm, Av SD error +103.6%. Stage two: converged (11 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies delvto. The gate shares come from its run at a drain coupling of 0.07448 /V, and the card's is 0.07448 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 3.213e-06 | -4.0 / +3.9 | -58.85 | +0.00 | +0.004 | - | 2.59 | 0.50 |
| cs_100_rout | predicted | 0.001371 | -4.2 / +4.2 | -58.76 | -0.02 | -0.000 | - | 2.18 | 0.00 |
| cs_100_av | predicted | 0.0003213 | -4.0 / +3.9 | -58.85 | +0.00 | +0.004 | - | 2.59 | 0.50 |
| cs_1k_gm | predicted | 3.322e-06 | -4.6 / +4.2 | -60.42 | -0.00 | +0.005 | - | 2.09 | 0.51 |
| cs_1k_rout | predicted | 0.1409 | -4.7 / +4.4 | -60.15 | -0.02 | -0.000 | - | 2.31 | 0.00 |
| cs_1k_av | predicted | 0.003316 | -4.6 / +4.2 | -60.42 | -0.00 | +0.005 | - | 2.09 | 0.51 |
| cs_10k_gm | fit | 3.311e-06 | -4.1 / +4.1 | -59.45 | -0.00 | +0.005 | 0.0 / 100.0 / 0.0 | 3.46 | 0.49 |
| cs_10k_rout | fit | 13.87 | -4.5 / +4.4 | -59.24 | -0.02 | -0.000 | 0.0 / 100.0 / 0.0 | 3.51 | 0.00 |
| cs_10k_av | fit | 0.03251 | -4.1 / +4.1 | -59.45 | -0.00 | +0.005 | 0.0 / 100.0 / 0.0 | 3.46 | 0.49 |
| cs_100k_gm | predicted | 3.166e-06 | -4.1 / +4.1 | -58.32 | -0.00 | +0.004 | - | 2.61 | 0.56 |
| cs_100k_rout | predicted | 1155 | -4.1 / +4.2 | -58.01 | -0.02 | -0.000 | - | 2.50 | 0.06 |
| cs_100k_av | predicted | 0.2651 | -4.1 / +4.1 | -58.33 | -0.00 | +0.004 | - | 2.67 | 0.50 |
| cs_1meg_gm | predicted | 3.348e-06 | -4.1 / +3.9 | -61.59 | -0.00 | +0.004 | - | 0.74 | 0.19 |
| cs_1meg_rout | predicted | 4.487e+04 | -4.2 / +4.1 | -61.40 | -0.03 | -0.002 | - | 0.48 | 0.11 |
| cs_1meg_av | predicted | 0.8231 | -5.2 / +5.1 | -63.81 | -0.01 | +0.003 | - | 0.64 | 0.09 |
| cs_open_gm | fit | 3.32e-06 | -4.0 / +3.8 | -59.81 | -0.00 | +0.004 | 0.0 / 100.0 / 0.0 | 2.28 | 0.27 |
| cs_open_rout | fit | 2.484e+05 | -5.1 / +4.9 | -62.29 | -0.05 | -0.006 | 0.0 / 100.0 / 0.0 | 6.44 | 0.54 |
| cs_open_av | fit | 1.37 | -4.0 / +3.9 | -57.55 | -0.09 | +0.000 | 0.0 / 100.0 / 0.0 | 2.09 | 0.08 |
| sf_gm | left out | 9.594e-09 | -4.2 / +4.4 | +2859.58 | -8.18 | +0.001 | - | - | - |
| sf_rout | left out | 22.56 | -4.2 / +4.4 | +1182.73 | +15.21 | +0.000 | - | - | - |
| sf_av | left out | 0.001145 | -4.2 / +4.4 | +103.56 | -3.11 | +0.000 | - | - | - |
| cg_gm | left out | 9.6e-09 | -4.6 / +4.6 | +2796.69 | -8.08 | +0.001 | - | - | - |
| cg_rout | left out | 9778 | -4.6 / +4.6 | +70.24 | +0.59 | -0.001 | - | - | - |
| cg_av | left out | 0.2653 | -4.6 / +4.6 | -21.15 | +0.72 | -0.000 | - | - | - |
| ota5_gm | predicted | 2.164e-08 | -4.6 / +4.6 | - | - | - | - | - | - |
| ota5_rout | predicted | 1.206e+04 | -4.5 / +4.2 | - | - | - | - | - | - |
| ota5_av | predicted | 0.2597 | -4.6 / +4.2 | - | - | - | - | - | - |
| ota5_offset | predicted | 0.02529 | -4.7 / +4.4 | - | - | - | - | 0.08 | 127.87 |
| par1_gm | predicted | 3.306e-06 | -4.6 / +4.4 | -61.16 | +0.00 | +0.004 | - | 1.44 | 0.46 |
| par1_rout | predicted | 2.483e+05 | -6.8 / +6.8 | -63.63 | -0.06 | -0.005 | - | 1.89 | 0.53 |
| par1_av | predicted | 1.368 | -4.6 / +4.4 | -59.05 | -0.09 | +0.000 | - | 1.39 | 0.15 |
| par2_gm | predicted | 4.663e-06 | -4.6 / +4.2 | -60.22 | -0.00 | +0.004 | - | 2.98 | 0.34 |
| par2_rout | predicted | 8.461e+04 | -5.4 / +4.9 | -61.30 | -0.04 | -0.004 | - | 4.01 | 0.34 |
| par2_av | predicted | 0.9697 | -4.5 / +4.1 | -58.09 | -0.09 | +0.001 | - | 2.25 | 0.08 |
| par4_gm | predicted | 6.298e-06 | -4.4 / +4.3 | -57.50 | +0.00 | +0.004 | - | 4.24 | 0.36 |
| par4_rout | predicted | 2.753e+04 | -4.5 / +4.4 | -57.22 | -0.03 | -0.003 | - | 5.15 | 0.52 |
| par4_av | predicted | 0.6675 | -4.5 / +4.3 | -56.15 | -0.09 | +0.001 | - | 4.87 | 0.11 |
| par8_gm | predicted | 9.304e-06 | -4.4 / +4.3 | -58.41 | -0.00 | +0.004 | - | 0.48 | 0.39 |
| par8_rout | predicted | 1.013e+04 | -4.5 / +4.6 | -57.92 | -0.03 | -0.003 | - | 1.45 | 0.53 |
| par8_av | predicted | 0.4883 | -4.3 / +4.4 | -56.41 | -0.08 | +0.001 | - | 0.82 | 0.14 |

The fit runs no OTA for any flavour, so the OTA rows have no stage errors of their own. This flavour's OTA has an ideal current mirror, so its prediction needs no other card.

The signoff report holds no prediction of ota5_gm, ota5_rout, ota5_av.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| sf_rout | +15.21 | left out, own reference |
| sf_gm | -8.18 | left out, own reference |
| cg_gm | -8.08 | left out, own reference |

### nfet_g5v0d10v5 0.7/0.5

From `swems fit nfet_g5v0d10v5 0.7/0.5` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.745 V. Stage one: bisection closed at 3.125 nm with the Av SD error at +94.1%. Stage two: converged (15 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies delvto. The gate shares come from its run at a drain coupling of 0.09343 /V, and the card's is 0.09343 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 2.399e-06 | -4.4 / +4.3 | -80.97 | +0.00 | +0.002 | - | 2.02 | 0.71 |
| cs_100_rout | predicted | 0.0006947 | -4.5 / +4.5 | -87.24 | -0.00 | -0.000 | - | 1.93 | 0.00 |
| cs_100_av | predicted | 0.0002398 | -4.4 / +4.3 | -80.97 | +0.00 | +0.002 | - | 2.02 | 0.71 |
| cs_1k_gm | predicted | 2.466e-06 | -4.8 / +4.7 | -81.61 | +0.00 | +0.002 | - | 2.41 | 0.73 |
| cs_1k_rout | predicted | 0.07135 | -5.0 / +4.9 | -87.67 | -0.00 | -0.000 | - | 2.55 | 0.00 |
| cs_1k_av | predicted | 0.002464 | -4.8 / +4.7 | -81.60 | +0.00 | +0.002 | - | 2.41 | 0.73 |
| cs_10k_gm | fit | 2.463e-06 | -4.7 / +4.6 | -81.17 | +0.00 | +0.002 | 0.0 / 100.0 / 0.0 | 3.54 | 0.55 |
| cs_10k_rout | fit | 7.08 | -4.9 / +4.8 | -87.36 | -0.00 | -0.000 | 0.0 / 100.0 / 0.0 | 3.61 | 0.00 |
| cs_10k_av | fit | 0.02444 | -4.7 / +4.6 | -81.14 | +0.00 | +0.002 | 0.0 / 100.0 / 0.0 | 3.54 | 0.55 |
| cs_100k_gm | predicted | 2.354e-06 | -4.2 / +4.4 | -80.62 | -0.00 | +0.002 | - | 2.34 | 0.80 |
| cs_100k_rout | predicted | 632.4 | -4.3 / +4.4 | -86.92 | -0.01 | -0.000 | - | 2.31 | 0.03 |
| cs_100k_av | predicted | 0.2179 | -4.2 / +4.3 | -80.30 | -0.00 | +0.002 | - | 2.37 | 0.77 |
| cs_1meg_gm | predicted | 2.477e-06 | -4.2 / +4.0 | -82.07 | -0.00 | +0.002 | - | 1.30 | 0.21 |
| cs_1meg_rout | predicted | 3.817e+04 | -4.0 / +3.9 | -87.70 | -0.01 | -0.000 | - | 1.01 | 0.07 |
| cs_1meg_av | predicted | 1.284 | -4.1 / +4.0 | -79.41 | -0.00 | +0.002 | - | 0.82 | 0.17 |
| cs_open_gm | fit | 2.454e-06 | -4.3 / +4.2 | -81.25 | -0.00 | +0.002 | 0.0 / 100.0 / 0.0 | 1.43 | 0.31 |
| cs_open_rout | fit | 5.751e+05 | -4.8 / +4.6 | -87.77 | -0.02 | -0.003 | 0.0 / 100.0 / 0.0 | 5.43 | 0.53 |
| cs_open_av | fit | 0.5629 | -4.3 / +4.2 | -38.68 | -0.05 | +0.000 | 0.0 / 100.0 / 0.0 | 1.44 | 0.02 |
| sf_gm | left out | 5.847e-09 | -4.2 / +4.3 | -63.42 | -17.13 | +0.000 | - | - | - |
| sf_rout | left out | 33.61 | -4.2 / +4.3 | +97.16 | +10.23 | +0.000 | - | - | - |
| sf_av | left out | 0.001007 | -4.2 / +4.3 | +29.29 | -2.39 | +0.000 | - | - | - |
| cg_gm | left out | 5.852e-09 | -4.6 / +4.6 | -64.53 | -17.08 | +0.001 | - | - | - |
| cg_rout | left out | 1.514e+04 | -4.6 / +4.6 | +96.09 | +1.31 | -0.001 | - | - | - |
| cg_av | left out | 0.232 | -4.6 / +4.6 | +94.06 | +0.51 | -0.000 | - | - | - |
| ota5_gm | predicted | 2.121e-08 | -4.5 / +4.4 | - | - | - | - | - | - |
| ota5_rout | predicted | 1.434e+04 | -4.5 / +4.2 | - | - | - | - | - | - |
| ota5_av | predicted | 0.184 | -4.6 / +4.2 | - | - | - | - | - | - |
| ota5_offset | predicted | 0.01962 | -4.7 / +4.4 | - | - | - | - | 0.17 | 127.87 |
| par1_gm | predicted | 2.473e-06 | -4.8 / +4.6 | -82.09 | +0.00 | +0.002 | - | 1.60 | 0.64 |
| par1_rout | predicted | 5.729e+05 | -6.3 / +6.3 | -88.16 | -0.02 | -0.003 | - | 1.75 | 0.58 |
| par1_av | predicted | 0.5678 | -4.8 / +4.7 | -41.53 | -0.05 | +0.000 | - | 1.55 | 0.05 |
| par2_gm | predicted | 3.441e-06 | -4.7 / +4.3 | -81.38 | -0.00 | +0.002 | - | 2.32 | 0.43 |
| par2_rout | predicted | 1.976e+05 | -5.2 / +4.7 | -87.55 | -0.02 | -0.002 | - | 3.79 | 0.36 |
| par2_av | predicted | 0.4067 | -4.6 / +4.3 | -40.98 | -0.05 | +0.000 | - | 1.22 | 0.02 |
| par4_gm | predicted | 4.698e-06 | -4.6 / +4.3 | -80.31 | +0.00 | +0.002 | - | 4.25 | 0.43 |
| par4_rout | predicted | 6.497e+04 | -4.4 / +4.4 | -86.35 | -0.01 | -0.002 | - | 5.13 | 0.55 |
| par4_av | predicted | 0.2874 | -4.7 / +4.4 | -39.78 | -0.06 | +0.000 | - | 4.79 | 0.03 |
| par8_gm | predicted | 6.895e-06 | -4.4 / +4.4 | -80.65 | -0.00 | +0.002 | - | 0.19 | 0.53 |
| par8_rout | predicted | 2.389e+04 | -4.5 / +4.5 | -86.66 | -0.01 | -0.002 | - | 1.38 | 0.58 |
| par8_av | predicted | 0.2103 | -4.3 / +4.3 | -40.06 | -0.06 | +0.001 | - | 0.11 | 0.05 |

The fit runs no OTA for any flavour, so the OTA rows have no stage errors of their own. This flavour's OTA has an ideal current mirror, so its prediction needs no other card.

The signoff report holds no prediction of ota5_gm, ota5_rout, ota5_av.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| sf_gm | -17.13 | left out, own reference |
| cg_gm | -17.08 | left out, own reference |
| sf_rout | +10.23 | left out, own reference |

### nfet_g5v0d10v5 1/0.5

From `swems fit nfet_g5v0d10v5 1/0.5` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.733 V. Stage one: bisection closed at 4.17 nm with the Av SD error at +119.6%. Stage two: converged (18 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies delvto. The gate shares come from its run at a drain coupling of 0 /V, and the card's is -0.03562 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 2.291e-06 | -4.4 / +4.4 | -68.96 | -0.06 | +0.025 | - | 2.06 | 0.62 |
| cs_100_rout | predicted | 0.0006283 | -4.5 / +4.4 | -68.34 | +0.02 | -0.000 | - | 1.91 | 0.00 |
| cs_100_av | predicted | 0.0002291 | -4.4 / +4.4 | -68.96 | -0.06 | +0.025 | - | 2.06 | 0.62 |
| cs_1k_gm | predicted | 2.357e-06 | -4.9 / +4.7 | -70.01 | -0.08 | +0.038 | - | 2.56 | 0.67 |
| cs_1k_rout | predicted | 0.06457 | -5.0 / +4.9 | -69.39 | -0.01 | -0.000 | - | 2.58 | 0.00 |
| cs_1k_av | predicted | 0.002355 | -4.9 / +4.7 | -70.01 | -0.08 | +0.037 | - | 2.56 | 0.67 |
| cs_10k_gm | fit | 2.354e-06 | -4.8 / +4.6 | -69.31 | -0.41 | +0.014 | 0.5 / 99.5 / 0.0 | 3.51 | 0.50 |
| cs_10k_rout | fit | 6.405 | -4.9 / +4.8 | -68.68 | -0.37 | -0.000 | 0.5 / 99.5 / 0.0 | 3.49 | 0.00 |
| cs_10k_av | fit | 0.02335 | -4.7 / +4.6 | -69.31 | -0.41 | +0.014 | 0.5 / 99.5 / 0.0 | 3.51 | 0.50 |
| cs_100k_gm | predicted | 2.248e-06 | -4.3 / +4.4 | -68.42 | -0.01 | -0.036 | - | 2.61 | 0.74 |
| cs_100k_rout | predicted | 571.3 | -4.3 / +4.4 | -67.66 | +0.06 | +0.001 | - | 2.53 | 0.03 |
| cs_100k_av | predicted | 0.208 | -4.2 / +4.3 | -68.36 | -0.01 | -0.035 | - | 2.64 | 0.71 |
| cs_1meg_gm | predicted | 2.367e-06 | -4.2 / +4.0 | -70.78 | +0.05 | +0.019 | - | 1.34 | 0.19 |
| cs_1meg_rout | predicted | 3.41e+04 | -4.0 / +3.9 | -69.71 | +0.09 | -0.006 | - | 0.96 | 0.06 |
| cs_1meg_av | predicted | 1.219 | -4.1 / +3.9 | -70.69 | -0.02 | +0.012 | - | 0.94 | 0.15 |
| cs_open_gm | fit | 2.344e-06 | -4.3 / +4.2 | -69.41 | -0.36 | -0.009 | 0.5 / 99.5 / 0.0 | 1.27 | 0.27 |
| cs_open_rout | fit | 4.845e+05 | -4.6 / +4.4 | -69.50 | +0.03 | +0.001 | 0.5 / 99.5 / 0.0 | 4.57 | 0.42 |
| cs_open_av | fit | 0.3733 | -4.3 / +4.2 | -55.13 | +0.81 | +0.000 | 1.1 / 98.9 / 0.0 | 0.08 | 0.02 |
| sf_gm | left out | 4.96e-09 | -4.2 / +4.3 | +222.27 | +1.50 | +0.000 | 51.3 / 48.7 / 0.0 | - | - |
| sf_rout | left out | 24.41 | -4.2 / +4.3 | +5.48 | -22.42 | -0.000 | 8.2 / 91.8 / 0.0 | - | - |
| sf_av | left out | 0.0008661 | -4.2 / +4.3 | +119.59 | +10.93 | +0.000 | 21.0 / 79.0 / 0.0 | - | - |
| cg_gm | fit | 4.965e-09 | -4.6 / +4.6 | +215.27 | +0.37 | -0.000 | 50.2 / 49.8 / 0.0 | 4.64 | 0.00 |
| cg_rout | fit | 1.215e+04 | -4.6 / +4.6 | -55.64 | +0.46 | +0.002 | 1.1 / 98.9 / 0.0 | 3.69 | 0.02 |
| cg_av | fit | 0.196 | -4.6 / +4.6 | -4.79 | +0.17 | +0.003 | 4.9 / 95.1 / 0.0 | 3.19 | 0.02 |
| ota5_gm | predicted | 2.079e-08 | -4.5 / +4.4 | - | - | - | - | - | - |
| ota5_rout | predicted | 1.107e+04 | -4.4 / +4.2 | - | - | - | - | - | - |
| ota5_av | predicted | 0.1524 | -4.6 / +4.1 | - | - | - | - | - | - |
| ota5_offset | predicted | 0.0164 | -4.7 / +4.4 | - | - | - | - | 1.74 | 141.38 |
| par1_gm | predicted | 2.363e-06 | -4.8 / +4.7 | -70.79 | -0.07 | -0.015 | - | 1.94 | 0.76 |
| par1_rout | predicted | 4.821e+05 | -5.9 / +5.9 | -70.46 | +0.20 | +0.020 | - | 2.77 | 0.67 |
| par1_av | predicted | 0.3765 | -4.8 / +4.7 | -57.11 | +1.19 | +0.001 | - | 3.19 | 0.04 |
| par2_gm | predicted | 3.287e-06 | -4.7 / +4.3 | -69.65 | -0.26 | +0.010 | - | 1.82 | 0.42 |
| par2_rout | predicted | 1.675e+05 | -5.0 / +4.6 | -69.18 | -0.28 | -0.020 | - | 2.96 | 0.38 |
| par2_av | predicted | 0.2684 | -4.6 / +4.3 | -56.40 | +0.71 | -0.002 | - | 2.86 | 0.02 |
| par4_gm | predicted | 4.488e-06 | -4.6 / +4.3 | -67.91 | -0.22 | +0.007 | - | 4.54 | 0.28 |
| par4_rout | predicted | 5.544e+04 | -4.4 / +4.4 | -66.46 | -0.20 | -0.012 | - | 4.86 | 0.37 |
| par4_av | predicted | 0.1887 | -4.7 / +4.4 | -55.33 | +0.83 | -0.003 | - | 3.49 | 0.02 |
| par8_gm | predicted | 6.587e-06 | -4.4 / +4.4 | -68.43 | -0.27 | +0.028 | - | 2.73 | 0.58 |
| par8_rout | predicted | 2.041e+04 | -4.4 / +4.5 | -67.11 | -0.26 | -0.034 | - | 1.23 | 0.61 |
| par8_av | predicted | 0.1381 | -4.3 / +4.3 | -55.91 | +1.03 | -0.004 | - | 4.07 | 0.04 |

The fit runs no OTA for any flavour, so the OTA rows have no stage errors of their own. This flavour's OTA has an ideal current mirror, so its prediction needs no other card.

The signoff report holds no prediction of ota5_gm, ota5_rout, ota5_av.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| sf_rout | -22.42 | left out, own reference |
| sf_av | +10.93 | left out, own reference |

### nfet_g5v0d10v5 2/1

From `swems fit nfet_g5v0d10v5 2/1` on reference seed 1000 (1000 samples a bench, chunk k seeded 1000 + k) with stand-in draw seed 2000, at abs VGS 0.870 V. Stage one: stopped at the sigma_l bound of 5.36 nm, Av SD error -88.7%. Stage two: converged (11 evaluations in all). sigma_id stayed out, because two sources held every bench kept. The paired gate draws are each device's delvto less the nominal device's, and the kit varies delvto. The gate shares come from its run at a drain coupling of 0.05946 /V, and the card's is 0.05946 /V. The signoff columns are from `signoff run signoff/release.toml`.

| figure | role | reference SD | band (%) | stage one (%) | stage two (%) | mean (%) | shares l / vgs / id (%) | signoff SD error (%) | signoff mean error (%) |
|---|---|---|---|---|---|---|---|---|---|
| cs_100_gm | predicted | 1.316e-06 | -4.2 / +4.1 | -88.54 | -0.01 | +0.001 | - | 2.59 | 0.25 |
| cs_100_rout | predicted | 0.0002037 | -4.3 / +4.2 | -84.22 | -0.00 | -0.000 | - | 2.41 | 0.00 |
| cs_100_av | predicted | 0.0001316 | -4.2 / +4.1 | -88.54 | -0.01 | +0.001 | - | 2.59 | 0.25 |
| cs_1k_gm | predicted | 1.36e-06 | -4.7 / +4.4 | -88.97 | -0.01 | +0.001 | - | 2.22 | 0.26 |
| cs_1k_rout | predicted | 0.02101 | -4.7 / +4.4 | -84.74 | -0.00 | -0.000 | - | 2.28 | 0.00 |
| cs_1k_av | predicted | 0.00136 | -4.7 / +4.4 | -88.97 | -0.01 | +0.001 | - | 2.22 | 0.26 |
| cs_10k_gm | fit | 1.356e-06 | -4.3 / +4.3 | -88.71 | -0.02 | +0.001 | 0.0 / 100.0 / 0.0 | 3.54 | 0.24 |
| cs_10k_rout | fit | 2.087 | -4.4 / +4.3 | -84.45 | -0.01 | -0.000 | 0.0 / 100.0 / 0.0 | 3.54 | 0.00 |
| cs_10k_av | fit | 0.01349 | -4.3 / +4.3 | -88.72 | -0.02 | +0.001 | 0.0 / 100.0 / 0.0 | 3.54 | 0.23 |
| cs_100k_gm | predicted | 1.295e-06 | -4.2 / +4.3 | -88.39 | -0.01 | +0.000 | - | 2.57 | 0.29 |
| cs_100k_rout | predicted | 190.5 | -4.2 / +4.3 | -84.06 | +0.00 | -0.000 | - | 2.50 | 0.01 |
| cs_100k_av | predicted | 0.1226 | -4.2 / +4.2 | -88.52 | -0.01 | +0.000 | - | 2.58 | 0.28 |
| cs_1meg_gm | predicted | 1.369e-06 | -4.1 / +4.0 | -89.30 | -0.01 | +0.001 | - | 0.85 | 0.09 |
| cs_1meg_rout | predicted | 1.349e+04 | -4.1 / +4.0 | -85.26 | -0.00 | -0.001 | - | 0.83 | 0.02 |
| cs_1meg_av | predicted | 0.8272 | -4.2 / +4.1 | -90.58 | -0.02 | +0.000 | - | 0.65 | 0.07 |
| cs_open_gm | fit | 1.357e-06 | -4.1 / +3.9 | -88.79 | -0.02 | +0.001 | 0.0 / 100.0 / 0.0 | 2.23 | 0.13 |
| cs_open_rout | fit | 3.369e+05 | -4.3 / +4.1 | -84.83 | -0.01 | -0.003 | 0.0 / 100.0 / 0.0 | 3.62 | 0.19 |
| cs_open_av | fit | 1.168 | -4.1 / +3.9 | -64.56 | +0.04 | -0.002 | 0.0 / 100.0 / 0.0 | 2.01 | 0.03 |
| sf_gm | left out | 8.686e-11 | -4.3 / +4.3 | +43730.50 | +759.36 | +0.000 | - | - | - |
| sf_rout | left out | 1.469 | -4.2 / +4.3 | +3377.41 | +4.70 | +0.000 | - | - | - |
| sf_av | left out | 0.0004214 | -4.2 / +4.3 | -52.99 | -1.69 | +0.000 | - | - | - |
| cg_gm | left out | 8.686e-11 | -4.6 / +4.7 | +42789.60 | +756.31 | +0.000 | - | - | - |
| cg_rout | left out | 2.189e+04 | -4.6 / +4.6 | +11.13 | +0.53 | -0.002 | - | - | - |
| cg_av | left out | 0.5546 | -4.6 / +4.6 | -7.34 | -0.04 | -0.002 | - | - | - |
| ota5_gm | predicted | 9.79e-09 | -4.6 / +4.4 | - | - | - | - | - | - |
| ota5_rout | predicted | 5.359e+04 | -4.7 / +4.1 | - | - | - | - | - | - |
| ota5_av | predicted | 1.062 | -4.7 / +4.1 | - | - | - | - | - | - |
| ota5_offset | predicted | 0.008442 | -4.7 / +4.4 | - | - | - | - | 0.19 | 127.85 |
| par1_gm | predicted | 1.357e-06 | -4.7 / +4.5 | -89.21 | -0.01 | +0.001 | - | 1.52 | 0.23 |
| par1_rout | predicted | 3.352e+05 | -5.1 / +5.1 | -85.32 | -0.00 | -0.002 | - | 1.55 | 0.27 |
| par1_av | predicted | 1.169 | -4.7 / +4.5 | -65.95 | +0.05 | -0.002 | - | 1.58 | 0.05 |
| par2_gm | predicted | 1.906e-06 | -4.7 / +4.2 | -88.91 | -0.02 | +0.001 | - | 2.76 | 0.17 |
| par2_rout | predicted | 1.178e+05 | -4.7 / +4.4 | -84.92 | -0.01 | -0.003 | - | 3.22 | 0.19 |
| par2_av | predicted | 0.8228 | -4.6 / +4.2 | -65.18 | +0.04 | -0.002 | - | 2.55 | 0.03 |
| par4_gm | predicted | 2.581e-06 | -4.4 / +4.3 | -88.17 | -0.02 | +0.001 | - | 4.28 | 0.17 |
| par4_rout | predicted | 3.943e+04 | -4.4 / +4.2 | -83.73 | -0.01 | -0.003 | - | 4.62 | 0.22 |
| par4_av | predicted | 0.5614 | -4.4 / +4.2 | -63.17 | +0.04 | -0.002 | - | 4.49 | 0.04 |
| par8_gm | predicted | 3.807e-06 | -4.4 / +4.4 | -88.41 | -0.02 | +0.001 | - | 0.39 | 0.19 |
| par8_rout | predicted | 1.456e+04 | -4.3 / +4.4 | -83.94 | -0.01 | -0.003 | - | 0.84 | 0.24 |
| par8_av | predicted | 0.4124 | -4.3 / +4.3 | -63.10 | +0.04 | -0.002 | - | 0.49 | 0.05 |

The fit runs no OTA for any flavour, so the OTA rows have no stage errors of their own. This flavour's OTA has an ideal current mirror, so its prediction needs no other card.

The signoff report holds no prediction of ota5_gm, ota5_rout, ota5_av.

Figures over their bound (3.5% on the own reference, 10% against signoff):

| figure | SD error (%) | where |
|---|---|---|
| sf_gm | +759.36 | left out, own reference |
| cg_gm | +756.31 | left out, own reference |
| sf_rout | +4.70 | left out, own reference |

## special_nfet_01v8

No card of special_nfet_01v8 was given to the writer, so this flavour has no card entry: it is not fitted yet, or each of its fits missed. Its geometries with a run record or in the first cells:

| W/L (um) | miss | figure | SD error (%) |
|---|---|---|---|
| 0.36/0.15 | no card entry, fit of seed 1000 (left out) | cg_rout | -62.75 |
| 0.36/0.15 | no card entry, fit of seed 1000 (left out) | cg_av | -57.82 |
| 0.36/0.15 | no card entry, fit of seed 1000 (left out) | sf_av | -56.80 |
| 0.36/0.15 | no card entry, fit of seed 1000 (predicted) | par1_rout | +52.14 |
| 0.36/0.15 | no card entry, fit of seed 1000 (left out) | sf_gm | -24.50 |
| 0.36/0.15 | no card entry, fit of seed 1000 (left out) | cg_gm | -24.22 |
| 0.36/0.15 | no card entry, fit of seed 1000 (predicted) | par8_av | -21.54 |
| 0.36/0.15 | no card entry, fit of seed 1000 (predicted) | cs_1meg_av | -20.48 |
| 0.36/0.15 | no card entry, fit of seed 1000 (predicted) | par4_av | -18.92 |
| 0.36/0.15 | no card entry, fit of seed 1000 (predicted) | par1_av | -16.79 |
| 0.36/0.15 | no card entry, fit of seed 1000 (predicted) | par2_av | -16.72 |
| 0.36/0.15 | no card entry, fit of seed 1000 (predicted) | par2_rout | +13.18 |
| 0.36/0.15 | no card entry, fit of seed 1000 (predicted) | par4_rout | +11.65 |
| 0.36/0.15 | no card entry, fit of seed 1000 (predicted) | cs_1meg_rout | +9.14 |
| 0.36/0.15 | no card entry, fit of seed 1000 (left out) | sf_rout | -8.50 |
| 0.36/0.15 | no card entry, fit of seed 1000 (predicted) | par8_gm | -4.76 |
| 0.36/0.15 | no card entry, fit of seed 1000 (predicted) | par1_gm | -4.19 |
| 0.36/0.15 | no card entry, fit of seed 1000 (predicted) | cs_100k_gm | -3.75 |
| 0.36/0.15 | no card entry, fit of seed 1000 (fitted) | cs_open_av | -21.86 |
| 0.36/0.15 | no card entry, fit of seed 1000 (fitted) | cs_open_rout | +15.73 |
| 0.36/0.15 | no card entry, fit of seed 1000 (fitted) | cs_open_gm | -5.60 |

## Against the paper

The paper's second stage reaches 5% on SDs and claims means within 1%. The counts are of the served figures (fit and predicted benches). The own columns are the fit's stage-two check against the own reference. The signoff columns are the prediction against signoff's Monte Carlo. The OTA offset sits near zero, so its relative mean error is left out of the mean count.

| flavour | W/L (um) | own SD within 5% | worst own SD (%) | own means within 1% | worst own mean (%) | signoff SD within 5% | worst signoff SD (%) | signoff means within 1% | worst signoff mean (%) | worst law SD (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42/0.15 | 30 of 30 | +1.59 (cs_100_rout) | 30 of 30 | -0.243 (par8_rout) | 27 of 34 | 7.45 (cs_open_rout) | 33 of 33 | 0.86 (cs_open_rout) | - |
| nfet_01v8 | 0.64/0.15 | 30 of 30 | -2.37 (cs_100k_av) | 30 of 30 | -0.106 (par8_rout) | 32 of 34 | 7.13 (ota5_av) | 33 of 33 | 0.77 (cs_open_rout) | - |
| nfet_01v8 | 0.65/0.15 | 30 of 30 | -2.29 (cs_100k_av) | 30 of 30 | -0.101 (par8_rout) | 32 of 34 | 7.15 (ota5_av) | 33 of 33 | 0.77 (cs_open_rout) | - |
| nfet_01v8 | 0.84/0.15 | 30 of 30 | -0.68 (cs_100k_av) | 30 of 30 | -0.052 (par8_rout) | 32 of 34 | 7.72 (ota5_av) | 33 of 33 | 0.76 (cs_open_rout) | 7.78 (cs_open_rout) |
| nfet_01v8 | 1/0.15 | 30 of 30 | +1.31 (cs_1meg_av) | 30 of 30 | -0.021 (par8_rout) | 32 of 34 | 9.20 (ota5_av) | 33 of 33 | 0.75 (cs_open_rout) | - |
| nfet_01v8 | 1/0.5 | 30 of 30 | +0.70 (par1_av) | 30 of 30 | +0.038 (cs_1k_gm) | 29 of 30 | 5.06 (cs_open_rout) | 30 of 30 | 0.39 (par4_rout) | - |
| nfet_01v8_lvt | 0.42/0.15 | 27 of 27 | -1.52 (par1_rout) | 27 of 27 | +0.294 (cs_open_gm) | 28 of 31 | 11.18 (ota5_av) | 30 of 30 | 0.83 (par1_rout) | - |
| nfet_01v8_lvt | 0.7/0.15 | 24 of 24 | +3.23 (cs_100_gm) | 24 of 24 | +0.501 (par2_gm) | 24 of 28 | 19.61 (ota5_offset) | 26 of 27 | 1.01 (par1_rout) | - |
| nfet_01v8_lvt | 1/0.15 | 18 of 18 | +1.57 (cs_100_rout) | 18 of 18 | +0.361 (cs_1k_gm) | 17 of 22 | 14.01 (ota5_offset) | 19 of 21 | 1.11 (par1_rout) | - |
| nfet_01v8_lvt | 1/0.5 | 27 of 27 | +2.31 (par2_av) | 27 of 27 | -0.175 (par8_rout) | 29 of 31 | 12.89 (ota5_av) | 30 of 30 | 0.47 (par2_rout) | - |
| nfet_g5v0d10v5 | 0.42/0.5 | 30 of 30 | -0.09 (cs_open_av) | 30 of 30 | -0.006 (cs_open_rout) | 29 of 31 | 6.44 (cs_open_rout) | 30 of 30 | 0.56 (cs_100k_gm) | - |
| nfet_g5v0d10v5 | 0.7/0.5 | 30 of 30 | -0.06 (par4_av) | 30 of 30 | -0.003 (cs_open_rout) | 29 of 31 | 5.43 (cs_open_rout) | 30 of 30 | 0.80 (cs_100k_gm) | - |
| nfet_g5v0d10v5 | 1/0.5 | 33 of 33 | +1.19 (par1_av) | 33 of 33 | +0.038 (cs_1k_gm) | 34 of 34 | 4.86 (par4_rout) | 33 of 33 | 0.76 (par1_gm) | - |
| nfet_g5v0d10v5 | 2/1 | 30 of 30 | +0.05 (par1_av) | 30 of 30 | -0.003 (par8_rout) | 31 of 31 | 4.62 (par4_rout) | 30 of 30 | 0.29 (cs_100k_gm) | - |
| pfet_01v8 | 0.42/0.15 | 30 of 30 | -3.47 (par8_av) | 30 of 30 | +0.523 (cs_1k_gm) | 31 of 34 | 17.52 (ota5_offset) | 33 of 33 | 0.86 (cs_100_gm) | - |
| pfet_01v8 | 0.7/0.15 | 24 of 24 | +2.25 (par1_av) | 24 of 24 | -0.143 (par8_rout) | 27 of 28 | 42.29 (ota5_av) | 27 of 27 | 0.54 (cs_100_gm) | - |
| pfet_01v8 | 1/0.15 | 27 of 27 | +2.25 (par1_av) | 27 of 27 | -0.031 (par8_rout) | 30 of 31 | 39.20 (ota5_av) | 30 of 30 | 0.50 (cs_open_gm) | - |
| pfet_01v8 | 1/0.5 | 30 of 30 | +0.96 (cs_open_av) | 30 of 30 | +0.029 (cs_open_av) | 30 of 34 | 6.35 (ota5_rout) | 33 of 33 | 0.37 (cs_100_gm) | - |
| pfet_01v8_hvt | 0.42/0.15 | 30 of 30 | -1.49 (par1_rout) | 30 of 30 | +0.272 (cs_1k_gm) | 32 of 34 | 7.84 (ota5_offset) | 33 of 33 | 0.69 (cs_100k_gm) | - |
| pfet_01v8_hvt | 0.64/0.15 | 24 of 24 | -3.31 (par2_av) | 24 of 24 | +0.376 (cs_1meg_gm) | 25 of 28 | 9.86 (ota5_offset) | 27 of 27 | 0.88 (cs_100k_gm) | - |
| pfet_01v8_hvt | 0.75/0.15 | 18 of 18 | -1.74 (cs_1meg_av) | 18 of 18 | +0.179 (cs_1meg_gm) | 20 of 22 | 5.75 (ota5_offset) | 21 of 21 | 0.72 (cs_100k_gm) | - |
| pfet_01v8_hvt | 1/0.15 | 27 of 27 | -0.67 (cs_1meg_av) | 27 of 27 | -0.027 (cs_100k_gm) | 25 of 27 | 6.06 (par8_gm) | 27 of 27 | 0.67 (cs_10k_gm) | - |

## Run records without a card entry

These records name no card entry: a fit that missed on a bench that it kept writes no entry, and a reference alone has no fit yet.

| flavour | W/L (um) | reference seed | figures over the acceptance |
|---|---|---|---|
| pfet_01v8_hvt | 1/0.5 | 1000 | sf_rout +14055.18% (left out), cg_rout +5803.67% (left out), sf_gm +3252.72% (left out), cg_gm +3032.52% (left out), sf_av -68.80% (left out), cg_av -62.79% (left out), par4_av +24.93% (predicted), par2_av +17.90% (predicted), par8_av +17.83% (predicted), par4_rout +4.60% (predicted), par1_av +4.45% (predicted), cs_100k_rout +4.29% (predicted), cs_100k_av +4.18% (predicted), cs_100k_gm +4.17% (predicted), par4_gm +4.09% (predicted), cs_open_av +11.75% (fitted), cs_open_rout +5.23% (fitted) |
| special_nfet_01v8 | 0.36/0.15 | 1000 | cg_rout -62.75% (left out), cg_av -57.82% (left out), sf_av -56.80% (left out), par1_rout +52.14% (predicted), sf_gm -24.50% (left out), cg_gm -24.22% (left out), par8_av -21.54% (predicted), cs_1meg_av -20.48% (predicted), par4_av -18.92% (predicted), par1_av -16.79% (predicted), par2_av -16.72% (predicted), par2_rout +13.18% (predicted), par4_rout +11.65% (predicted), cs_1meg_rout +9.14% (predicted), sf_rout -8.50% (left out), par8_gm -4.76% (predicted), par1_gm -4.19% (predicted), cs_100k_gm -3.75% (predicted), cs_open_av -21.86% (fitted), cs_open_rout +15.73% (fitted), cs_open_gm -5.60% (fitted) |

## Performance

The reference against the brute force was not measured in this run (no perf record in the runs folder). The README names the last measure and its run.

One signoff deck at 1000 samples: not measured yet.

The whole spec check of `signoff run signoff/release.toml`, every deck's Monte Carlo and every command bench, took 4591 s of wall time.

CPU of the fits, from their run records. A run served from the deck cache adds no CPU. A fit that read a reference file already written records no reference step, so its reference has no figures here.

| flavour | W/L (um) | reference decks | reference CPU (s) | fit evaluations | fit CPU (s) |
|---|---|---|---|---|---|
| nfet_01v8 | 0.42/0.15 | 275 | 174 | 23 | 900 |
| nfet_01v8 | 0.64/0.15 | 275 | 205 | 19 | 927 |
| nfet_01v8 | 0.65/0.15 | 275 | 181 | 19 | 763 |
| nfet_01v8 | 0.84/0.15 | 275 | 162 | 19 | 869 |
| nfet_01v8 | 1/0.15 | 275 | 163 | 16 | 756 |
| nfet_01v8 | 1/0.5 | 274 | 155 | 21 | 0 |
| nfet_01v8_lvt | 0.42/0.15 | 274 | 145 | 40 | 1031 |
| nfet_01v8_lvt | 0.7/0.15 | 274 | 181 | 51 | 1252 |
| nfet_01v8_lvt | 1/0.15 | 276 | 160 | 60 | 1457 |
| nfet_01v8_lvt | 1/0.5 | 274 | 155 | 16 | 257 |
| nfet_g5v0d10v5 | 0.42/0.5 | 275 | 141 | 11 | 506 |
| nfet_g5v0d10v5 | 0.7/0.5 | 275 | 136 | 15 | 579 |
| nfet_g5v0d10v5 | 1/0.5 | 274 | 127 | 18 | 687 |
| nfet_g5v0d10v5 | 2/1 | 274 | 138 | 11 | 502 |
| pfet_01v8 | 0.42/0.15 | 275 | 184 | 60 | 1714 |
| pfet_01v8 | 0.7/0.15 | 274 | 224 | 36 | 1177 |
| pfet_01v8 | 1/0.15 | 277 | 192 | 19 | 858 |
| pfet_01v8 | 1/0.5 | 274 | 185 | 17 | 703 |
| pfet_01v8_hvt | 0.42/0.15 | 275 | 145 | 33 | 1000 |
| pfet_01v8_hvt | 0.64/0.15 | 275 | 190 | 49 | 1300 |
| pfet_01v8_hvt | 0.75/0.15 | 0 | 0 | 27 | 919 |
| pfet_01v8_hvt | 1/0.15 | 274 | 157 | 15 | 669 |

## Switching sets

A cell transistor switches with VGS near the supply, VDS between the supply and half of it, and in a stack with its source above the rail, far from where the benches sit. Every geometry that a cell uses therefore has a second source set, the switching set. Its gate source sits at the kit's own threshold sigma, and a drain element adds the gate draw times a share times the device's own current. The share is a quadratic in u, v and t, the physical VGS, VDS and VSB over the supply, with the terms 1, u, u^2, v, t, v^2, u v and u t, and it holds its value below u = 0.4. The source is the lower terminal of an nfet and the higher of a pfet, whatever the netlist calls it. One draw per device drives both sources, as the kit draws one number.

The reference is 1000 single-device copies of the kit's mismatch section, every bias on the same copies, in DC operating points. The gate draws are paired with the reference's own: minus the shift of `delvto` from the nominal device, or for special_nfet_01v8 minus the shift of the operating-point vth at g12d12s0, whose sigma is the root-sum-square of that vth's steps under one sigma of each of the kit's draws. The share is fitted by least squares on the SD errors at the sixteen fit biases (g6d2s0, g6d6s0, g6d12s0, g8d2s0, g8d6s0, g8d12s0, g10d2s0, g10d6s0, g10d12s0, g12d2s0, g12d6s0, g12d12s0, g8d6s2, g10d4s2, g6d4s4, g8d6s4) and judged at four more (g9d9s0, g11d3s0, g7d3s3, g9d8s3). Each bias is named by VGS, VDS and VSB in twelfths of the supply, so g9d8s3 is VGS 1.35 V, VDS 1.2 V and VSB 0.45 V at 1.8 V. A set is accepted when every bias is within 3.5% of its own reference.

Each geometry's table gives, at every bias, the kit's current SD as a share of its mean, the share that the set applies, and the SD errors against the own reference of the switching set, of the gate source alone at the kit's sigma, and of the bench set (its gate sigma, drain coupling, sigma_l and sigma_id) on the same paired draws. The last two columns show findings F-R6 and F-R7.

The signoff columns are from `signoff run signoff/release.toml` on the cards, decks and code of commit 830d673 on 2026-12-21 (verdict PASS), whose 1000-sample Monte Carlo of the committed decks (one copy a bias) is compared with the switching set's prediction by Gauss-Hermite quadrature over its draw (24 nodes), and for the held-out width with the switching law's. The goals bound each SD error at 10%. Signoff's Monte Carlo is sampled, so these errors scatter by about 2.2% (one sigma) where the paired errors do not.

At the on-state biases (VGS at the supply) the gate source alone is off by -49.0% at worst (special_nfet_01v8 0.36/0.15 at g12d2s0), and the bench set by +134.2% (pfet_01v8_hvt 0.64/0.15 at g12d2s0).

| flavour | W/L (um) | gate sigma (mV) | worst fit bias (%) | worst judged bias (%) | worst against signoff's Monte Carlo (%) |
|---|---|---|---|---|---|
| nfet_01v8 | 0.42/0.15 | 55.45 | -1.08 (g8d6s0) | -1.73 (g9d8s3) | +3.62 (g7d3s3) |
| nfet_01v8 | 0.64/0.15 | 32.77 | -1.04 (g8d6s0) | +1.87 (g11d3s0) | -3.13 (g8d12s0) |
| nfet_01v8 | 0.65/0.15 | 32.19 | -1.04 (g8d6s0) | +1.91 (g11d3s0) | -3.13 (g8d12s0) |
| nfet_01v8 | 0.84/0.15 | 24.33 | -1.05 (g8d6s0) | +2.29 (g11d3s0) | -3.12 (g8d12s0) |
| nfet_01v8 | 1/0.15 | 20.41 | -1.04 (g8d6s0) | +2.41 (g11d3s0) | -3.14 (g8d12s0) |
| pfet_01v8_hvt | 0.42/0.15 | 21.91 | +0.67 (g8d6s0) | -0.38 (g11d3s0) | -4.71 (g6d2s0) |
| pfet_01v8_hvt | 0.64/0.15 | 17.75 | +0.63 (g8d6s0) | -0.30 (g11d3s0) | -4.53 (g6d4s4) |
| pfet_01v8_hvt | 0.75/0.15 | 16.4 | -0.62 (g6d4s4) | -0.38 (g11d3s0) | -4.57 (g6d4s4) |
| pfet_01v8_hvt | 1/0.15 | 14.2 | -0.72 (g6d4s4) | -0.27 (g11d3s0) | -4.69 (g6d4s4) |
| special_nfet_01v8 | 0.36/0.15 | 20.57 | -3.27 (g6d4s4) | -0.64 (g9d9s0) | -6.27 (g6d4s4) |

### nfet_01v8 W/L = 0.42/0.15

Gate sigma 55.45 mV from the kit's delvto expression, paired draw `delvto`, nominal 0 mV, reference seed 5000 (chunk k at 5000 + k), run `swems switch-fit nfet_01v8 0.42/0.15`.

| bias | use | VGS, VDS, VSB (V) | kit SD (%) | share (/V) | switching set (%) | gate source alone (%) | bench set (%) | against signoff's Monte Carlo (%) |
|---|---|---|---|---|---|---|---|---|
| g6d2s0 | fit | 0.9, 0.3, 0 | 50 | +0.428 | +0.38 | -5.57 | -3.20 | -0.68 |
| g6d6s0 | fit | 0.9, 0.9, 0 | 44.8 | +0.326 | -0.82 | -5.65 | -2.90 | -1.34 |
| g6d12s0 | fit | 0.9, 1.8, 0 | 40.1 | +0.390 | +0.34 | -5.79 | -2.60 | -2.45 |
| g8d2s0 | fit | 1.2, 0.3, 0 | 18.1 | +0.474 | +0.84 | -13.54 | -4.35 | -0.62 |
| g8d6s0 | fit | 1.2, 0.9, 0 | 18 | +0.348 | -1.08 | -11.78 | -2.52 | -2.91 |
| g8d12s0 | fit | 1.2, 1.8, 0 | 16.4 | +0.376 | +0.39 | -12.24 | -1.84 | -3.09 |
| g10d2s0 | fit | 1.5, 0.3, 0 | 9.57 | +0.515 | +0.02 | -28.94 | -9.14 | -0.79 |
| g10d6s0 | fit | 1.5, 0.9, 0 | 10.8 | +0.365 | -0.29 | -18.65 | -1.50 | +1.04 |
| g10d12s0 | fit | 1.5, 1.8, 0 | 10.1 | +0.356 | +0.34 | -18.85 | -0.29 | +1.70 |
| g12d2s0 | fit | 1.8, 0.3, 0 | 6.57 | +0.550 | -0.52 | -45.55 | -15.19 | -0.13 |
| g12d6s0 | fit | 1.8, 0.9, 0 | 7.8 | +0.376 | +1.01 | -25.14 | -0.25 | +1.73 |
| g12d12s0 | fit | 1.8, 1.8, 0 | 7.41 | +0.331 | -0.48 | -24.70 | +1.60 | -0.31 |
| g8d6s2 | fit | 1.2, 0.9, 0.3 | 20.6 | +0.383 | -0.75 | -11.12 | -3.32 | -2.40 |
| g10d4s2 | fit | 1.5, 0.6, 0.3 | 11.9 | +0.417 | +0.40 | -18.64 | -3.31 | +0.15 |
| g6d4s4 | fit | 0.9, 0.6, 0.6 | 71.7 | +0.518 | +0.74 | -5.71 | -4.43 | +1.25 |
| g8d6s4 | fit | 1.2, 0.9, 0.6 | 23.1 | +0.418 | -0.34 | -10.54 | -3.79 | -0.46 |
| g9d9s0 | judged | 1.35, 1.35, 0 | 13 | +0.329 | -1.52 | -15.41 | -1.55 | +0.62 |
| g11d3s0 | judged | 1.65, 0.45, 0 | 8.72 | +0.482 | +1.72 | -28.10 | -6.10 | +1.50 |
| g7d3s3 | judged | 1.05, 0.45, 0.45 | 37.6 | +0.497 | +0.77 | -7.37 | -3.88 | +3.62 |
| g9d8s3 | judged | 1.35, 1.2, 0.45 | 15.1 | +0.351 | -1.73 | -14.50 | -2.95 | -1.78 |

### nfet_01v8 W/L = 0.64/0.15

Gate sigma 32.77 mV from the kit's delvto expression, paired draw `delvto`, nominal 0 mV, reference seed 5000 (chunk k at 5000 + k), run `swems switch-fit nfet_01v8 0.64/0.15`.

| bias | use | VGS, VDS, VSB (V) | kit SD (%) | share (/V) | switching set (%) | gate source alone (%) | bench set (%) | against signoff's Monte Carlo (%) |
|---|---|---|---|---|---|---|---|---|
| g6d2s0 | fit | 0.9, 0.3, 0 | 29.3 | +0.258 | +0.21 | -2.93 | -1.26 | -1.43 |
| g6d6s0 | fit | 0.9, 0.9, 0 | 26.1 | +0.184 | -0.62 | -3.08 | -1.05 | -1.18 |
| g6d12s0 | fit | 0.9, 1.8, 0 | 23.3 | +0.247 | +0.37 | -3.25 | -0.82 | -2.60 |
| g8d2s0 | fit | 1.2, 0.3, 0 | 10.3 | +0.326 | +0.75 | -9.44 | -1.97 | -0.64 |
| g8d6s0 | fit | 1.2, 0.9, 0 | 10.3 | +0.229 | -1.04 | -8.22 | -0.76 | -3.01 |
| g8d12s0 | fit | 1.2, 1.8, 0 | 9.37 | +0.259 | +0.36 | -8.56 | -0.16 | -3.13 |
| g10d2s0 | fit | 1.5, 0.3, 0 | 5.42 | +0.384 | +0.20 | -22.41 | -6.54 | -0.65 |
| g10d6s0 | fit | 1.5, 0.9, 0 | 6.15 | +0.265 | -0.39 | -14.22 | -0.51 | +0.88 |
| g10d12s0 | fit | 1.5, 1.8, 0 | 5.74 | +0.262 | +0.25 | -14.36 | +0.49 | +1.73 |
| g12d2s0 | fit | 1.8, 0.3, 0 | 3.7 | +0.433 | -0.53 | -37.84 | -13.61 | -0.20 |
| g12d6s0 | fit | 1.8, 0.9, 0 | 4.4 | +0.292 | +0.96 | -20.23 | -0.35 | +1.75 |
| g12d12s0 | fit | 1.8, 1.8, 0 | 4.18 | +0.255 | -0.40 | -19.86 | +1.17 | -0.22 |
| g8d6s2 | fit | 1.2, 0.9, 0.3 | 11.6 | +0.260 | -0.62 | -7.88 | -1.42 | -2.14 |
| g10d4s2 | fit | 1.5, 0.6, 0.3 | 6.73 | +0.307 | +0.26 | -14.36 | -1.95 | +0.07 |
| g6d4s4 | fit | 0.9, 0.6, 0.6 | 39.9 | +0.344 | +0.63 | -2.80 | -1.91 | +1.10 |
| g8d6s4 | fit | 1.2, 0.9, 0.6 | 12.8 | +0.290 | -0.16 | -7.54 | -1.83 | -0.09 |
| g9d9s0 | judged | 1.35, 1.35, 0 | 7.39 | +0.229 | -1.37 | -11.31 | -0.20 | +0.91 |
| g11d3s0 | judged | 1.65, 0.45, 0 | 4.95 | +0.369 | +1.87 | -21.91 | -4.39 | +1.57 |
| g7d3s3 | judged | 1.05, 0.45, 0.45 | 21.1 | +0.336 | +0.67 | -4.71 | -1.86 | +3.10 |
| g9d8s3 | judged | 1.35, 1.2, 0.45 | 8.45 | +0.247 | -1.42 | -10.84 | -1.32 | -1.44 |

### nfet_01v8 W/L = 0.65/0.15

Gate sigma 32.19 mV from the kit's delvto expression, paired draw `delvto`, nominal 0 mV, reference seed 5000 (chunk k at 5000 + k), run `swems switch-fit nfet_01v8 0.65/0.15`.

| bias | use | VGS, VDS, VSB (V) | kit SD (%) | share (/V) | switching set (%) | gate source alone (%) | bench set (%) | against signoff's Monte Carlo (%) |
|---|---|---|---|---|---|---|---|---|
| g6d2s0 | fit | 0.9, 0.3, 0 | 28.7 | +0.253 | +0.21 | -2.88 | -1.24 | -1.46 |
| g6d6s0 | fit | 0.9, 0.9, 0 | 25.7 | +0.180 | -0.62 | -3.02 | -1.03 | -1.18 |
| g6d12s0 | fit | 0.9, 1.8, 0 | 22.9 | +0.244 | +0.37 | -3.19 | -0.80 | -2.61 |
| g8d2s0 | fit | 1.2, 0.3, 0 | 10.1 | +0.321 | +0.75 | -9.31 | -1.95 | -0.64 |
| g8d6s0 | fit | 1.2, 0.9, 0 | 10.1 | +0.226 | -1.04 | -8.12 | -0.75 | -3.01 |
| g8d12s0 | fit | 1.2, 1.8, 0 | 9.19 | +0.256 | +0.36 | -8.45 | -0.16 | -3.13 |
| g10d2s0 | fit | 1.5, 0.3, 0 | 5.32 | +0.380 | +0.21 | -22.20 | -6.52 | -0.65 |
| g10d6s0 | fit | 1.5, 0.9, 0 | 6.03 | +0.262 | -0.40 | -14.08 | -0.52 | +0.87 |
| g10d12s0 | fit | 1.5, 1.8, 0 | 5.62 | +0.259 | +0.25 | -14.21 | +0.46 | +1.73 |
| g12d2s0 | fit | 1.8, 0.3, 0 | 3.63 | +0.430 | -0.53 | -37.60 | -13.64 | -0.20 |
| g12d6s0 | fit | 1.8, 0.9, 0 | 4.32 | +0.289 | +0.97 | -20.05 | -0.40 | +1.76 |
| g12d12s0 | fit | 1.8, 1.8, 0 | 4.1 | +0.252 | -0.39 | -19.68 | +1.11 | -0.21 |
| g8d6s2 | fit | 1.2, 0.9, 0.3 | 11.4 | +0.256 | -0.61 | -7.78 | -1.40 | -2.13 |
| g10d4s2 | fit | 1.5, 0.6, 0.3 | 6.59 | +0.303 | +0.26 | -14.21 | -1.95 | +0.07 |
| g6d4s4 | fit | 0.9, 0.6, 0.6 | 39.1 | +0.340 | +0.63 | -2.74 | -1.87 | +1.09 |
| g8d6s4 | fit | 1.2, 0.9, 0.6 | 12.5 | +0.287 | -0.15 | -7.45 | -1.81 | -0.09 |
| g9d9s0 | judged | 1.35, 1.35, 0 | 7.25 | +0.226 | -1.37 | -11.18 | -0.21 | +0.91 |
| g11d3s0 | judged | 1.65, 0.45, 0 | 4.86 | +0.365 | +1.91 | -21.67 | -4.36 | +1.60 |
| g7d3s3 | judged | 1.05, 0.45, 0.45 | 20.6 | +0.332 | +0.67 | -4.64 | -1.83 | +3.08 |
| g9d8s3 | judged | 1.35, 1.2, 0.45 | 8.29 | +0.244 | -1.41 | -10.73 | -1.32 | -1.44 |

### nfet_01v8 W/L = 0.84/0.15

Gate sigma 24.33 mV from the kit's delvto expression, paired draw `delvto`, nominal 0 mV, reference seed 5000 (chunk k at 5000 + k), run `swems switch-fit nfet_01v8 0.84/0.15`. It is held out of the switching law.

| bias | use | VGS, VDS, VSB (V) | kit SD (%) | share (/V) | switching set (%) | gate source alone (%) | bench set (%) | against signoff's Monte Carlo (%) | law against signoff's Monte Carlo (%) |
|---|---|---|---|---|---|---|---|---|---|
| g6d2s0 | fit | 0.9, 0.3, 0 | 21.9 | +0.190 | +0.15 | -2.06 | -0.66 | -1.75 | -1.64 |
| g6d6s0 | fit | 0.9, 0.9, 0 | 19.5 | +0.126 | -0.56 | -2.18 | -0.48 | -1.13 | -1.01 |
| g6d12s0 | fit | 0.9, 1.8, 0 | 17.4 | +0.192 | +0.41 | -2.32 | -0.28 | -2.63 | -2.51 |
| g8d2s0 | fit | 1.2, 0.3, 0 | 7.6 | +0.261 | +0.70 | -7.48 | -1.39 | -0.66 | -0.36 |
| g8d6s0 | fit | 1.2, 0.9, 0 | 7.55 | +0.175 | -1.05 | -6.59 | -0.44 | -3.06 | -2.78 |
| g8d12s0 | fit | 1.2, 1.8, 0 | 6.84 | +0.208 | +0.37 | -6.87 | +0.06 | -3.12 | -2.84 |
| g10d2s0 | fit | 1.5, 0.3, 0 | 3.97 | +0.323 | +0.33 | -18.90 | -6.06 | -0.52 | +0.02 |
| g10d6s0 | fit | 1.5, 0.9, 0 | 4.46 | +0.215 | -0.48 | -11.93 | -0.66 | +0.79 | +1.24 |
| g10d12s0 | fit | 1.5, 1.8, 0 | 4.15 | +0.215 | +0.21 | -12.06 | +0.15 | +1.74 | +2.19 |
| g12d2s0 | fit | 1.8, 0.3, 0 | 2.68 | +0.376 | -0.57 | -33.76 | -13.99 | -0.25 | +0.49 |
| g12d6s0 | fit | 1.8, 0.9, 0 | 3.17 | +0.246 | +0.99 | -17.38 | -1.04 | +1.80 | +2.37 |
| g12d12s0 | fit | 1.8, 1.8, 0 | 3.01 | +0.212 | -0.38 | -17.11 | +0.20 | -0.18 | +0.38 |
| g8d6s2 | fit | 1.2, 0.9, 0.3 | 8.47 | +0.205 | -0.58 | -6.36 | -0.99 | -2.05 | -1.80 |
| g10d4s2 | fit | 1.5, 0.6, 0.3 | 4.88 | +0.252 | +0.22 | -12.05 | -1.84 | +0.07 | +0.50 |
| g6d4s4 | fit | 0.9, 0.6, 0.6 | 29.6 | +0.277 | +0.59 | -1.97 | -1.17 | +1.05 | +1.14 |
| g8d6s4 | fit | 1.2, 0.9, 0.6 | 9.34 | +0.234 | -0.10 | -6.11 | -1.34 | +0.03 | +0.26 |
| g9d9s0 | judged | 1.35, 1.35, 0 | 5.37 | +0.180 | -1.36 | -9.32 | -0.18 | +0.98 | +1.35 |
| g11d3s0 | judged | 1.65, 0.45, 0 | 3.62 | +0.313 | +2.29 | -18.18 | -3.98 | +1.98 | +2.54 |
| g7d3s3 | judged | 1.05, 0.45, 0.45 | 15.5 | +0.271 | +0.63 | -3.64 | -1.22 | +2.93 | +3.09 |
| g9d8s3 | judged | 1.35, 1.2, 0.45 | 6.13 | +0.198 | -1.32 | -8.99 | -1.11 | -1.33 | -1.00 |

### nfet_01v8 W/L = 1/0.15

Gate sigma 20.41 mV from the kit's delvto expression, paired draw `delvto`, nominal 0 mV, reference seed 5000 (chunk k at 5000 + k), run `swems switch-fit nfet_01v8 1/0.15`.

| bias | use | VGS, VDS, VSB (V) | kit SD (%) | share (/V) | switching set (%) | gate source alone (%) | bench set (%) | against signoff's Monte Carlo (%) |
|---|---|---|---|---|---|---|---|---|
| g6d2s0 | fit | 0.9, 0.3, 0 | 18.6 | +0.156 | +0.13 | -1.64 | -0.30 | -1.92 |
| g6d6s0 | fit | 0.9, 0.9, 0 | 16.6 | +0.099 | -0.51 | -1.75 | -0.22 | -1.11 |
| g6d12s0 | fit | 0.9, 1.8, 0 | 14.8 | +0.164 | +0.43 | -1.86 | -0.14 | -2.65 |
| g8d2s0 | fit | 1.2, 0.3, 0 | 6.4 | +0.228 | +0.64 | -6.48 | -2.30 | -0.73 |
| g8d6s0 | fit | 1.2, 0.9, 0 | 6.32 | +0.149 | -1.04 | -5.76 | -1.51 | -3.08 |
| g8d12s0 | fit | 1.2, 1.8, 0 | 5.73 | +0.182 | +0.36 | -6.00 | -1.28 | -3.14 |
| g10d2s0 | fit | 1.5, 0.3, 0 | 3.33 | +0.291 | +0.41 | -16.98 | -8.72 | -0.46 |
| g10d6s0 | fit | 1.5, 0.9, 0 | 3.71 | +0.191 | -0.51 | -10.75 | -3.36 | +0.74 |
| g10d12s0 | fit | 1.5, 1.8, 0 | 3.45 | +0.192 | +0.19 | -10.88 | -2.91 | +1.72 |
| g12d2s0 | fit | 1.8, 0.3, 0 | 2.22 | +0.345 | -0.58 | -31.41 | -18.92 | -0.27 |
| g12d6s0 | fit | 1.8, 0.9, 0 | 2.63 | +0.223 | +0.98 | -15.91 | -5.40 | +1.79 |
| g12d12s0 | fit | 1.8, 1.8, 0 | 2.49 | +0.192 | -0.36 | -15.69 | -4.58 | -0.17 |
| g8d6s2 | fit | 1.2, 0.9, 0.3 | 7.1 | +0.178 | -0.56 | -5.57 | -1.81 | -2.02 |
| g10d4s2 | fit | 1.5, 0.6, 0.3 | 4.06 | +0.225 | +0.19 | -10.86 | -4.13 | +0.03 |
| g6d4s4 | fit | 0.9, 0.6, 0.6 | 25.1 | +0.242 | +0.55 | -1.59 | -0.60 | +1.00 |
| g8d6s4 | fit | 1.2, 0.9, 0.6 | 7.83 | +0.206 | -0.08 | -5.36 | -1.96 | +0.06 |
| g9d9s0 | judged | 1.35, 1.35, 0 | 4.48 | +0.157 | -1.32 | -8.30 | -2.22 | +1.02 |
| g11d3s0 | judged | 1.65, 0.45, 0 | 3.02 | +0.284 | +2.41 | -16.30 | -7.17 | +2.07 |
| g7d3s3 | judged | 1.05, 0.45, 0.45 | 13.1 | +0.237 | +0.59 | -3.09 | -1.14 | +2.82 |
| g9d8s3 | judged | 1.35, 1.2, 0.45 | 5.12 | +0.174 | -1.25 | -8.03 | -2.73 | -1.27 |

### pfet_01v8_hvt W/L = 0.42/0.15

Gate sigma 21.91 mV from the kit's delvto expression, paired draw `delvto`, nominal -10.32 mV, reference seed 5000 (chunk k at 5000 + k), run `swems switch-fit pfet_01v8_hvt 0.42/0.15`.

| bias | use | VGS, VDS, VSB (V) | kit SD (%) | share (/V) | switching set (%) | gate source alone (%) | bench set (%) | against signoff's Monte Carlo (%) |
|---|---|---|---|---|---|---|---|---|
| g6d2s0 | fit | 0.9, 0.3, 0 | 24.7 | +1.182 | -0.50 | +10.67 | -11.94 | -4.71 |
| g6d6s0 | fit | 0.9, 0.9, 0 | 23.6 | +1.210 | -0.26 | +11.62 | -11.03 | -1.19 |
| g6d12s0 | fit | 0.9, 1.8, 0 | 22 | +1.233 | -0.35 | +12.52 | -9.96 | -3.79 |
| g8d2s0 | fit | 1.2, 0.3, 0 | 7.65 | +0.636 | +0.19 | +18.21 | +1.77 | -2.68 |
| g8d6s0 | fit | 1.2, 0.9, 0 | 8.52 | +0.666 | +0.67 | +17.70 | +0.27 | -0.59 |
| g8d12s0 | fit | 1.2, 1.8, 0 | 8.19 | +0.690 | +0.43 | +18.78 | +1.50 | -1.48 |
| g10d2s0 | fit | 1.5, 0.3, 0 | 3.47 | +0.134 | -0.03 | +8.36 | +7.41 | -2.38 |
| g10d6s0 | fit | 1.5, 0.9, 0 | 4.81 | +0.165 | -0.25 | +7.23 | -0.17 | +2.99 |
| g10d12s0 | fit | 1.5, 1.8, 0 | 4.78 | +0.192 | -0.49 | +8.25 | +0.72 | -1.36 |
| g12d2s0 | fit | 1.8, 0.3, 0 | 2.51 | -0.323 | +0.10 | -27.92 | -11.01 | -1.19 |
| g12d6s0 | fit | 1.8, 0.9, 0 | 3.55 | -0.290 | -0.09 | -17.86 | -13.21 | +1.39 |
| g12d12s0 | fit | 1.8, 1.8, 0 | 3.66 | -0.261 | +0.25 | -15.29 | -11.90 | -1.14 |
| g8d6s2 | fit | 1.2, 0.9, 0.3 | 10.3 | +0.585 | +0.36 | +12.70 | -5.29 | +0.42 |
| g10d4s2 | fit | 1.5, 0.6, 0.3 | 5.26 | +0.048 | -0.20 | +1.77 | -5.85 | -2.35 |
| g6d4s4 | fit | 0.9, 0.6, 0.6 | 34.1 | +1.079 | -0.57 | +7.57 | -16.96 | -4.45 |
| g8d6s4 | fit | 1.2, 0.9, 0.6 | 12.3 | +0.503 | +0.28 | +9.20 | -9.27 | +2.26 |
| g9d9s0 | judged | 1.35, 1.35, 0 | 6.07 | +0.426 | +0.14 | +15.39 | +2.47 | -1.22 |
| g11d3s0 | judged | 1.65, 0.45, 0 | 3.25 | -0.091 | -0.38 | -6.47 | -2.26 | +1.67 |
| g7d3s3 | judged | 1.05, 0.45, 0.45 | 20.1 | +0.806 | +0.14 | +9.18 | -11.95 | +2.31 |
| g9d8s3 | judged | 1.35, 1.2, 0.45 | 7.57 | +0.283 | -0.10 | +8.03 | -5.92 | +0.68 |

### pfet_01v8_hvt W/L = 0.64/0.15

Gate sigma 17.75 mV from the kit's delvto expression, paired draw `delvto`, nominal -12.5 mV, reference seed 5000 (chunk k at 5000 + k), run `swems switch-fit pfet_01v8_hvt 0.64/0.15`. It is held out of the switching law.

| bias | use | VGS, VDS, VSB (V) | kit SD (%) | share (/V) | switching set (%) | gate source alone (%) | bench set (%) | against signoff's Monte Carlo (%) | law against signoff's Monte Carlo (%) |
|---|---|---|---|---|---|---|---|---|---|
| g6d2s0 | fit | 0.9, 0.3, 0 | 19.6 | +1.191 | -0.52 | +10.64 | -14.53 | -4.41 | -4.32 |
| g6d6s0 | fit | 0.9, 0.9, 0 | 18.2 | +1.211 | -0.27 | +11.88 | -12.22 | -1.25 | -1.15 |
| g6d12s0 | fit | 0.9, 1.8, 0 | 16.4 | +1.220 | -0.28 | +13.19 | -8.97 | -3.67 | -3.58 |
| g8d2s0 | fit | 1.2, 0.3, 0 | 6.15 | +0.637 | +0.13 | +18.34 | +33.98 | -2.74 | -2.34 |
| g8d6s0 | fit | 1.2, 0.9, 0 | 6.67 | +0.663 | +0.63 | +18.13 | +28.88 | -0.66 | -0.29 |
| g8d12s0 | fit | 1.2, 1.8, 0 | 6.28 | +0.679 | +0.47 | +19.54 | +33.42 | -1.39 | -1.02 |
| g10d2s0 | fit | 1.5, 0.3, 0 | 2.83 | +0.130 | +0.10 | +8.22 | +103.00 | -2.20 | -1.31 |
| g10d6s0 | fit | 1.5, 0.9, 0 | 3.8 | +0.161 | -0.29 | +7.19 | +66.90 | +2.95 | +3.66 |
| g10d12s0 | fit | 1.5, 1.8, 0 | 3.72 | +0.186 | -0.53 | +8.30 | +69.91 | -1.38 | -0.71 |
| g12d2s0 | fit | 1.8, 0.3, 0 | 2.06 | -0.327 | +0.07 | -28.08 | +134.20 | -1.22 | -0.26 |
| g12d6s0 | fit | 1.8, 0.9, 0 | 2.83 | -0.291 | -0.01 | -18.14 | +87.32 | +1.48 | +2.20 |
| g12d12s0 | fit | 1.8, 1.8, 0 | 2.86 | -0.258 | +0.28 | -15.67 | +87.51 | -1.13 | -0.45 |
| g8d6s2 | fit | 1.2, 0.9, 0.3 | 7.91 | +0.592 | +0.34 | +13.54 | +16.95 | +0.48 | +0.88 |
| g10d4s2 | fit | 1.5, 0.6, 0.3 | 4.13 | +0.055 | -0.18 | +2.18 | +55.59 | -2.34 | -1.63 |
| g6d4s4 | fit | 0.9, 0.6, 0.6 | 26 | +1.105 | -0.57 | +7.67 | -22.26 | -4.53 | -4.38 |
| g8d6s4 | fit | 1.2, 0.9, 0.6 | 9.25 | +0.522 | +0.26 | +10.22 | +7.81 | +2.22 | +2.63 |
| g9d9s0 | judged | 1.35, 1.35, 0 | 4.74 | +0.419 | +0.08 | +15.70 | +51.56 | -1.29 | -0.75 |
| g11d3s0 | judged | 1.65, 0.45, 0 | 2.65 | -0.095 | -0.30 | -6.63 | +103.70 | +1.80 | +2.72 |
| g7d3s3 | judged | 1.05, 0.45, 0.45 | 15.3 | +0.826 | +0.12 | +9.80 | -9.13 | +2.59 | +2.82 |
| g9d8s3 | judged | 1.35, 1.2, 0.45 | 5.77 | +0.294 | -0.11 | +8.87 | +32.61 | +0.72 | +1.31 |

### pfet_01v8_hvt W/L = 0.75/0.15

Gate sigma 16.4 mV from the kit's delvto expression, paired draw `delvto`, nominal -13.11 mV, reference seed 5000 (chunk k at 5000 + k), run `swems switch-fit pfet_01v8_hvt 0.75/0.15`.

| bias | use | VGS, VDS, VSB (V) | kit SD (%) | share (/V) | switching set (%) | gate source alone (%) | bench set (%) | against signoff's Monte Carlo (%) |
|---|---|---|---|---|---|---|---|---|
| g6d2s0 | fit | 0.9, 0.3, 0 | 18.9 | +1.183 | -0.52 | +10.08 | -5.15 | -4.43 |
| g6d6s0 | fit | 0.9, 0.9, 0 | 17.3 | +1.199 | -0.30 | +11.35 | -3.70 | -1.26 |
| g6d12s0 | fit | 0.9, 1.8, 0 | 15.4 | +1.202 | -0.27 | +12.71 | -1.99 | -3.64 |
| g8d2s0 | fit | 1.2, 0.3, 0 | 5.97 | +0.618 | +0.11 | +16.92 | +9.07 | -2.74 |
| g8d6s0 | fit | 1.2, 0.9, 0 | 6.33 | +0.641 | +0.55 | +17.06 | +8.50 | -0.71 |
| g8d12s0 | fit | 1.2, 1.8, 0 | 5.89 | +0.655 | +0.45 | +18.56 | +10.63 | -1.39 |
| g10d2s0 | fit | 1.5, 0.3, 0 | 2.71 | +0.108 | +0.03 | +6.52 | +15.35 | -2.23 |
| g10d6s0 | fit | 1.5, 0.9, 0 | 3.57 | +0.139 | -0.38 | +5.95 | +8.33 | +2.88 |
| g10d12s0 | fit | 1.5, 1.8, 0 | 3.46 | +0.163 | -0.60 | +7.08 | +9.95 | -1.42 |
| g12d2s0 | fit | 1.8, 0.3, 0 | 1.94 | -0.345 | -0.10 | -29.12 | -3.28 | -1.37 |
| g12d6s0 | fit | 1.8, 0.9, 0 | 2.65 | -0.308 | -0.09 | -19.03 | -5.11 | +1.42 |
| g12d12s0 | fit | 1.8, 1.8, 0 | 2.65 | -0.272 | +0.16 | -16.63 | -3.11 | -1.23 |
| g8d6s2 | fit | 1.2, 0.9, 0.3 | 7.5 | +0.571 | +0.32 | +12.72 | +3.10 | +0.49 |
| g10d4s2 | fit | 1.5, 0.6, 0.3 | 3.9 | +0.035 | -0.26 | +1.21 | +2.64 | -2.41 |
| g6d4s4 | fit | 0.9, 0.6, 0.6 | 24 | +1.091 | -0.62 | +7.40 | -8.81 | -4.57 |
| g8d6s4 | fit | 1.2, 0.9, 0.6 | 8.77 | +0.501 | +0.27 | +9.59 | -0.91 | +2.25 |
| g9d9s0 | judged | 1.35, 1.35, 0 | 4.44 | +0.396 | -0.00 | +14.52 | +11.38 | -1.35 |
| g11d3s0 | judged | 1.65, 0.45, 0 | 2.52 | -0.116 | -0.38 | -7.89 | +5.49 | +1.76 |
| g7d3s3 | judged | 1.05, 0.45, 0.45 | 14.7 | +0.809 | +0.13 | +9.22 | -4.59 | +2.62 |
| g9d8s3 | judged | 1.35, 1.2, 0.45 | 5.41 | +0.272 | -0.14 | +8.06 | +3.06 | +0.72 |

### pfet_01v8_hvt W/L = 1/0.15

Gate sigma 14.2 mV from the kit's delvto expression, paired draw `delvto`, nominal -14 mV, reference seed 5000 (chunk k at 5000 + k), run `swems switch-fit pfet_01v8_hvt 1/0.15`.

| bias | use | VGS, VDS, VSB (V) | kit SD (%) | share (/V) | switching set (%) | gate source alone (%) | bench set (%) | against signoff's Monte Carlo (%) |
|---|---|---|---|---|---|---|---|---|
| g6d2s0 | fit | 0.9, 0.3, 0 | 17.5 | +1.160 | -0.52 | +9.14 | -1.24 | -4.48 |
| g6d6s0 | fit | 0.9, 0.9, 0 | 15.8 | +1.171 | -0.33 | +10.40 | -0.96 | -1.31 |
| g6d12s0 | fit | 0.9, 1.8, 0 | 14 | +1.166 | -0.23 | +11.71 | -0.91 | -3.62 |
| g8d2s0 | fit | 1.2, 0.3, 0 | 5.67 | +0.578 | +0.19 | +14.55 | -15.72 | -2.69 |
| g8d6s0 | fit | 1.2, 0.9, 0 | 5.79 | +0.599 | +0.52 | +15.10 | -14.53 | -0.75 |
| g8d12s0 | fit | 1.2, 1.8, 0 | 5.3 | +0.609 | +0.49 | +16.68 | -15.63 | -1.36 |
| g10d2s0 | fit | 1.5, 0.3, 0 | 2.51 | +0.063 | +0.12 | +3.65 | -64.25 | -2.12 |
| g10d6s0 | fit | 1.5, 0.9, 0 | 3.2 | +0.094 | -0.36 | +3.77 | -49.60 | +2.89 |
| g10d12s0 | fit | 1.5, 1.8, 0 | 3.06 | +0.118 | -0.54 | +4.90 | -50.89 | -1.38 |
| g12d2s0 | fit | 1.8, 0.3, 0 | 1.76 | -0.384 | -0.02 | -30.84 | -72.08 | -1.31 |
| g12d6s0 | fit | 1.8, 0.9, 0 | 2.36 | -0.343 | +0.04 | -20.55 | -92.68 | +1.52 |
| g12d12s0 | fit | 1.8, 1.8, 0 | 2.32 | -0.304 | +0.21 | -18.31 | -91.53 | -1.19 |
| g8d6s2 | fit | 1.2, 0.9, 0.3 | 6.91 | +0.525 | +0.37 | +11.10 | -13.78 | +0.53 |
| g10d4s2 | fit | 1.5, 0.6, 0.3 | 3.54 | -0.009 | -0.25 | -0.60 | -48.82 | -2.43 |
| g6d4s4 | fit | 0.9, 0.6, 0.6 | 21 | +1.049 | -0.72 | +6.79 | -2.15 | -4.69 |
| g8d6s4 | fit | 1.2, 0.9, 0.6 | 8.12 | +0.452 | +0.37 | +8.22 | -12.97 | +2.34 |
| g9d9s0 | judged | 1.35, 1.35, 0 | 3.98 | +0.350 | -0.01 | +12.39 | -30.60 | -1.37 |
| g11d3s0 | judged | 1.65, 0.45, 0 | 2.31 | -0.159 | -0.27 | -10.00 | -83.64 | +1.88 |
| g7d3s3 | judged | 1.05, 0.45, 0.45 | 13.9 | +0.767 | +0.20 | +8.06 | -4.61 | +2.65 |
| g9d8s3 | judged | 1.35, 1.2, 0.45 | 4.88 | +0.225 | -0.07 | +6.44 | -28.62 | +0.78 |

### special_nfet_01v8 W/L = 0.36/0.15

Gate sigma 20.57 mV from the op vth at g12d12s0 under nominal steps of the kit's toxe, vth0 and voff draws, paired draw op vth at g12d12s0, nominal 749.8 mV, reference seed 5000 (chunk k at 5000 + k), run `swems switch-fit special_nfet_01v8 0.36/0.15`.

| bias | use | VGS, VDS, VSB (V) | kit SD (%) | share (/V) | switching set (%) | gate source alone (%) | bench set (%) | against signoff's Monte Carlo (%) |
|---|---|---|---|---|---|---|---|---|
| g6d2s0 | fit | 0.9, 0.3, 0 | 18.4 | +0.858 | -0.24 | -9.94 | no bench set | -4.71 |
| g6d6s0 | fit | 0.9, 0.9, 0 | 16.3 | +0.718 | -0.26 | -9.38 | no bench set | -2.34 |
| g6d12s0 | fit | 0.9, 1.8, 0 | 14.3 | +0.604 | -0.51 | -9.15 | no bench set | -3.18 |
| g8d2s0 | fit | 1.2, 0.3, 0 | 7.02 | +0.780 | +0.89 | -21.30 | no bench set | -1.23 |
| g8d6s0 | fit | 1.2, 0.9, 0 | 6.72 | +0.653 | +0.36 | -19.04 | no bench set | +1.26 |
| g8d12s0 | fit | 1.2, 1.8, 0 | 5.99 | +0.558 | +0.49 | -18.12 | no bench set | -1.78 |
| g10d2s0 | fit | 1.5, 0.3, 0 | 4.1 | +0.728 | -0.22 | -35.55 | no bench set | +0.28 |
| g10d6s0 | fit | 1.5, 0.9, 0 | 4.31 | +0.614 | -0.50 | -28.89 | no bench set | +0.82 |
| g10d12s0 | fit | 1.5, 1.8, 0 | 3.94 | +0.539 | -0.64 | -27.89 | no bench set | -2.51 |
| g12d2s0 | fit | 1.8, 0.3, 0 | 2.84 | +0.705 | +0.25 | -49.04 | no bench set | -2.66 |
| g12d6s0 | fit | 1.8, 0.9, 0 | 3.26 | +0.604 | +0.03 | -36.82 | no bench set | +4.60 |
| g12d12s0 | fit | 1.8, 1.8, 0 | 3.03 | +0.549 | +0.26 | -35.68 | no bench set | +0.13 |
| g8d6s2 | fit | 1.2, 0.9, 0.3 | 7.77 | +0.789 | +0.98 | -19.36 | no bench set | -1.32 |
| g10d4s2 | fit | 1.5, 0.6, 0.3 | 4.85 | +0.696 | -1.25 | -29.84 | no bench set | -1.79 |
| g6d4s4 | fit | 0.9, 0.6, 0.6 | 28.1 | +1.266 | -3.27 | -13.19 | no bench set | -6.27 |
| g8d6s4 | fit | 1.2, 0.9, 0.6 | 8.73 | +0.926 | +1.67 | -19.59 | no bench set | +3.29 |
| g9d9s0 | judged | 1.35, 1.35, 0 | 4.95 | +0.573 | -0.64 | -23.70 | no bench set | -3.01 |
| g11d3s0 | judged | 1.65, 0.45, 0 | 3.72 | +0.681 | +0.58 | -35.85 | no bench set | +2.52 |
| g7d3s3 | judged | 1.05, 0.45, 0.45 | 14.1 | +1.062 | +0.36 | -14.97 | no bench set | +2.08 |
| g9d8s3 | judged | 1.35, 1.2, 0.45 | 5.86 | +0.715 | +0.13 | -24.21 | no bench set | +0.01 |

## Runs

Commit 67d09d7, date 2026-12-20. The report was written by `python -m swems.report --signoff build/signoff/release/report.json --commit 67d09d7 --date 2026-12-20 --out reports/devices.md` from the records of these runs.

| run | command | seeds | record |
|---|---|---|---|
| fit of nfet_01v8 0.42/0.15 | `swems fit nfet_01v8 0.42/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_01v8_w0p42_l0p15.json |
| fit of nfet_01v8 0.64/0.15 | `swems fit nfet_01v8 0.64/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_01v8_w0p64_l0p15.json |
| fit of nfet_01v8 0.65/0.15 | `swems fit nfet_01v8 0.65/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_01v8_w0p65_l0p15.json |
| fit of nfet_01v8 0.84/0.15 | `swems fit nfet_01v8 0.84/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_01v8_w0p84_l0p15.json |
| fit of nfet_01v8 1/0.15 | `swems fit nfet_01v8 1/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_01v8_w1_l0p15.json |
| fit of nfet_01v8 1/0.5 | `swems fit nfet_01v8 1/0.5` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_01v8_w1_l0p5.json |
| fit of nfet_01v8_lvt 0.42/0.15 | `swems fit nfet_01v8_lvt 0.42/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_01v8_lvt_w0p42_l0p15.json |
| fit of nfet_01v8_lvt 0.7/0.15 | `swems fit nfet_01v8_lvt 0.7/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_01v8_lvt_w0p7_l0p15.json |
| fit of nfet_01v8_lvt 1/0.15 | `swems fit nfet_01v8_lvt 1/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_01v8_lvt_w1_l0p15.json |
| fit of nfet_01v8_lvt 1/0.5 | `swems fit nfet_01v8_lvt 1/0.5` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_01v8_lvt_w1_l0p5.json |
| fit of nfet_g5v0d10v5 0.42/0.5 | `swems fit nfet_g5v0d10v5 0.42/0.5` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_g5v0d10v5_w0p42_l0p5.json |
| fit of nfet_g5v0d10v5 0.7/0.5 | `swems fit nfet_g5v0d10v5 0.7/0.5` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_g5v0d10v5_w0p7_l0p5.json |
| fit of nfet_g5v0d10v5 1/0.5 | `swems fit nfet_g5v0d10v5 1/0.5` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_g5v0d10v5_w1_l0p5.json |
| fit of nfet_g5v0d10v5 2/1 | `swems fit nfet_g5v0d10v5 2/1` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/nfet_g5v0d10v5_w2_l1.json |
| fit of pfet_01v8 0.42/0.15 | `swems fit pfet_01v8 0.42/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/pfet_01v8_w0p42_l0p15.json |
| fit of pfet_01v8 0.7/0.15 | `swems fit pfet_01v8 0.7/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/pfet_01v8_w0p7_l0p15.json |
| fit of pfet_01v8 1/0.15 | `swems fit pfet_01v8 1/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/pfet_01v8_w1_l0p15.json |
| fit of pfet_01v8 1/0.5 | `swems fit pfet_01v8 1/0.5` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/pfet_01v8_w1_l0p5.json |
| fit of pfet_01v8_hvt 0.42/0.15 | `swems fit pfet_01v8_hvt 0.42/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/pfet_01v8_hvt_w0p42_l0p15.json |
| fit of pfet_01v8_hvt 0.64/0.15 | `swems fit pfet_01v8_hvt 0.64/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/pfet_01v8_hvt_w0p64_l0p15.json |
| fit of pfet_01v8_hvt 0.75/0.15 | `swems fit pfet_01v8_hvt 0.75/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/pfet_01v8_hvt_w0p75_l0p15.json |
| fit of pfet_01v8_hvt 1/0.15 | `swems fit pfet_01v8_hvt 1/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000 | build/runs/pfet_01v8_hvt_w1_l0p15.json |
| scaling law of nfet_01v8 | `swems law nfet_01v8` | none, it fits the card's entries | cards/nfet_01v8.toml |
| signoff | `signoff run signoff/release.toml`, verdict FAIL | signoff's own Monte Carlo seeds; the prediction's as `swems predict` sets them | build/signoff/release/report.json |
