* {{ title }}
.include models.spice
.temp {{ temp }}
.param vdd={{ vdd }}
vdd vdd 0 {vdd}
{% for volts in gates %}
{% if polarity == "p" %}vg{{ loop.index0 }} g{{ loop.index0 }} 0 dc {{ "%.4f" % (vdd_value - volts) }}
vs{{ loop.index0 }} d{{ loop.index0 }} 0 0
x{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} vdd vdd sky130_fd_pr__{{ flavour }} w={{ w }} l={{ l }}
{% else %}vg{{ loop.index0 }} g{{ loop.index0 }} 0 dc {{ "%.4f" % volts }}
vs{{ loop.index0 }} vdd d{{ loop.index0 }} 0
x{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} 0 0 sky130_fd_pr__{{ flavour }} w={{ w }} l={{ l }}
{% endif %}{% endfor %}
.control
op
{% for volts in gates %}let id{{ loop.index0 }} = i(vs{{ loop.index0 }})
{% endfor %}print {% for volts in gates %}id{{ loop.index0 }} {% endfor %}

.endc
.end
