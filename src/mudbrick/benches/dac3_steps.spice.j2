* {{ cell }} step bench: each element stepped 0 to +1 to -1 to 0 in turn, clk period {{ period_ns }} ns
* Rendered by mudbrick compile from src/mudbrick/benches/dac3_steps.spice.j2
.param vdd={{ vdd }}
.param vcm={vdd/2}
.param vref={{ vref }}
.options method=gear klu

* SUPPLIES, REFERENCE AND LOADS
* The loads are the loop filter's virtual grounds, held at vcm
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vref vref 0 {vref}
Vvcm vcm 0 {vcm}
Voutp outp 0 {vcm}
Voutn outn 0 {vcm}

* CLOCK AND CODES
* clk rises at {{ half_ns }} ns plus whole periods. A code changes {{ lag_ns }} ns after a rising edge, while
* the latches hold, and reaches the element at the next falling edge.
Vclk clk 0 pulse(0 {vdd} {{ half_ns }}n {{ edge_ns }}n {{ edge_ns }}n {{ high_ns }}n {{ period_ns }}n)
{% for net, points in codes.items() %}
V{{ net }} {{ net }} 0 pwl({{ points }})
{% endfor %}

Xdut avdd 0 dvdd 0 vref vcm clk {% for element in range(elements) %}p{{ element }} {% endfor %}{% for element in range(elements) %}n{{ element }} {% endfor %}outp outn {{ cell }}

.control
tran 1n {{ stop_ns }}n
* Current from the DAC into each load: it enters the source's positive node
let iop = i(voutp)
let ion = i(voutn)
{% for step in steps %}
* {{ step.name }}: element {{ step.element }} from {{ step.before }} to {{ step.after }}, code at {{ step.code_ns }} ns
meas tran {{ step.name }}_p0 avg iop from={{ step.code_ns - 60 }}n to={{ step.code_ns - 10 }}n
meas tran {{ step.name }}_p1 avg iop from={{ step.next_ns - 60 }}n to={{ step.next_ns - 10 }}n
meas tran {{ step.name }}_n0 avg ion from={{ step.code_ns - 60 }}n to={{ step.code_ns - 10 }}n
meas tran {{ step.name }}_n1 avg ion from={{ step.next_ns - 60 }}n to={{ step.next_ns - 10 }}n
let {{ step.name }}_pm = ({{ step.name }}_p0 + {{ step.name }}_p1)/2
let {{ step.name }}_nm = ({{ step.name }}_n0 + {{ step.name }}_n1)/2
meas tran {{ step.name }}_pt when iop=$&{{ step.name }}_pm td={{ step.code_ns }}n
meas tran {{ step.name }}_nt when ion=$&{{ step.name }}_nm td={{ step.code_ns }}n
let {{ step.name }}_p_ns = 1e9*{{ step.name }}_pt - {{ step.edge_ns }}
let {{ step.name }}_n_ns = 1e9*{{ step.name }}_nt - {{ step.edge_ns }}
let {{ step.name }}_p_ua = 1e6*({{ step.name }}_p1 - {{ step.name }}_p0)
let {{ step.name }}_n_ua = 1e6*({{ step.name }}_n1 - {{ step.name }}_n0)
print {{ step.name }}_p_ns {{ step.name }}_n_ns {{ step.name }}_p_ua {{ step.name }}_n_ua
{% endfor %}
{% for element in range(elements) %}
* Cascode drains of element {{ element }} through its three changes, against where they sit at the first
meas tran pcas{{ element }}_base avg v(xdut.core_pcas{{ element }}) from={{ windows[element][0] - 60 }}n to={{ windows[element][0] - 10 }}n
meas tran pcas{{ element }}_top max v(xdut.core_pcas{{ element }}) from={{ windows[element][0] }}n to={{ windows[element][1] }}n
meas tran ncas{{ element }}_base avg v(xdut.core_ncas{{ element }}) from={{ windows[element][0] - 60 }}n to={{ windows[element][0] - 10 }}n
meas tran ncas{{ element }}_low min v(xdut.core_ncas{{ element }}) from={{ windows[element][0] }}n to={{ windows[element][1] }}n
let pcas{{ element }}_rise_mv = 1e3*(pcas{{ element }}_top - pcas{{ element }}_base)
let ncas{{ element }}_fall_mv = 1e3*(ncas{{ element }}_base - ncas{{ element }}_low)
print pcas{{ element }}_rise_mv ncas{{ element }}_fall_mv
* The lowest of the three pMOS gates at its highest, and the highest nMOS gate at its lowest: a side is all off
* only if the first rises to about 0.9 V or the second falls to about 0.9 V
let pl{{ element }} = (v(xdut.swpp{{ element }}) + v(xdut.swpn{{ element }}) - abs(v(xdut.swpp{{ element }}) - v(xdut.swpn{{ element }})))/2
let plow{{ element }} = (pl{{ element }} + v(xdut.swpc{{ element }}) - abs(pl{{ element }} - v(xdut.swpc{{ element }})))/2
let nh{{ element }} = (v(xdut.swnp{{ element }}) + v(xdut.swnn{{ element }}) + abs(v(xdut.swnp{{ element }}) - v(xdut.swnn{{ element }})))/2
let nhigh{{ element }} = (nh{{ element }} + v(xdut.swnc{{ element }}) + abs(nh{{ element }} - v(xdut.swnc{{ element }})))/2
meas tran p{{ element }}_gate_v max plow{{ element }} from={{ windows[element][0] }}n to={{ windows[element][1] }}n
meas tran n{{ element }}_gate_v min nhigh{{ element }} from={{ windows[element][0] }}n to={{ windows[element][1] }}n
print p{{ element }}_gate_v n{{ element }}_gate_v
{% endfor %}
* Peak-to-peak of the cascode gate lines that every element shares, over all the changes
meas tran vcp_top max v(xdut.vcp) from={{ windows[0][0] }}n to={{ windows[-1][1] }}n
meas tran vcp_low min v(xdut.vcp) from={{ windows[0][0] }}n to={{ windows[-1][1] }}n
meas tran vcn_top max v(xdut.vcn) from={{ windows[0][0] }}n to={{ windows[-1][1] }}n
meas tran vcn_low min v(xdut.vcn) from={{ windows[0][0] }}n to={{ windows[-1][1] }}n
let vcp_swing_mv = 1e3*(vcp_top - vcp_low)
let vcn_swing_mv = 1e3*(vcn_top - vcn_low)
print vcp_swing_mv vcn_swing_mv
.endc
.end
