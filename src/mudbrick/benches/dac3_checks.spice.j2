* {{ cell }} small-signal checks: output conductance, and supply gain at 1 Hz and {{ ripple_mhz }} MHz with the clock stopped
* Rendered by mudbrick compile from src/mudbrick/benches/dac3_checks.spice.j2
.param vdd={{ vdd }}
.param vcm={vdd/2}
.param vref={{ vref }}
.options klu

* SUPPLIES, REFERENCE AND LOADS
* Vmove carries the supply's small signal and Vswing the loads'; one of them is switched on for each analysis
Vsupply supply 0 {vdd}
Vmove moved supply dc 0 ac 0
Vavdd avdd moved 0
Vdvdd dvdd moved 0
Vref vref 0 {vref}
Vvcm vcm 0 {vcm}
Vswing swing vcm dc 0 ac 0
Voutp outp swing 0
Voutn outn swing 0

* CLOCK AND CODES
Vclk clk 0 0
{% for element in range(elements) %}
Ep{{ element }} p{{ element }} 0 dvdd 0 {{ 1 if element == 0 else 0 }}
En{{ element }} n{{ element }} 0 dvdd 0 0
{% endfor %}

{% include "dac3_dut.spice.j2" %}

.control
* ELEMENT 0 AT +1: OUTPUT CONDUCTANCE OF ITS SOURCE AND SINK UNITS
op
let ip0_ua = 1e6*i(voutp)
let in0_ua = -1e6*i(voutn)
print ip0_ua in0_ua
set ip0 = "$&ip0_ua"
set in0 = "$&in0_ua"
alter @vswing[acmag] = 1
ac lin 1 1 1
* Change over the swing row's {{ swing_span }} V at this conductance, in % of the current
let p0_change_ac_pct = 100*{{ swing_span }}*mag(i(voutp))/($ip0*1e-6)
let n0_change_ac_pct = 100*{{ swing_span }}*mag(i(voutn))/($in0*1e-6)
print p0_change_ac_pct n0_change_ac_pct
alter @vswing[acmag] = 0

* ALL +1: SUPPLY GAIN AT 1 HZ AND AT {{ ripple_mhz }} MHZ
{% for element in range(elements) %}
alter @ep{{ element }}[gain] = 1
{% endfor %}
op
set ip = "$&i(voutp)"
set in = "$&i(voutn)"
let ip_ua = 1e6*$ip
let in_ua = -1e6*$in
print ip_ua in_ua
alter @vmove[acmag] = 1
{% for name, frequency in (("dc", "1"), ("ac", ripple_mhz ~ "meg")) %}
ac lin 1 {{ frequency }} {{ frequency }}
let p_{{ name }}_pct_per_v = 100*mag(i(voutp))/$ip
let n_{{ name }}_pct_per_v = 100*mag(i(voutn))/(-$in)
let diff_{{ name }}_pct_per_v = 100*mag(i(voutp) - i(voutn))/($ip - $in)
print p_{{ name }}_pct_per_v n_{{ name }}_pct_per_v diff_{{ name }}_pct_per_v
{% endfor %}
.endc
.end
