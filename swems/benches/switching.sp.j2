* {{ title }}
{{ models_line }}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
{% if seed is not none %}.option seed={{ seed }}
{% endif %}{% if temp is not none %}.temp {{ temp }}
{% endif %}{% from "switched.j2" import device %}
* every copy sits on the same four terminals, and the control block steps them through the biases
vg ng 0 dc {{ biases[0].nodes.gate }}
vd nd 0 dc {{ biases[0].nodes.drain }}
vs ns 0 dc {{ biases[0].nodes.source }}
vb nb 0 dc {{ biases[0].nodes.body }}
{% for c in copies %}vt_{{ c.tag }} nd d_{{ c.tag }} 0
{{ device(c.tag, "d_" ~ c.tag, "ng", "ns", "nb", c) }}
{% endfor %}
.control
{% for bias in biases %}* {{ bias.name }}
alter vg dc = {{ bias.nodes.gate }}
alter vd dc = {{ bias.nodes.drain }}
alter vs dc = {{ bias.nodes.source }}
alter vb dc = {{ bias.nodes.body }}
op
{% for c in copies %}let {{ bias.name }}_{{ c.tag }} = abs(i(vt_{{ c.tag }}))
{% endfor %}print{% for c in copies %} {{ bias.name }}_{{ c.tag }}{% endfor %}

{% if draw is not none and bias.name == draw_bias %}{% for c in copies %}let {{ draw }}_{{ c.tag }} = @m.x_{{ c.tag }}.msky130_fd_pr__{{ c.flavour }}[{{ draw }}]
{% endfor %}print{% for c in copies %} {{ draw }}_{{ c.tag }}{% endfor %}

{% endif %}{% endfor %}.endc
.end
