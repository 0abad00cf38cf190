* {{ title }}
.include models.spice
.temp {{ temp }}
.param vdd={{ vdd }}

vdd vdd 0 {vdd}
{% if polarity == "p" %}* pfet on, source and bulk at the supply
x1 0 0 vdd vdd sky130_fd_pr__{{ flavour }} w={{ w }} l={{ l }}
{% else %}* nfet on, source and bulk at ground
x1 vdd vdd 0 0 sky130_fd_pr__{{ flavour }} w={{ w }} l={{ l }}
{% endif %}
.control
op
let {{ measure }} = @m.x1.msky130_fd_pr__{{ flavour }}[delvto]
print {{ measure }}
.endc
.end
