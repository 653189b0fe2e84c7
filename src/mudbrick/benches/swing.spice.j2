* {{ core }} and {{ bias }} swing bench: each unit current with its output at vcm - 200 mV, vcm and vcm + 200 mV, one element at a time
* Rendered by mudbrick compile from src/mudbrick/benches/swing.spice.j2
.param vdd={{ vdd }}
.param vcm={vdd/2}
.param vref={{ vref }}
.options klu reltol=1e-5

* SUPPLIES, REFERENCE AND LOADS
* Both loads sit on vswing, which the sweep moves about vcm
Vavdd avdd 0 {vdd}
Vref vref 0 {vref}
Vvcm vcm 0 {vcm}
Vswing swing vcm dc 0
Voutp outp swing 0
Voutn outn swing 0

{% from "dac3_states.j2" import element_on, element_off %}
{% include "dac3_halves.spice.j2" %}

.control
* Points {{ swing_points | join(", ") }} V about vcm; the change is the greatest less the least current, over the
* current at vcm
set worst = 0
{% for element in range(elements) %}
* ELEMENT {{ element }} AT +1
{{ element_on(element) }}
dc vswing {{ swing_points[0] }} {{ swing_points[-1] }} {{ swing_step }}
let source = 1e6*i(voutp)
let sink = -1e6*i(voutn)
let p{{ element }}_change_pct = 100*(vecmax(source) - vecmin(source))/source[{{ centre }}]
let n{{ element }}_change_pct = 100*(vecmax(sink) - vecmin(sink))/sink[{{ centre }}]
{% for point in range(swing_points | length) %}
let ip{{ element }}_s{{ point }}_ua = source[{{ point }}]
let in{{ element }}_s{{ point }}_ua = sink[{{ point }}]
print ip{{ element }}_s{{ point }}_ua in{{ element }}_s{{ point }}_ua
{% endfor %}
print p{{ element }}_change_pct n{{ element }}_change_pct
let worst = max($worst, max(p{{ element }}_change_pct, n{{ element }}_change_pct))
set worst = "$&worst"
{{ element_off(element) }}
{% endfor %}
let change_pct = $worst
print change_pct
.endc
.end
