* {{ title }}
.include models.spice
.temp {{ temp }}
{% for row in rows %}
* {{ row.tag }}: gate {{ row.gate }} V, drain {{ row.drain }} V, source {{ row.source }} V, body {{ row.body }} V
vg_{{ row.tag }} g_{{ row.tag }} 0 dc {{ row.gate }}
vd_{{ row.tag }} d_{{ row.tag }} 0 dc {{ row.drain }}
vs_{{ row.tag }} s_{{ row.tag }} 0 dc {{ row.source }}
vb_{{ row.tag }} b_{{ row.tag }} 0 dc {{ row.body }}
{% for index in range(row.count) %}x_{{ row.tag }}_{{ index }} d_{{ row.tag }} g_{{ row.tag }} s_{{ row.tag }} b_{{ row.tag }} sky130_fd_pr__{{ flavour }} w={{ w }} l={{ l }}
{% endfor %}{% endfor %}
.control
op
{% for row in rows %}let id_{{ row.tag }} = abs(i(vd_{{ row.tag }}))
let is_{{ row.tag }} = abs(i(vs_{{ row.tag }}))
{% endfor %}print{% for row in rows %} id_{{ row.tag }} is_{{ row.tag }}{% endfor %}

.endc
.end
