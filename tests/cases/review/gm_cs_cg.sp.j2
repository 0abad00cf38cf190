* {{ title }}
.include models.spice
.temp 25
.param vdd=1.8
vdd vdd 0 {vdd}

* cs: gate AC, source grounded, drain shorted by 1 F
vg g 0 dc {{ vgs }} ac 1
vm_cs d_cs dm_cs 0
x_cs dm_cs g 0 0 sky130_fd_pr__nfet_01v8 w={{ w }} l={{ l }}
l_cs vdd d_cs 1e9
c_cs d_cs 0 1

* cg: gate AC at vcom, source on an ideal current source, drain shorted by 1 F
vcom gc 0 dc {{ vcom }} ac 1
{% for tag in ("open", "short") %}vm_{{ tag }} d_{{ tag }} dm_{{ tag }} 0
x_{{ tag }} dm_{{ tag }} gc s_{{ tag }} 0 sky130_fd_pr__nfet_01v8 w={{ w }} l={{ l }}
l_{{ tag }} vdd d_{{ tag }} 1e9
c_{{ tag }} d_{{ tag }} 0 1
i_{{ tag }} s_{{ tag }} 0 dc 1u
{% endfor %}
* source of the short copy at AC ground
cs_short s_short 0 1

.control
* cs drain current into both cg sources
op
let id_cs = i(vm_cs)
print id_cs
alter i_open dc = id_cs
alter i_short dc = id_cs

* cg operating point
op
let id_cg = i(vm_short)
let vs_cg = v(s_short)
let gm_op_cs = @m.x_cs.msky130_fd_pr__nfet_01v8[gm]
let gm_op_cg = @m.x_short.msky130_fd_pr__nfet_01v8[gm]
let gmbs_op_cg = @m.x_short.msky130_fd_pr__nfet_01v8[gmbs]
print id_cg vs_cg gm_op_cs gm_op_cg gmbs_op_cg

* gm: AC drain current of each copy
ac lin 1 1k 1k
let gm_cs = mag(i(vm_cs))
let gm_open = mag(i(vm_open))
let gm_short = mag(i(vm_short))
print gm_cs gm_open gm_short
.endc
.end
