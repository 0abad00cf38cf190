* one device with its switching sources, its drain and source named either way round
.include models.spice
{% from "switched.j2" import device %}
vg g 0 dc {{ volts.gate }}
vd d 0 dc {{ volts.drain }}
vs s 0 dc {{ volts.source }}
vb b 0 dc {{ volts.body }}
{% if swapped %}vt s ds 0
{{ device("m", "ds", "g", "d", "b", part) }}
{% else %}vt d dd 0
{{ device("m", "dd", "g", "s", "b", part) }}
{% endif %}
.control
op
let total = abs(i(vt))
let device = abs(i(vi_m))
print total device
.endc
.end
