* Retiming latches, decoder and switch drivers of one DAC element, with its analogue half-circuits
* Sizes are W and L in um (the kit's models scale by 1u). Junction areas take a 0.29 um drain or source
* diffusion, one contact wide, because the study has no layout yet.

* DEVICES WITH JUNCTIONS
.subckt nch d g s b width=0.42 length=0.15
X1 d g s b sky130_fd_pr__nfet_01v8 W={width} L={length} ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
.ends nch

.subckt pch d g s b width=0.42 length=0.15
X1 d g s b sky130_fd_pr__pfet_01v8 W={width} L={length} ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
.ends pch

* LATCH, TRANSPARENT WHILE CLK IS LOW
.subckt latch d clk q x dvdd dvss wn=0.42 wp=0.42
Xckn ck clk dvss dvss nch width={wn}
Xckp ck clk dvdd dvdd pch width={wp}

Xinp1 a d dvdd dvdd pch width={wp}
Xinp2 x clk a dvdd pch width={wp}
Xinn2 x ck b dvss nch width={wn}
Xinn1 b d dvss dvss nch width={wn}

Xoutn q x dvss dvss nch width={wn}
Xoutp q x dvdd dvdd pch width={wp}

Xfbp1 c q dvdd dvdd pch width={wp}
Xfbp2 x ck c dvdd pch width={wp}
Xfbn2 x clk e dvss nch width={wn}
Xfbn1 e q dvss dvss nch width={wn}
.ends latch

* DECODER GATES
.subckt nor2 a b y dvdd dvss wn=0.42 wp=0.42 lengthn=0.15 lengthp=0.15
Xp1 m a dvdd dvdd pch width={wp} length={lengthp}
Xp2 y b m dvdd pch width={wp} length={lengthp}
Xna y a dvss dvss nch width={wn} length={lengthn}
Xnb y b dvss dvss nch width={wn} length={lengthn}
.ends nor2

.subckt nand2 a b y dvdd dvss wn=0.42 wp=0.42 lengthn=0.15 lengthp=0.15
Xn1 y a m dvss nch width={wn} length={lengthn}
Xn2 m b dvss dvss nch width={wn} length={lengthn}
Xpa y a dvdd dvdd pch width={wp} length={lengthp}
Xpb y b dvdd dvdd pch width={wp} length={lengthp}
.ends nand2

* y = NOT(a1 a2 + b1 b2)
.subckt aoi22 a1 a2 b1 b2 y dvdd dvss wn=0.42 wp=0.42 lengthn=0.15 lengthp=0.15
Xna1 y a1 ma dvss nch width={wn} length={lengthn}
Xna2 ma a2 dvss dvss nch width={wn} length={lengthn}
Xnb1 y b1 mb dvss nch width={wn} length={lengthn}
Xnb2 mb b2 dvss dvss nch width={wn} length={lengthn}
Xpa1 t a1 dvdd dvdd pch width={wp} length={lengthp}
Xpa2 t a2 dvdd dvdd pch width={wp} length={lengthp}
Xpb1 y b1 t dvdd pch width={wp} length={lengthp}
Xpb2 y b2 t dvdd pch width={wp} length={lengthp}
.ends aoi22

.subckt inv a y dvdd dvss wn=0.42 wp=0.42
Xn y a dvss dvss nch width={wn}
Xp y a dvdd dvdd pch width={wp}
.ends inv

* ONE ELEMENT'S LOGIC: TWO LATCHES, SIX DECODER GATES, SIX DRIVERS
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
