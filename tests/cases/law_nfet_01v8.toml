# Made-up card for tests/test_law.py: its sigmas come from no fit, and k differs per width.
flavour = "nfet_01v8"
kit = "sky130A"

[geometry.w0p42_l0p15]
w = 0.42
l = 0.15
vgs = 0.8
sigma_l_nm = 0.31
sigma_vgs_mv = 57.66
sigma_id = 0.012
samples = 1000
reference_seed = 1000
draw_seed = 2000
draws = "paired"
benches = "cs_open,cs_10k,sf,cg,ota5"
run = "swems fit nfet_01v8 0.42/0.15"
ngspice = "45"

[geometry.w0p64_l0p15]
w = 0.64
l = 0.15
vgs = 0.8
sigma_l_nm = 0.26
sigma_vgs_mv = 32.44
sigma_id = 0.02
samples = 1000
reference_seed = 1000
draw_seed = 2000
draws = "paired"
benches = "cs_open,cs_10k,sf,cg,ota5"
run = "swems fit nfet_01v8 0.64/0.15"
ngspice = "45"

[geometry.w0p65_l0p15]
w = 0.65
l = 0.15
vgs = 0.8
sigma_l_nm = 0.24
sigma_vgs_mv = 31.23
sigma_id = 0.018
samples = 1000
reference_seed = 1000
draw_seed = 2000
draws = "paired"
benches = "cs_open,cs_10k,sf,ota5"
run = "swems fit nfet_01v8 0.65/0.15"
ngspice = "45"

[geometry.w0p84_l0p15]
w = 0.84
l = 0.15
vgs = 0.8
sigma_l_nm = 0.23
sigma_vgs_mv = 24.9
sigma_id = 0.022
samples = 1000
reference_seed = 1000
draw_seed = 2000
draws = "paired"
benches = "cs_open,cs_10k,cg,ota5"
run = "swems fit nfet_01v8 0.84/0.15"
ngspice = "45"

[geometry.w1_l0p15]
w = 1.0
l = 0.15
vgs = 0.8
sigma_l_nm = 0.21
sigma_vgs_mv = 20.62
sigma_id = 0.024
samples = 1000
reference_seed = 1000
draw_seed = 2000
draws = "paired"
benches = "cs_open,cs_10k,sf,cg,ota5"
run = "swems fit nfet_01v8 1/0.15"
ngspice = "45"

[geometry.w1_l0p5]
w = 1.0
l = 0.5
vgs = 0.8
sigma_l_nm = 0.15
sigma_vgs_mv = 7.3
sigma_id = 0.01
samples = 1000
reference_seed = 1000
draw_seed = 2000
draws = "paired"
benches = "cs_open,cs_10k,sf,cg,ota5"
run = "swems fit nfet_01v8 1/0.5"
ngspice = "45"
