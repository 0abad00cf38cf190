* {{ title }}
.include models.spice
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.temp 25
.param vdd={{ vdd }}
vdd vdd 0 {vdd}
{% for gate, w, l in devices %}{% set i = loop.index0 %}{% if polarity == "p" %}* pfet, source and bulk at the supply
vg{{ i }} g{{ i }} 0 dc {{ "%.6f" % (vdd - gate) }}
vm{{ i }} d{{ i }} 0 0
x{{ i }} d{{ i }} g{{ i }} vdd vdd sky130_fd_pr__{{ flavour }} w={{ "%.6g" % w }} l={{ "%.6g" % l }}
{% else %}* nfet, source and bulk at ground
vg{{ i }} g{{ i }} 0 dc {{ "%.6f" % gate }}
vm{{ i }} vdd d{{ i }} 0
x{{ i }} d{{ i }} g{{ i }} 0 0 sky130_fd_pr__{{ flavour }} w={{ "%.6g" % w }} l={{ "%.6g" % l }}
{% endif %}{% endfor %}
.control
op
{% for device in devices %}let id{{ loop.index0 }} = i(vm{{ loop.index0 }})
{% endfor %}print{% for device in devices %} id{{ loop.index0 }}{% endfor %}

.endc
.end
