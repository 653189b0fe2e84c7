* {{ cell }} supply bench: full-scale output currents with avdd and dvdd moved by 50 mV each way, vcm and loads held
* Rendered by mudbrick compile from src/mudbrick/benches/supply.spice.j2
.param vdd={{ vdd }}
.param vcm={vdd/2}
.param vref={{ vref }}
.options klu

* SUPPLIES, REFERENCE AND LOADS
* Vmove shifts both supplies together; vcm and the loads stay at the nominal vdd/2
Vsupply supply 0 {vdd}
Vmove moved supply dc 0
Vavdd avdd moved 0
Vdvdd dvdd moved 0
Vref vref 0 {vref}
Vvcm vcm 0 {vcm}
Voutp outp 0 {vcm}
Voutn outn 0 {vcm}

* CLOCK AND CODES: ALL +1
Vclk clk 0 0
{% for element in range(elements) %}
Ep{{ element }} p{{ element }} 0 dvdd 0 1
En{{ element }} n{{ element }} 0 dvdd 0 0
{% endfor %}

{% include "dac3_dut.spice.j2" %}

.control
* Points at vdd - 50 mV, vdd and vdd + 50 mV
dc vmove -0.05 0.05 0.05
let source = 1e6*i(voutp)
let sink = -1e6*i(voutn)
let diff = source + sink
let ip_ua = source[1]
let in_ua = sink[1]

* Change per volt over the 100 mV step, in % of the current at vdd
let p_pct_per_v = 100*abs(source[2] - source[0])/source[1]/0.1
let n_pct_per_v = 100*abs(sink[2] - sink[0])/sink[1]/0.1
let diff_pct_per_v = 100*abs(diff[2] - diff[0])/diff[1]/0.1
let dc_pct_per_v = max(p_pct_per_v, max(n_pct_per_v, diff_pct_per_v))
print ip_ua in_ua p_pct_per_v n_pct_per_v diff_pct_per_v dc_pct_per_v
.endc
.end
