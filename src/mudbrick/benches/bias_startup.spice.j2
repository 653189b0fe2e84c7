* {{ cell }} start-up bench: unit current after avdd ramps from 0 V in 1 us and in 100 us
* Rendered by mudbrick compile from src/mudbrick/benches/bias_startup.spice.j2
.param vdd={{ vdd }}
.param vcm={vdd/2}
.param vref={{ vref }}
.options method=gear

* SUPPLIES, REFERENCE AND GENERATOR
Vdd avdd 0 pwl(0 0 1u {vdd})
Vref vref 0 {vref}
Xdut avdd 0 vref vbp vcp vbn vcn {{ cell }}

{% include "stand_in.spice.j2" %}
.control
* Each unit current must come within 1 % of its final value, the mean over the last 10 us of the run.
{% for name, ramp in (("fast", "1u"), ("slow", "100u")) %}
alter @vdd[pwl] = [ 0 0 {{ ramp }} {{ vdd }} ]
tran 10n 200u
meas tran final_p avg i(vp) from=190u to=200u
meas tran final_n avg i(vn) from=190u to=200u
let miss_p = abs(i(vp) - final_p) - 0.01*abs(final_p)
let miss_n = abs(i(vn) - final_n) - 0.01*abs(final_n)
meas tran start_p when miss_p=0 cross=last
meas tran start_n when miss_n=0 cross=last
let {{ name }}_start_us = 1e6*max(start_p, start_n)
let {{ name }}_p_ua = 1e6*final_p
let {{ name }}_n_ua = -1e6*final_n
print {{ name }}_start_us {{ name }}_p_ua {{ name }}_n_ua
{% endfor %}
.endc
.end
