* {{ cell }} noise bench: noise of one element's output current, 20 Hz to 20 kHz, referred to the modulator input
* Rendered by mudbrick compile from src/mudbrick/benches/bias_noise.spice.j2
.param vdd={{ vdd }}
.param vcm={vdd/2}
.param vref={{ vref }}
.param ri={{ input_resistor }}

* SUPPLIES, REFERENCE AND GENERATOR
Vdd avdd 0 {vdd}
Vref vref 0 dc {vref} ac 1
Xdut avdd 0 vref vbp vcp vbn vcn {{ cell }}

{% include "stand_in.spice.j2" %}
* DIFFERENTIAL OUTPUT CURRENT TIMES R_I
Hp sense 0 vp {ri}
Hn nout sense vn {-ri}

.control
noise v(nout) vref dec 20 20 20k 1

* The bias generator's share is the whole minus the stand-in's own devices, whose names the deck fixes.
let own = 0
{% for device in stand_in_devices %}
let own = own + {{ device }}^2
{% endfor %}
let element_uv = 1e6*onoise_total
let bias_uv = 1e6*sqrt(onoise_total^2 - own)
print element_uv bias_uv
.endc
.end
