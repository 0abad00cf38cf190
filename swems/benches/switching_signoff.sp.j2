* {{ title }}
{{ models_line }}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
{% if stepped %}{% for group in groups %}{% set p = group.prefix.rstrip('_') %}{% set first = group.biases[0] %}
* {{ group.label }}, one copy stepped through every bias
vg_{{ p }} g_{{ p }} 0 dc {{ first.nodes.gate }}
vd_{{ p }} d_{{ p }} 0 dc {{ first.nodes.drain }}
vs_{{ p }} s_{{ p }} 0 dc {{ first.nodes.source }}
vb_{{ p }} b_{{ p }} 0 dc {{ first.nodes.body }}
x_{{ p }} d_{{ p }} g_{{ p }} s_{{ p }} b_{{ p }} sky130_fd_pr__{{ group.flavour }} w={{ group.w }} l={{ group.l }}
{% endfor %}
.control
{% for index in range(groups[0].biases | length) %}{% for group in groups %}{% set p = group.prefix.rstrip('_') %}{% set bias = group.biases[index] %}alter vg_{{ p }} dc = {{ bias.nodes.gate }}
alter vd_{{ p }} dc = {{ bias.nodes.drain }}
alter vs_{{ p }} dc = {{ bias.nodes.source }}
alter vb_{{ p }} dc = {{ bias.nodes.body }}
{% endfor %}op
{% for group in groups %}let {{ group.prefix }}id_{{ group.biases[index].name }} = abs(i(vd_{{ group.prefix.rstrip('_') }}))
{% endfor %}print{% for group in groups %} {{ group.prefix }}id_{{ group.biases[index].name }}{% endfor %}

{% endfor %}.endc
.end
{% else %}{% for group in groups %}{% for bias in group.biases %}
* {{ group.label }} at {{ bias.text }}
vg_{{ group.prefix }}{{ bias.name }} g_{{ group.prefix }}{{ bias.name }} 0 dc {{ bias.nodes.gate }}
vd_{{ group.prefix }}{{ bias.name }} d_{{ group.prefix }}{{ bias.name }} 0 dc {{ bias.nodes.drain }}
vs_{{ group.prefix }}{{ bias.name }} s_{{ group.prefix }}{{ bias.name }} 0 dc {{ bias.nodes.source }}
vb_{{ group.prefix }}{{ bias.name }} b_{{ group.prefix }}{{ bias.name }} 0 dc {{ bias.nodes.body }}
x_{{ group.prefix }}{{ bias.name }} d_{{ group.prefix }}{{ bias.name }} g_{{ group.prefix }}{{ bias.name }} s_{{ group.prefix }}{{ bias.name }} b_{{ group.prefix }}{{ bias.name }} sky130_fd_pr__{{ group.flavour }} w={{ group.w }} l={{ group.l }}
{% endfor %}{% endfor %}
.control
op
{% for group in groups %}{% for bias in group.biases %}let {{ group.prefix }}id_{{ bias.name }} = abs(i(vd_{{ group.prefix }}{{ bias.name }}))
{% endfor %}print{% for bias in group.biases %} {{ group.prefix }}id_{{ bias.name }}{% endfor %}

{% endfor %}.endc
.end
{% endif %}
