# Written by tests/cases/report_flavours.py, made up for tests/test_report.py; its numbers come from no run.
flavour = "special_nfet_01v8"
kit = "sky130A"

[geometry.w0p36_l0p15]
w = 0.36
l = 0.15
vdd = 1.8
temp = 25.0
vgs = 0.732
sigma_l_nm = 3.0
sigma_vgs_mv = 30.0
sigma_id = 0.0
id_per_vgs = 0.2
sigma_vth_kit_mv = 25.0
a_vt_mv_um = 9.859
samples = 1000
reference_seed = 1000
draw_seed = 2000
draws = "paired"
evaluations = 14
sigma_id_used = false
sigma_id_reason = "two sources held every bench kept"
stage_one_note = "reached 10% on Av"
stage_two_note = "converged"
run = "swems fit special_nfet_01v8 0.36/0.15"
ngspice = "45"
kit_varies = "toxe,vth0,voff"
draw = "vth"
draw_sigma_mv = 9.512
accept_pct = 3.0
fit_benches = "cs_open,cs_10k,sf"
benches = "cs_100,cs_10k,cs_open,sf,ota5"

[geometry.w0p36_l0p15.left_out]
cg = "cg_gm +6.20%"

[geometry.w0p36_l0p15.stage_two_pct]
cs_100_gm = 5.01
cs_100_rout = -4.99
cs_100_av = 10.01
cs_10k_gm = 1.0
cs_10k_rout = -2.0
cs_10k_av = 1.5
cs_open_gm = -10.02
cs_open_rout = 3.0
cs_open_av = -0.5
sf_gm = 2.0
sf_rout = 2.5
sf_av = -1.0
cg_gm = 6.2
cg_rout = 1.0
cg_av = 1.0
