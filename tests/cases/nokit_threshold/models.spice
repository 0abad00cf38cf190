* made-up subcircuits for the threshold reader tests
* Each has one model card, which holds W from 0.5 to 2 um and L from 0.15 to 0.5 um.

* well formed
.subckt sky130_fd_pr__nokit_good d g s b
.param l=1 w=1 mult=1
msky130_fd_pr__nokit_good d g s b sky130_fd_pr__nokit_good__model l={l} w={w}
.model sky130_fd_pr__nokit_good__model.0 nmos
+ lmin = 1.5e-07 lmax = 5.0e-07 wmin = 5.0e-07 wmax = 2.0e-06
+ toxe = 4.1e-09
+ vth0 = {0.45+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(nokit_slope/sqrt(l*w*mult))} lvth0 = 1e-08
.ends sky130_fd_pr__nokit_good

* vth0 missing, only lvth0
.subckt sky130_fd_pr__nokit_missing d g s b
.param l=1 w=1 mult=1
msky130_fd_pr__nokit_missing d g s b sky130_fd_pr__nokit_missing__model l={l} w={w}
.model sky130_fd_pr__nokit_missing__model.0 nmos
+ lmin = 1.5e-07 lmax = 5.0e-07 wmin = 5.0e-07 wmax = 2.0e-06
+ toxe = {4.1e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.1e-09*nokit_slope/sqrt(l*w*mult))}
+ lvth0 = {1e-08+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(nokit_slope/sqrt(l*w*mult))}
.ends sky130_fd_pr__nokit_missing

* vth0 a plain number
.subckt sky130_fd_pr__nokit_plain d g s b
.param l=1 w=1 mult=1
msky130_fd_pr__nokit_plain d g s b sky130_fd_pr__nokit_plain__model l={l} w={w}
.model sky130_fd_pr__nokit_plain__model.0 nmos
+ lmin = 1.5e-07 lmax = 5.0e-07 wmin = 5.0e-07 wmax = 2.0e-06
+ toxe = {4.1e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.1e-09*nokit_slope/sqrt(l*w*mult))}
+ vth0 = 0.45
.ends sky130_fd_pr__nokit_plain

* vth0 draws without the mismatch switch
.subckt sky130_fd_pr__nokit_unswitched d g s b
.param l=1 w=1 mult=1
msky130_fd_pr__nokit_unswitched d g s b sky130_fd_pr__nokit_unswitched__model l={l} w={w}
.model sky130_fd_pr__nokit_unswitched__model.0 nmos
+ lmin = 1.5e-07 lmax = 5.0e-07 wmin = 5.0e-07 wmax = 2.0e-06
+ toxe = {4.1e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.1e-09*nokit_slope/sqrt(l*w*mult))}
+ vth0 = {0.45+AGAUSS(0,1.0,1)*(nokit_slope/sqrt(l*w*mult))}
.ends sky130_fd_pr__nokit_unswitched

* vth0 with an unclosed parenthesis
.subckt sky130_fd_pr__nokit_garbled d g s b
.param l=1 w=1 mult=1
msky130_fd_pr__nokit_garbled d g s b sky130_fd_pr__nokit_garbled__model l={l} w={w}
.model sky130_fd_pr__nokit_garbled__model.0 nmos
+ lmin = 1.5e-07 lmax = 5.0e-07 wmin = 5.0e-07 wmax = 2.0e-06
+ vth0 = {0.45+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(nokit_slope/sqrt(l*w*mult)}
.ends sky130_fd_pr__nokit_garbled

* vth0 slope that no file defines
.subckt sky130_fd_pr__nokit_undefined d g s b
.param l=1 w=1 mult=1
msky130_fd_pr__nokit_undefined d g s b sky130_fd_pr__nokit_undefined__model l={l} w={w}
.model sky130_fd_pr__nokit_undefined__model.0 nmos
+ lmin = 1.5e-07 lmax = 5.0e-07 wmin = 5.0e-07 wmax = 2.0e-06
+ vth0 = {0.45+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(nokit_undefined_slope/sqrt(l*w*mult))}
.ends sky130_fd_pr__nokit_undefined

* nothing drawn at all
.subckt sky130_fd_pr__nokit_fixed d g s b
.param l=1 w=1 mult=1
msky130_fd_pr__nokit_fixed d g s b sky130_fd_pr__nokit_fixed__model l={l} w={w}
.model sky130_fd_pr__nokit_fixed__model.0 nmos
+ lmin = 1.5e-07 lmax = 5.0e-07 wmin = 5.0e-07 wmax = 2.0e-06
+ toxe = 4.1e-09
+ vth0 = {0.45}
.ends sky130_fd_pr__nokit_fixed
