* {{ cell }} mismatch check: the {{ 2 * elements }} unit currents from one operating point for each element at +1, through the latches
* Rendered by mudbrick compile from src/mudbrick/benches/mismatch_dac3.spice.j2
.param vdd={{ vdd }}
.param vcm={vdd/2}
.param vref={{ vref }}
.options klu

* SUPPLIES, REFERENCE AND LOADS
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vref vref 0 {vref}
Vvcm vcm 0 {vcm}
Voutp outp 0 {vcm}
Voutn outn 0 {vcm}

* CLOCK AND CODES
* clk is held low, so the latches are transparent. Each code bit follows dvdd with a gain of 0 or 1.
Vclk clk 0 0
{% for element in range(elements) %}
Ep{{ element }} p{{ element }} 0 dvdd 0 0
En{{ element }} n{{ element }} 0 dvdd 0 0
{% endfor %}

{% include "dac3_dut.spice.j2" %}

.control
{% for element in range(elements) %}
alter @ep{{ element }}[gain] = 1
op
let ip{{ element }}_ua = 1e6*i(voutp)
let in{{ element }}_ua = -1e6*i(voutn)
print ip{{ element }}_ua in{{ element }}_ua
alter @ep{{ element }}[gain] = 0
{% endfor %}
.endc
.end
