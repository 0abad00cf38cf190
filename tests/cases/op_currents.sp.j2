* {{ title }}
{{ models_line }}
{% if seed is not none %}.option seed={{ seed }}
{% endif %}.temp 25
vd d 0 1.8
vg g 0 dc 0.9
{% for l in lengths %}
vm{{ loop.index0 }} d d{{ loop.index0 }} 0
x{{ loop.index0 }} d{{ loop.index0 }} g 0 0 sky130_fd_pr__nfet_01v8 w=1 l={{ "%.4f" % l }}
{% endfor %}
.control
op
{% for l in lengths %}let id{{ loop.index0 }} = i(vm{{ loop.index0 }})
let dv{{ loop.index0 }} = @m.x{{ loop.index0 }}.msky130_fd_pr__nfet_01v8[delvto]
{% endfor %}print {% for l in lengths %}id{{ loop.index0 }} dv{{ loop.index0 }} {% endfor %}

.endc
.end
