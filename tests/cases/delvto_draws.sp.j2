* {{ title }}
.include models.spice
.option seed={{ seed }}
.temp 25
vdd vdd 0 1.8

{% for index in range(count) %}{% if polarity == "p" %}x{{ index }} 0 0 vdd vdd sky130_fd_pr__{{ flavour }} w={{ w }} l={{ l }}
{% else %}x{{ index }} vdd vdd 0 0 sky130_fd_pr__{{ flavour }} w={{ w }} l={{ l }}
{% endif %}{% endfor %}
.control
op
{% for index in range(count) %}let dv{{ index }} = @m.x{{ index }}.msky130_fd_pr__{{ flavour }}[delvto]
{% endfor %}print {% for index in range(count) %}dv{{ index }} {% endfor %}

.endc
.end
