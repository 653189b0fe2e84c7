* GENERATOR AND CORE
* At DC the latch strip only holds each switch gate at a rail, so the gates are driven at the rails here and the
* strip is left out (doc/dac3.rst, Specification benches).
Xbias avdd 0 vref vbp vcp vbn vcn {{ bias }}
Xcore avdd 0 vbp vcp vbn vcn vcm {% for gate in gates %}{{ gate }} {% endfor %}outp outn {{ core }}

* SWITCH GATES, EVERY ELEMENT AT 0
* Each gate follows avdd with a gain of 0 or 1
{% for element in range(elements) %}
Eswpp{{ element }} swpp{{ element }} 0 avdd 0 1
Eswpn{{ element }} swpn{{ element }} 0 avdd 0 1
Eswpc{{ element }} swpc{{ element }} 0 avdd 0 0
Eswnp{{ element }} swnp{{ element }} 0 avdd 0 0
Eswnn{{ element }} swnn{{ element }} 0 avdd 0 0
Eswnc{{ element }} swnc{{ element }} 0 avdd 0 1
{% endfor %}

{% if guesses | default(true) %}
* STARTING GUESSES
* Newton alone cycles on the reference loop of the generator and on the source chains, and every operating point
* would fall back to gmin stepping (about 750 iterations). These guesses from one operating point take it there in
* about 20 at any corner; they move no result.
{% include "dac3_nodesets.spice" %}
{% endif %}
