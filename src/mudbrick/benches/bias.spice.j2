* {{ cell }} bench: unit current, headroom, loop and supply sensitivity of the bias generator with a stand-in element
* Rendered by mudbrick compile from src/mudbrick/benches/bias.spice.j2
.param vdd={{ vdd }}
.param vcm={vdd/2}
.param vref={{ vref }}
.options reltol=1e-5 method=gear

* SUPPLIES, REFERENCE AND GENERATOR
Vdd avdd_dc 0 {vdd}
Vripple avdd avdd_dc dc 0 sin(0 0 1meg)
Vbias avdd avdd_bias 0
Vref vref 0 dc {vref} ac 1 pulse({vref} {vref+0.01} 2u 1n 1n 1 2)
Xdut avdd_bias 0 vref vbp vcp vbn vcn {{ cell }}

{% include "stand_in.spice.j2" %}
{% set source = "@m.xsp" ~ (series.p - 1) ~ ".m" ~ pfet %}
{% set sink = "@m.xsn" ~ (series.n - 1) ~ ".m" ~ nfet %}
.control
* OPERATING POINT
op
let iunit_p_ua = i(vp)*1e6
let iunit_n_ua = -i(vn)*1e6
let bias_ua = i(vbias)*1e6
let dac_ua = bias_ua + {{ elements }}*iunit_p_ua
let m1_vsd = v(avdd) - v(xdut.p1)
print iunit_p_ua iunit_n_ua bias_ua dac_ua m1_vsd
set iunit_p = "$&iunit_p_ua"
set iunit_n = "$&iunit_n_ua"

* HEADROOM AT BOTH SWING ENDS
* Saturation margin (VDS - Vdsat) of the drain-side unit of each composite and of each cascode, in mV
set least = 1e9
foreach shift 0.2 -0.2
  alter vp dc = $shift
  alter vn dc = $shift
  op
  let m_source = 1000*(abs({{ source }}[vds]) - abs({{ source }}[vdsat]))
  let m_sink = 1000*(abs({{ sink }}[vds]) - abs({{ sink }}[vdsat]))
  let m_pcas = 1000*(abs(@m.xcp.m{{ pfet }}[vds]) - abs(@m.xcp.m{{ pfet }}[vdsat]))
  let m_ncas = 1000*(abs(@m.xcn.m{{ nfet }}[vds]) - abs(@m.xcn.m{{ nfet }}[vdsat]))
  let margins = vector(5)
  let margins[0] = m_source
  let margins[1] = m_sink
  let margins[2] = m_pcas
  let margins[3] = m_ncas
  let margins[4] = $least
  let least = vecmin(margins)
  set least = "$&least"
end
let headroom_mv = $least
print headroom_mv
alter vp dc = 0
alter vn dc = 0

* SUPPLY SENSITIVITY AT DC, AVDD MOVED BY 50 MV EACH WAY
alter vripple dc = 0.05
op
let p_high = i(vp)
let n_high = i(vn)
set p_high = "$&p_high"
set n_high = "$&n_high"
alter vripple dc = -0.05
op
alter vripple dc = 0
let dc_p_pct_per_v = 100*abs($p_high - i(vp))/($iunit_p*1e-6)/0.1
let dc_n_pct_per_v = 100*abs($n_high - i(vn))/($iunit_n*1e-6)/0.1
print dc_p_pct_per_v dc_n_pct_per_v

* LOOP OF OA_B AND M1
* vx follows vref, so the loop gain is H/(1 - H) with H the closed-loop gain from vref to vx.
ac dec 40 1 1g
let loop = v(xdut.vx)/(1 - v(xdut.vx))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_mag=1 fall=1
meas ac loop_deg_at_ugf find loop_deg at=ugf_hz
let pm_deg = 180 + loop_deg_at_ugf
print pm_deg

* STEP OF VREF BY 10 MV
tran 2n 6u
meas tran before avg i(vp) from=1.5u to=1.99u
meas tran after avg i(vp) from=5.5u to=6u
meas tran peak max i(vp) from=2u to=6u
let step_na = 1e9*(after - before)
let overshoot_pct = 100*(peak - after)/(after - before)
let miss = abs(i(vp) - after) - 0.01*abs(after - before)
meas tran settled when miss=0 cross=last
let settle_ns = 1e9*(settled - 2u)
print step_na overshoot_pct settle_ns

* RIPPLE OF 10 MV AT 1 MHZ ON AVDD
alter @vref[pulse] = [ {{ vref }} {{ vref }} 2u 1n 1n 1 2 ]
alter @vripple[sin] = [ 0 0.01 1meg ]
tran 2n 8u
let p_sin = i(vp)*sin(2*pi*1meg*time)
let p_cos = i(vp)*cos(2*pi*1meg*time)
let n_sin = i(vn)*sin(2*pi*1meg*time)
let n_cos = i(vn)*cos(2*pi*1meg*time)
meas tran ps integ p_sin from=3u to=8u
meas tran pc integ p_cos from=3u to=8u
meas tran ns integ n_sin from=3u to=8u
meas tran nc integ n_cos from=3u to=8u
let ac_p_pct_per_v = 100*(2/5u)*sqrt(ps^2 + pc^2)/($iunit_p*1e-6)/0.01
let ac_n_pct_per_v = 100*(2/5u)*sqrt(ns^2 + nc^2)/($iunit_n*1e-6)/0.01
print ac_p_pct_per_v ac_n_pct_per_v
.endc
.end
