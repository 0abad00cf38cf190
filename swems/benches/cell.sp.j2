* {{ title }}
{{ models_line }}
.option reltol={{ reltol }} abstol=1e-15 vntol=1e-9{% if trtol %} trtol={{ trtol }}{% endif %}
{% if temp is not none %}.temp {{ temp }}
{% endif %}.param vdd={{ vdd }}

{% for text in subcircuits %}{{ text }}

{% endfor %}vdd vdd 0 {vdd}
{% for c in copies %}
* {{ c.text }}
v_{{ c.tag }} in_{{ c.tag }} 0 pwl({{ c.pwl }})
x_{{ c.tag }} {{ c.nodes }} {{ c.subcircuit }}
c_{{ c.tag }} out_{{ c.tag }} 0 {{ c.load }}
{% for line in c.extra %}{{ line }}
{% endfor %}{% endfor %}
.control
tran {{ step }} {{ stop }}
{% for c in copies %}{% for m in c.measures %}{{ m if m.startswith("let ") else "meas tran " ~ m }}
{% endfor %}{% endfor %}print{% for c in copies %}{% for name in c.names %} {{ name }}{% endfor %}{% endfor %}

.endc
.end
