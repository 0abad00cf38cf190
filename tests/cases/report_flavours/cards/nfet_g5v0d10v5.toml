# Written by tests/cases/report_flavours.py, made up for tests/test_report.py; its numbers come from no run.
flavour = "nfet_g5v0d10v5"
kit = "sky130A"

[geometry.w1_l0p5]
w = 1.0
l = 0.5
vdd = 5.0
temp = 25.0
vgs = 1.42
sigma_l_nm = 3.0
sigma_vgs_mv = 30.0
sigma_id = 0.0
id_per_vgs = 0.2
sigma_vth_kit_mv = 8.0
a_vt_mv_um = 30.0
samples = 1000
reference_seed = 1000
draw_seed = 2000
draws = "paired"
evaluations = 14
sigma_id_used = false
sigma_id_reason = "two sources held every bench kept"
stage_one_note = "reached 10% on Av"
stage_two_note = "converged"
run = "swems fit nfet_g5v0d10v5 1/0.5"
ngspice = "45"
kit_varies = "delvto"
draw = "delvto"
nominal_delvto_mv = 0.0
accept_pct = 3.5
fit_benches = "cs_open,cs_10k,sf,cg"
benches = "cs_100,cs_10k,cs_open,sf,cg,ota5"

[geometry.w1_l0p5.left_out]

[geometry.w1_l0p5.stage_two_pct]
cs_100_gm = 1.0
cs_100_rout = 1.0
cs_100_av = 1.0
cs_10k_gm = 1.0
cs_10k_rout = 1.0
cs_10k_av = 1.0
cs_open_gm = 1.0
cs_open_rout = 1.0
cs_open_av = 1.0
sf_gm = 1.0
sf_rout = 1.0
sf_av = 1.0
cg_gm = 1.0
cg_rout = 1.0
cg_av = 1.0
