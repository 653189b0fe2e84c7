* One element's logic with the interlocked decoder
* Each switch stays on until another switch of its side is on: the hold gates see the other two switch gates of
* their side, through an inverter so that the identical driver keeps its polarity.
.subckt element_logic_gate p n clk swpp swpn swpc swnp swnn swnc dvdd dvss
Xlp p clk rp rpb dvdd dvss latch wn={latch_wn} wp={latch_wp}
Xln n clk rn rnb dvdd dvss latch wn={latch_wn} wp={latch_wp}
Xx rp rnb rpb rn x dvdd dvss aoi22 wn={select_wn} wp={select_wp} lengthn={select_ln} lengthp={select_lp}
Xxb rp rn rpb rnb xb dvdd dvss aoi22 wn={select_wn} wp={select_wp} lengthn={select_ln} lengthp={select_lp}

Xhpp rp rnb swpn swpc hpp dvdd dvss aoi22 wn={hold_p_wn} wp={hold_p_wp} lengthn={hold_p_ln} lengthp={hold_p_lp}
Xhpn rpb rn swpp swpc hpn dvdd dvss aoi22 wn={hold_p_wn} wp={hold_p_wp} lengthn={hold_p_ln} lengthp={hold_p_lp}
Xhpc swpp swpn x hpc dvdd dvss aoi21 wn={hold_p_wn} wp={hold_p_wp} lengthn={hold_p_ln} lengthp={hold_p_lp}
Xhnn rpb rn swnp swnc hnn dvdd dvss oai22 wn={hold_n_wn} wp={hold_n_wp} lengthn={hold_n_ln} lengthp={hold_n_lp}
Xhnp rp rnb swnn swnc hnp dvdd dvss oai22 wn={hold_n_wn} wp={hold_n_wp} lengthn={hold_n_ln} lengthp={hold_n_lp}
Xhnc swnn swnp xb hnc dvdd dvss oai21 wn={hold_n_wn} wp={hold_n_wp} lengthn={hold_n_ln} lengthp={hold_n_lp}

Xbpp hpp dpp dvdd dvss inv wn={buffer_wn} wp={buffer_wp}
Xbpn hpn dpn dvdd dvss inv wn={buffer_wn} wp={buffer_wp}
Xbpc hpc dpc dvdd dvss inv wn={buffer_wn} wp={buffer_wp}
Xbnn hnn dnn dvdd dvss inv wn={buffer_wn} wp={buffer_wp}
Xbnp hnp dnp dvdd dvss inv wn={buffer_wn} wp={buffer_wp}
Xbnc hnc dnc dvdd dvss inv wn={buffer_wn} wp={buffer_wp}

Xvpp dpp swpp dvdd dvss inv wn={driver_wn} wp={driver_wp}
Xvpn dpn swpn dvdd dvss inv wn={driver_wn} wp={driver_wp}
Xvpc dpc swpc dvdd dvss inv wn={driver_wn} wp={driver_wp}
Xvnn dnn swnn dvdd dvss inv wn={driver_wn} wp={driver_wp}
Xvnp dnp swnp dvdd dvss inv wn={driver_wn} wp={driver_wp}
Xvnc dnc swnc dvdd dvss inv wn={driver_wn} wp={driver_wp}
.ends element_logic_gate
