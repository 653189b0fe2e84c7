* {{ core }} and {{ bias }} mismatch bench: the {{ 2 * elements }} unit currents of one sample, each element in turn at +1
* Rendered by mudbrick compile from src/mudbrick/benches/mismatch.spice.j2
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

{% from "dac3_states.j2" import element_on, element_off %}
{% include "dac3_halves.spice.j2" %}

.control
* ONE ELEMENT AT +1, THE OTHERS AT 0
* outp then carries that element's source unit and outn its sink unit
{% for element in range(elements) %}
{{ element_on(element) }}
op
let ip{{ element }}_ua = 1e6*i(voutp)
let in{{ element }}_ua = -1e6*i(voutn)
print ip{{ element }}_ua in{{ element }}_ua
{{ element_off(element) }}
{% endfor %}

* SPREAD WITHIN EACH POLARITY
* The k-th op of the run makes plot opk. Its currents are read from there by name, because a variable would keep
* only six digits. Deviations are taken about each polarity's own mean; the pooled sigma has {{ 2 * elements - 2 }}
* degrees of freedom.
let source = vector({{ elements }})
let sink = vector({{ elements }})
{% for element in range(elements) %}
let source[{{ element }}] = op{{ element + 1 }}.ip{{ element }}_ua
let sink[{{ element }}] = op{{ element + 1 }}.in{{ element }}_ua
{% endfor %}
let dp = source/mean(source) - 1
let dn = sink/mean(sink) - 1
let ip_sigma_pct = 100*sqrt({{ elements }}*mean(dp*dp)/{{ elements - 1 }})
let in_sigma_pct = 100*sqrt({{ elements }}*mean(dn*dn)/{{ elements - 1 }})
let unit_sigma_pct = 100*sqrt({{ elements }}*(mean(dp*dp) + mean(dn*dn))/{{ 2 * elements - 2 }})
let ip_mean_ua = mean(source)
let in_mean_ua = mean(sink)
print ip_mean_ua in_mean_ua ip_sigma_pct in_sigma_pct unit_sigma_pct
.endc
.end
