* {{ title }}
{{ models_line }}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
{% if temp is not none %}.temp {{ temp }}
{% endif %}.param vdd={{ vdd }}

{{ subcircuit }}

vdd vdd 0 {vdd}
{% for row in rows %}x_{{ row.tag }} {{ row.nodes }} {{ name }}
{% for line in row.extra %}{{ line }}
{% endfor %}{% endfor %}
.control
op
{% for row in rows %}{% for output in row.outputs %}let {{ row.tag }}_{{ output.lower() }} = v({{ output.lower() }}_{{ row.tag }})
{% endfor %}{% endfor %}print{% for row in rows %}{% for output in row.outputs %} {{ row.tag }}_{{ output.lower() }}{% endfor %}{% endfor %}

.endc
.end
