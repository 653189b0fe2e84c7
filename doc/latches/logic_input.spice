* One element's logic with hold gates that see the drivers' inputs
* The hold gates see the other drivers' inputs, which saves the inverters
.subckt element_logic_input p n clk swpp swpn swpc swnp swnn swnc dvdd dvss
Xlp p clk rp rpb dvdd dvss latch wn={latch_wn} wp={latch_wp}
Xln n clk rn rnb dvdd dvss latch wn={latch_wn} wp={latch_wp}
Xx rp rnb rpb rn x dvdd dvss aoi22 wn={select_wn} wp={select_wp} lengthn={select_ln} lengthp={select_lp}
Xxb rp rn rpb rnb xb dvdd dvss aoi22 wn={select_wn} wp={select_wp} lengthn={select_ln} lengthp={select_lp}

Xhpp rpb rn dpn dpc dpp dvdd dvss oai22 wn={hold_p_wn} wp={hold_p_wp} lengthn={hold_p_ln} lengthp={hold_p_lp}
Xhpn rp rnb dpp dpc dpn dvdd dvss oai22 wn={hold_p_wn} wp={hold_p_wp} lengthn={hold_p_ln} lengthp={hold_p_lp}
Xhpc dpp dpn xb dpc dvdd dvss oai21 wn={hold_p_wn} wp={hold_p_wp} lengthn={hold_p_ln} lengthp={hold_p_lp}
Xhnn rp rnb dnp dnc dnn dvdd dvss aoi22 wn={hold_n_wn} wp={hold_n_wp} lengthn={hold_n_ln} lengthp={hold_n_lp}
Xhnp rpb rn dnn dnc dnp dvdd dvss aoi22 wn={hold_n_wn} wp={hold_n_wp} lengthn={hold_n_ln} lengthp={hold_n_lp}
Xhnc dnn dnp x dnc dvdd dvss aoi21 wn={hold_n_wn} wp={hold_n_wp} lengthn={hold_n_ln} lengthp={hold_n_lp}

Xvpp dpp swpp dvdd dvss inv wn={driver_wn} wp={driver_wp}
Xvpn dpn swpn dvdd dvss inv wn={driver_wn} wp={driver_wp}
Xvpc dpc swpc dvdd dvss inv wn={driver_wn} wp={driver_wp}
Xvnn dnn swnn dvdd dvss inv wn={driver_wn} wp={driver_wp}
Xvnp dnp swnp dvdd dvss inv wn={driver_wn} wp={driver_wp}
Xvnc dnc swnc dvdd dvss inv wn={driver_wn} wp={driver_wp}
.ends element_logic_input
