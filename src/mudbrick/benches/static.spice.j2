* {{ cell }} static bench: supplies ramped from 0 V in {% for ramp in ramps %}{{ ramp.us }} us{{ " and " if not loop.last }}{% endfor %} with clk held low, codes all 0, all +1 and all -1
* Rendered by mudbrick compile from src/mudbrick/benches/static.spice.j2
.param vdd={{ vdd }}
.param vcm={vdd/2}
.param vref={{ vref }}
.param ramp={{ ramps[0].us }}u
.options klu method=gear

* SUPPLIES, REFERENCE AND LOADS
* vref, vcm and the loads come up with the supplies
Vavdd avdd 0 pwl(0 0 {ramp} {vdd})
Vdvdd dvdd 0 pwl(0 0 {ramp} {vdd})
Vref vref 0 pwl(0 0 {ramp} {vref})
Vvcm vcm 0 pwl(0 0 {ramp} {vcm})
Voutp outp 0 pwl(0 0 {ramp} {vcm})
Voutn outn 0 pwl(0 0 {ramp} {vcm})

* CLOCK AND CODES
* clk is held low, so the latches are transparent. Each code bit follows dvdd with a gain of 0 or 1, set for each
* run, so every code is there from the start of the ramp.
Vclk clk 0 0
{% for element in range(elements) %}
Ep{{ element }} p{{ element }} 0 dvdd 0 0
En{{ element }} n{{ element }} 0 dvdd 0 0
{% endfor %}

{% include "dac3_dut.spice.j2" %}

.control
* One run for each ramp and code. The supplies are read over the last microsecond of the run, {{ hold_us }} us after
* the ramp ends.
set least_fs = 1e9
set most_idd = 0
{% for ramp in ramps %}
{% if not loop.first %}
alterparam ramp={{ ramp.us }}u
reset
{% endif %}
{% for name, p, n in (("zero", 0, 0), ("plus", 1, 0), ("minus", 0, 1)) %}
* {{ ramp.label | upper }} RAMP, CODE ALL {{ name | upper }}
{% for element in range(elements) %}
alter @ep{{ element }}[gain] = {{ p }}
alter @en{{ element }}[gain] = {{ n }}
{% endfor %}
tran {{ ramp.step_ns }}n {{ ramp.us + hold_us }}u
meas tran avdd_{{ name }} avg i(vavdd) from={{ ramp.us + hold_us - 1 }}u to={{ ramp.us + hold_us }}u
meas tran dvdd_{{ name }} avg i(vdvdd) from={{ ramp.us + hold_us - 1 }}u to={{ ramp.us + hold_us }}u
meas tran outp_{{ name }} avg i(voutp) from={{ ramp.us + hold_us - 1 }}u to={{ ramp.us + hold_us }}u
let {{ ramp.label }}_{{ name }}_idd_ua = -1e6*(avdd_{{ name }} + dvdd_{{ name }})
let {{ ramp.label }}_{{ name }}_outp_ua = 1e6*outp_{{ name }}
print {{ ramp.label }}_{{ name }}_idd_ua {{ ramp.label }}_{{ name }}_outp_ua
let most_idd = max($most_idd, {{ ramp.label }}_{{ name }}_idd_ua)
set most_idd = "$&most_idd"
{% if name == "plus" %}
let least_fs = min($least_fs, {{ ramp.label }}_plus_outp_ua)
set least_fs = "$&least_fs"
{% endif %}
{% endfor %}
{% endfor %}
let idd_ua = $most_idd
let ifs_ua = $least_fs
print idd_ua ifs_ua
.endc
.end
