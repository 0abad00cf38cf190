# Made up for tests/test_report.py: written for the test, its sigmas come from no fit.
flavour = "nfet_01v8"
kit = "sky130A"

[geometry.w1_l0p15]
w = 1.0
l = 0.15
vdd = 1.8
temp = 25.0
vgs = 0.834
sigma_l_nm = 5.0
sigma_vgs_mv = 40.0
sigma_id = 0.0
sigma_vth_kit_mv = 20.41
a_vt_mv_um = 21.91
samples = 1000
reference_seed = 1000
draw_seed = 2000
draws = "paired"
evaluations = 12
sigma_id_used = false
sigma_id_reason = "two sources held every bench"
stage_one_note = "reached 10% on Av"
stage_two_note = "converged"
run = "swems fit nfet_01v8 1/0.15"
ngspice = "45"
accept_pct = 3.5
fit_benches = "cs_open,cs_10k"
benches = "cs_100,cs_10k,cs_open"

[geometry.w1_l0p15.left_out]
sf = "sf_rout +40.00%"

[geometry.w1_l0p15.stage_two_pct]
cs_100_gm = 1.0
cs_100_rout = 1.0
cs_100_av = -3.0
cs_10k_gm = 1.0
cs_10k_rout = 1.0
cs_10k_av = 1.0
cs_open_gm = 1.0
cs_open_rout = 1.0
cs_open_av = 1.0
sf_gm = 1.0
sf_rout = 40.0
sf_av = 1.0
