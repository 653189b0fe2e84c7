* Steering switch drop at 3 uA, one pMOS and one nMOS switch, SKY130
* Runs as written at ss and 0 C from a folder holding the kit's spinit as .spiceinit. ngspice takes PDK_ROOT on
* the .lib line from the environment.
* switch_drop.py runs it at ss, tt and ff at 0 and 85 C. It rewrites the corner on the .lib line and the
* .temp line of a copy, so both must stay single lines in this form.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0

* PMOS SWITCH, source fed 3 uA, drain at VDD/2 + 200 mV
Vb b 0 1.8
Vg g 0 0
Vd d 0 1.1
Ip b s 3u
XM1 d g s b sky130_fd_pr__pfet_01v8 W=1 L=0.15

* NMOS SWITCH, source drawing 3 uA, drain at VDD/2 - 200 mV
Vgn gn 0 1.8
Vdn dn 0 0.7
In sn 0 3u
XM2 dn gn sn 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

.control
op
print v(s)-v(d) v(dn)-v(sn)
* Second estimate of the same drops: the current over the channel conductance at the operating point
print 3e-6/@m.xm1.msky130_fd_pr__pfet_01v8[gds] 3e-6/@m.xm2.msky130_fd_pr__nfet_01v8[gds]
.endc
.end
