* {{ title }}
{{ models_line }}
{% if seed is not none %}.option seed={{ seed }}
{% endif %}{% if temp is not none %}.temp {{ temp }}
{% endif %}.param vdd={{ vdd }}

vdd vdd 0 {vdd}
vg g 0 dc {{ vgs }} ac 1
{% for c in copies %}
* {{ c.tag }}: R_D {{ c.rd_text }}
{% if c.dvgs is not none %}vgs_{{ c.tag }} gate_{{ c.tag }} g dc {{ c.dvgs }}
{% endif %}vm_{{ c.tag }} d_{{ c.tag }} dm_{{ c.tag }} 0
{% if c.did is not none %}vi_{{ c.tag }} dm_{{ c.tag }} dt_{{ c.tag }} 0
f_{{ c.tag }} dm_{{ c.tag }} 0 vi_{{ c.tag }} {{ c.did }}
{% endif %}x_{{ c.tag }} {{ "dt_" if c.did is not none else "dm_" }}{{ c.tag }} {{ ("gate_" ~ c.tag) if c.dvgs is not none else "g" }} 0 0 sky130_fd_pr__{{ flavour }} w={{ w }} l={{ c.l }}
l_{{ c.tag }} vdd d_{{ c.tag }} 1e9
{% if c.rd is not none %}r_{{ c.tag }} vdd d_{{ c.tag }} {{ c.rd }}
{% endif %}io_{{ c.tag }} 0 d_{{ c.tag }} dc 0 ac 0
cs_{{ c.tag }} d_{{ c.tag }} 0 1e-21
{% endfor %}
.control
{% if read_delvto %}op
{% for c in copies %}let {{ c.tag }}_delvto = @m.x_{{ c.tag }}.msky130_fd_pr__{{ flavour }}[delvto]
{% endfor %}print {% for c in copies %}{{ c.tag }}_delvto {% endfor %}

{% endif %}* Av: signal at the gate, real load
ac lin 1 1k 1k
{% for c in copies %}let {{ c.tag }}_av = vm(d_{{ c.tag }})
{% endfor %}print {% for c in copies %}{{ c.tag }}_av {% endfor %}

* Rout: gate grounded for AC, 1 A into the drain
alter @vg[acmag]=0
{% for c in copies %}alter @io_{{ c.tag }}[acmag]=1
{% endfor %}ac lin 1 1k 1k
{% for c in copies %}let {{ c.tag }}_rout = vm(d_{{ c.tag }})
{% endfor %}print {% for c in copies %}{{ c.tag }}_rout {% endfor %}

* gm: drain shorted for AC by 1 F, DC bias unchanged
alter @vg[acmag]=1
{% for c in copies %}alter @io_{{ c.tag }}[acmag]=0
alter @cs_{{ c.tag }}[capacitance]=1
{% endfor %}ac lin 1 1k 1k
{% for c in copies %}let {{ c.tag }}_gm = mag(i(vm_{{ c.tag }}))
{% endfor %}print {% for c in copies %}{{ c.tag }}_gm {% endfor %}
.endc
.end
