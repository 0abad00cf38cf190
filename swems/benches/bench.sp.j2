* {{ title }}
{{ models_line }}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
{% if seed is not none %}.option seed={{ seed }}
{% endif %}{% if temp is not none %}.temp {{ temp }}
{% endif %}.param vdd={{ bias.vdd }}
{% macro mos(name, drain, gate, source, body, part) -%}
{% if part.dvgs is not none %}vgs_{{ name }} gate_{{ name }} {{ gate }} dc {{ part.dvgs }}
{% endif %}{% if part.did is not none %}vi_{{ name }} {{ drain }} dt_{{ name }} 0
f_{{ name }} {{ drain }} {{ source }} vi_{{ name }} {{ part.did }}
{% endif %}x_{{ name }} {{ ("dt_" ~ name) if part.did is not none else drain }} {{ ("gate_" ~ name) if part.dvgs is not none else gate }} {{ source }} {{ body }} sky130_fd_pr__{{ part.flavour }} w={{ '%.10g' % part.w }} l={{ '%.10g' % part.l }}
{% endmacro %}
{% macro load(t, node) -%}
io_{{ t }} 0 {{ node }} dc 0 ac 0
cs_{{ t }} {{ node }} 0 1e-21
{% endmacro %}
{% macro feed(t, node) -%}
{% if bias.rail == "0" %}ib_{{ t }} {{ node }} 0 dc {{ bias.current }}{% else %}ib_{{ t }} vdd {{ node }} dc {{ bias.current }}{% endif %}
{% endmacro %}
vdd vdd 0 {vdd}
{% for c in copies %}{% set t = c.tag %}
* {{ t }}: {{ c.spec.text }}
{% if c.spec.kind in ("cs", "par") %}vin_{{ t }} g_{{ t }} 0 dc {{ bias.gate }} ac 1
vm_{{ t }} d_{{ t }} dm_{{ t }} 0
{% for part in c.parts %}{{ mos(t ~ "_" ~ loop.index0, "dm_" ~ t, "g_" ~ t, bias.rail, bias.rail, part) }}{% endfor %}l_{{ t }} {{ bias.far }} d_{{ t }} 1e9
{% if c.spec.rd is not none %}r_{{ t }} {{ bias.far }} d_{{ t }} {{ c.spec.rd }}
{% endif %}{{ load(t, "d_" ~ t) }}
{%- elif c.spec.kind == "sf" %}vin_{{ t }} g_{{ t }} 0 dc {{ bias.lifted }} ac 1
vm_{{ t }} {{ bias.far }} dm_{{ t }} 0
{{ mos(t ~ "_0", "dm_" ~ t, "g_" ~ t, "s_" ~ t, bias.rail, c.parts[0]) }}{{ feed(t, "s_" ~ t) }}
{{ load(t, "s_" ~ t) }}
{%- elif c.spec.kind == "cg" %}vin_{{ t }} g_{{ t }} 0 dc {{ bias.lifted }} ac 0
vsig_{{ t }} sig_{{ t }} 0 dc 0 ac 1
cc_{{ t }} sig_{{ t }} s_{{ t }} 1
{{ feed(t, "s_" ~ t) }}
vm_{{ t }} d_{{ t }} dm_{{ t }} 0
{{ mos(t ~ "_0", "dm_" ~ t, "g_" ~ t, "s_" ~ t, bias.rail, c.parts[0]) }}l_{{ t }} {{ bias.far }} d_{{ t }} 1e9
{{ load(t, "d_" ~ t) }}
{%- elif c.spec.kind == "ota5" %}vin_{{ t }} p_{{ t }} 0 dc {{ bias.vcm }} ac 1
{% if bias.rail == "0" %}itail_{{ t }} tail_{{ t }} 0 dc {{ bias.tail }}{% else %}itail_{{ t }} vdd tail_{{ t }} dc {{ bias.tail }}{% endif %}
{{ mos(t ~ "_0", "a_" ~ t, "p_" ~ t, "tail_" ~ t, bias.rail, c.parts[0]) }}{{ mos(t ~ "_1", "o_" ~ t, "n_" ~ t, "tail_" ~ t, bias.rail, c.parts[1]) }}{% if c.ideal %}* ideal mirror: diode side held at the input common mode, its current copied into the output
va_{{ t }} ma_{{ t }} a_{{ t }} 0
vma_{{ t }} ma_{{ t }} 0 dc {{ bias.vcm }}
fm_{{ t }} {{ bias.far }} o_{{ t }} va_{{ t }} 1
{% else %}{{ mos(t ~ "_2", "a_" ~ t, "a_" ~ t, bias.far, bias.far, c.mirror[0]) }}{{ mos(t ~ "_3", "o_" ~ t, "a_" ~ t, bias.far, bias.far, c.mirror[1]) }}{% endif %}vm_{{ t }} o_{{ t }} out_{{ t }} 0
* unity-gain follower at DC, inverting input at AC ground
lf_{{ t }} out_{{ t }} n_{{ t }} 1e9
cn_{{ t }} n_{{ t }} 0 1
{{ load(t, "out_" ~ t) }}
{%- endif %}{% endfor %}
.control
op
{% for c in copies if c.spec.kind == "ota5" %}let {{ c.tag }}_offset = v(out_{{ c.tag }}) - v(p_{{ c.tag }})
{% endfor %}{% for c in copies if c.spec.kind == "ota5" %}{% if loop.first %}print{% endif %} {{ c.tag }}_offset{% if loop.last %}
{% endif %}{% endfor %}{% if read_delvto %}{% for c in copies %}{% set t = c.tag %}{% for part in c.parts + c.mirror %}let {{ t }}_{{ draw }}{{ loop.index0 }} = @m.x_{{ t }}_{{ loop.index0 }}.msky130_fd_pr__{{ part.flavour }}[{{ draw }}]
{% endfor %}{% endfor %}{% for c in copies %}print{% for part in c.parts + c.mirror %} {{ c.tag }}_{{ draw }}{{ loop.index0 }}{% endfor %}
{% endfor %}{% endif %}
* Av: signal at the input, real load
ac lin 1 1k 1k
{% for c in copies %}let {{ c.tag }}_av = vm({{ {"sf": "s_", "ota5": "out_"}.get(c.spec.kind, "d_") ~ c.tag }})
{% endfor %}print{% for c in copies %} {{ c.tag }}_av{% endfor %}

* Rout: inputs at AC ground, 1 A into the output
{% for c in copies %}alter @{{ "vsig_" if c.spec.kind == "cg" else "vin_" }}{{ c.tag }}[acmag]=0
alter @io_{{ c.tag }}[acmag]=1
{% endfor %}ac lin 1 1k 1k
{% for c in copies %}let {{ c.tag }}_rout = vm({{ {"sf": "s_", "ota5": "out_"}.get(c.spec.kind, "d_") ~ c.tag }})
{% endfor %}print{% for c in copies %} {{ c.tag }}_rout{% endfor %}

* gm: signal at the gate, output shorted for AC by 1 F, DC bias unchanged
{% for c in copies %}alter @vin_{{ c.tag }}[acmag]=1
alter @io_{{ c.tag }}[acmag]=0
alter @cs_{{ c.tag }}[capacitance]=1
{% endfor %}ac lin 1 1k 1k
{% for c in copies %}let {{ c.tag }}_gm = mag(i(vm_{{ c.tag }}))
{% endfor %}print{% for c in copies %} {{ c.tag }}_gm{% endfor %}

.endc
.end
