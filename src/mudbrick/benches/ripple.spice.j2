* {{ cell }} ripple bench: 10 mV of {{ ripple_mhz }} MHz on avdd and dvdd, clk at {{ clock_mhz }} MHz, code all +1
* Rendered by mudbrick compile from src/mudbrick/benches/ripple.spice.j2
.param vdd={{ vdd }}
.param vcm={vdd/2}
.param vref={{ vref }}
.options klu method=gear reltol={{ reltol }}

* SUPPLIES, REFERENCE AND LOADS
Vsupply supply 0 dc {vdd} sin({vdd} 0.01 {{ ripple_mhz }}meg)
Vavdd avdd supply 0
Vdvdd dvdd supply 0
Vref vref 0 {vref}
Vvcm vcm 0 {vcm}
Voutp outp 0 {vcm}
Voutn outn 0 {vcm}

* CLOCK AND CODES
* The code is held at all +1 while the latches are clocked, so every clk edge reaches the outputs
Vclk clk 0 pulse(0 {vdd} {{ half_ns }}n {{ edge_ns }}n {{ edge_ns }}n {{ high_ns }}n {{ period_ns }}n)
{% for element in range(elements) %}
Ep{{ element }} p{{ element }} 0 dvdd 0 1
En{{ element }} n{{ element }} 0 dvdd 0 0
{% endfor %}

{% include "dac3_dut.spice.j2" %}

.control
* The first {{ settle_us }} us let the generator's loop take up the ripple. The next {{ measure_us }} us hold whole
* periods of both the ripple and clk, where the clock's harmonics have no {{ ripple_mhz }} MHz part.
tran {{ step_ns }}n {{ settle_us + measure_us }}u
let source = i(voutp)
let sink = -i(voutn)
let diff = source + sink
{% for name, current in (("p", "source"), ("n", "sink"), ("diff", "diff")) %}
let {{ name }}_sin = {{ current }}*sin(2*pi*{{ ripple_mhz }}e6*time)
let {{ name }}_cos = {{ current }}*cos(2*pi*{{ ripple_mhz }}e6*time)
meas tran {{ name }}_s integ {{ name }}_sin from={{ settle_us }}u to={{ settle_us + measure_us }}u
meas tran {{ name }}_c integ {{ name }}_cos from={{ settle_us }}u to={{ settle_us + measure_us }}u
meas tran {{ name }}_mean avg {{ current }} from={{ settle_us }}u to={{ settle_us + measure_us }}u
let {{ name }}_pct_per_v = 100*(2/{{ measure_us }}u)*sqrt({{ name }}_s^2 + {{ name }}_c^2)/{{ name }}_mean/0.01
{% endfor %}
let ip_ua = 1e6*p_mean
let in_ua = 1e6*n_mean
let ac_pct_per_v = max(p_pct_per_v, max(n_pct_per_v, diff_pct_per_v))
print ip_ua in_ua p_pct_per_v n_pct_per_v diff_pct_per_v ac_pct_per_v
.endc
.end
