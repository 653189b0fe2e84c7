* {{ cell }} settling bench: each element stepped from 0 to +1 in turn, clk at {{ clock_mhz }} MHz
* Rendered by mudbrick compile from src/mudbrick/benches/settling.spice.j2
.param vdd={{ vdd }}
.param vcm={vdd/2}
.param vref={{ vref }}
.options klu method=gear reltol={{ reltol }}

* SUPPLIES, REFERENCE AND LOADS
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vref vref 0 {vref}
Vvcm vcm 0 {vcm}
Voutp outp 0 {vcm}
Voutn outn 0 {vcm}

* CLOCK AND CODES
* clk rises at {{ half_ns }} ns plus whole periods. Each code changes {{ lag_ns }} ns after a rising edge, while the
* latches hold, and reaches its element at the next falling edge. An element stays at +1 once stepped.
Vclk clk 0 pulse(0 {vdd} {{ half_ns }}n {{ edge_ns }}n {{ edge_ns }}n {{ high_ns }}n {{ period_ns }}n)
{% for step in steps %}
Vp{{ step.element }} p{{ step.element }} 0 pwl(0 0 {{ step.code_ns }}n 0 {{ step.code_ns + edge_ns }}n {vdd})
Vn{{ step.element }} n{{ step.element }} 0 0
{% endfor %}

{% include "dac3_dut.spice.j2" %}

.control
tran {{ step_ns }}n {{ stop_ns }}n
wrdata settling.txt i(voutp) i(voutn)
let source = i(voutp)
let sink = -i(voutn)
set worst = 0
{% for step in steps %}
* ELEMENT {{ step.element }}, FROM THE FALLING EDGE AT {{ step.edge_ns }} NS TO THE RISING EDGE AT {{ step.rise_ns }} NS
* The final current is read just before the next falling edge, after the rising edge's own feedthrough.
{% for side, letter in (("source", "p"), ("sink", "n")) %}
{% set name = letter ~ step.element %}
meas tran {{ name }}_before avg {{ side }} from={{ step.edge_ns - 30 }}n to={{ step.edge_ns - 5 }}n
meas tran {{ name }}_final avg {{ side }} from={{ step.next_ns - 30 }}n to={{ step.next_ns - 5 }}n
let {{ name }}_miss = abs({{ side }} - {{ name }}_final) - {{ band }}*abs({{ name }}_final - {{ name }}_before)
meas tran {{ name }}_last when {{ name }}_miss=0 cross=last from={{ step.edge_ns }}n to={{ step.end_ns }}n
meas tran {{ name }}_end find {{ name }}_miss at={{ step.end_ns }}n
* Still outside the band at the rising edge: the element has not settled within the window
let {{ name }}_open = {{ name }}_end gt 0
let {{ name }}_ns = {{ name }}_open*{{ (step.end_ns - step.edge_ns) | round(3) }} + (1 - {{ name }}_open)*(1e9*{{ name }}_last - {{ step.edge_ns }})
let {{ name }}_step_ua = 1e6*({{ name }}_final - {{ name }}_before)
* Feedthrough of the rising edge, which is no part of the settling
let {{ name }}_off = abs({{ side }} - {{ name }}_final)
meas tran {{ name }}_peak max {{ name }}_off from={{ step.rise_ns }}n to={{ step.rise_ns + 30 }}n
let {{ name }}_feed_na = 1e9*{{ name }}_peak
{% endfor %}
let e{{ step.element }}_settle_ns = max(p{{ step.element }}_ns, n{{ step.element }}_ns)
print p{{ step.element }}_step_ua n{{ step.element }}_step_ua p{{ step.element }}_ns n{{ step.element }}_ns e{{ step.element }}_settle_ns
print p{{ step.element }}_feed_na n{{ step.element }}_feed_na
let worst = max($worst, e{{ step.element }}_settle_ns)
set worst = "$&worst"
{% endfor %}
let settle_ns = $worst
print settle_ns
.endc
.end
