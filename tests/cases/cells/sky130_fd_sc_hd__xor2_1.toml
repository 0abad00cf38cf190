# Two-input XOR, whose A to X arc with B high starts every output-rise deck of its 21 copies through ngspice's
# transient operating point (ngspice 45): a test case of the start checks that such a run must pass.
cell = "sky130_fd_sc_hd__xor2_1"

[pins.A]
direction = "input"

[pins.B]
direction = "input"

[pins.X]
direction = "output"
function = "(A^B)"

[pg_pins]
VPWR = "primary_power"
VGND = "primary_ground"
VPB = "nwell"
VNB = "pwell"

# index_1: input slew from 20 to 80% in ns; index_2: load in pF, up to the max_capacitance of X
[grid]
index_1 = [0.01, 0.035, 0.122, 0.429, 1.5]
index_2 = [0.0005, 0.00176, 0.0062, 0.0218, 0.076914]

[validation]
grid_point = [0.122, 0.0062]
off_grid = [0.0531, 0.00268]
last_interval = [1.22, 0.0623]

[[arc]]
pin = "X"
related_pin = "A"
timing_sense = "non_unate"
timing_type = "combinational"
when = "!B"

[[arc]]
pin = "X"
related_pin = "A"
timing_sense = "non_unate"
timing_type = "combinational"
when = "B"

[[arc]]
pin = "X"
related_pin = "B"
timing_sense = "non_unate"
timing_type = "combinational"
when = "!A"

[[arc]]
pin = "X"
related_pin = "B"
timing_sense = "non_unate"
timing_type = "combinational"
when = "A"
