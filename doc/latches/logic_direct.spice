* One element's logic with the decoder of NOR2, NAND2 and AOI22 gates, driven straight from the latches
* Sizes come from the parameters of the [dac3.logic] table, written by the driver script as latch_wn, nor_lp
* and so on.
.subckt element_logic p n clk swpp swpn swpc swnp swnn swnc dvdd dvss
Xlp p clk rp rpb dvdd dvss latch wn={latch_wn} wp={latch_wp}
Xln n clk rn rnb dvdd dvss latch wn={latch_wn} wp={latch_wp}

Xdpp rpb rn dpp dvdd dvss nor2 wn={nor_wn} wp={nor_wp} lengthn={nor_ln} lengthp={nor_lp}
Xdpn rp rnb dpn dvdd dvss nor2 wn={nor_wn} wp={nor_wp} lengthn={nor_ln} lengthp={nor_lp}
Xdpc rp rnb rpb rn dpc dvdd dvss aoi22 wn={aoi_p_wn} wp={aoi_p_wp} lengthn={aoi_p_ln} lengthp={aoi_p_lp}
Xdnn rp rnb dnn dvdd dvss nand2 wn={nand_wn} wp={nand_wp} lengthn={nand_ln} lengthp={nand_lp}
Xdnp rpb rn dnp dvdd dvss nand2 wn={nand_wn} wp={nand_wp} lengthn={nand_ln} lengthp={nand_lp}
Xdnc rp rn rpb rnb dnc dvdd dvss aoi22 wn={aoi_n_wn} wp={aoi_n_wp} lengthn={aoi_n_ln} lengthp={aoi_n_lp}

Xvpp dpp swpp dvdd dvss inv wn={driver_wn} wp={driver_wp}
Xvpn dpn swpn dvdd dvss inv wn={driver_wn} wp={driver_wp}
Xvpc dpc swpc dvdd dvss inv wn={driver_wn} wp={driver_wp}
Xvnn dnn swnn dvdd dvss inv wn={driver_wn} wp={driver_wp}
Xvnp dnp swnp dvdd dvss inv wn={driver_wn} wp={driver_wp}
Xvnc dnc swnc dvdd dvss inv wn={driver_wn} wp={driver_wp}
.ends element_logic
