* {{ title }}
.include models.spice
.temp 25
.param vdd=1.8
{{ cell_text }}
vdd vdd 0 {vdd}
vin in 0 pwl(0 {{ before }} 100p {{ before }} 200p {{ after }})
{% for c in copies %}x_{{ c.tag }} {{ pins.format(out="out_" ~ c.tag) }} sky130_fd_sc_hd__{{ cell }}{% if c.source is not none %} {{ c.source }}={{ c.dv }}{% endif %}
c_{{ c.tag }} out_{{ c.tag }} 0 5f
{% endfor %}{% if precharge %}.ic{% for c in copies %} v(out_{{ c.tag }})=0{% endfor %}
{% endif %}
.control
tran {{ step }} {{ stop }} 0 {{ step }}
{% for c in copies %}meas tran delay_{{ c.tag }} trig v(in) val=0.9 {{ edge }}=1 targ v(out_{{ c.tag }}) val=0.9 rise=1
{% endfor %}print {% for c in copies %}delay_{{ c.tag }} {% endfor %}

.endc
.end
