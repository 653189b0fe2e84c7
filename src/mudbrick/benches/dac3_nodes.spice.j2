* {{ core }} and {{ bias }} operating point: every node voltage with element 0 at +1, for doc/dac3/nodesets.py
* Rendered by mudbrick compile from src/mudbrick/benches/dac3_nodes.spice.j2
.param vdd={{ vdd }}
.param vcm={vdd/2}
.param vref={{ vref }}
.options klu reltol=1e-5

* SUPPLIES, REFERENCE AND LOADS
Vavdd avdd 0 {vdd}
Vref vref 0 {vref}
Vvcm vcm 0 {vcm}
Voutp outp 0 {vcm}
Voutn outn 0 {vcm}

{% set guesses = false %}
{% from "dac3_states.j2" import element_on %}
{% include "dac3_halves.spice.j2" %}

.control
{{ element_on(0) }}
op
let ip0_ua = 1e6*i(voutp)
print ip0_ua
set width = 200
print all > nodes.txt
.endc
.end
