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

* HOLD GATES OF THE INTERLOCKED DECODER
* y = NOT(a1 a2 + b)
.subckt aoi21 a1 a2 b y dvdd dvss wn=0.42 wp=0.42 lengthn=0.15 lengthp=0.15
Xna1 y a1 m dvss nch width={wn} length={lengthn}
Xna2 m a2 dvss dvss nch width={wn} length={lengthn}
Xnb y b dvss dvss nch width={wn} length={lengthn}
Xpa1 t a1 dvdd dvdd pch width={wp} length={lengthp}
Xpa2 t a2 dvdd dvdd pch width={wp} length={lengthp}
Xpb y b t dvdd pch width={wp} length={lengthp}
.ends aoi21

* y = NOT((a1 + a2) b)
.subckt oai21 a1 a2 b y dvdd dvss wn=0.42 wp=0.42 lengthn=0.15 lengthp=0.15
Xna1 m a1 dvss dvss nch width={wn} length={lengthn}
Xna2 m a2 dvss dvss nch width={wn} length={lengthn}
Xnb y b m dvss nch width={wn} length={lengthn}
Xpa1 t a1 dvdd dvdd pch width={wp} length={lengthp}
Xpa2 y a2 t dvdd pch width={wp} length={lengthp}
Xpb y b dvdd dvdd pch width={wp} length={lengthp}
.ends oai21

* y = NOT((a1 + a2)(b1 + b2))
.subckt oai22 a1 a2 b1 b2 y dvdd dvss wn=0.42 wp=0.42 lengthn=0.15 lengthp=0.15
Xna1 m a1 dvss dvss nch width={wn} length={lengthn}
Xna2 m a2 dvss dvss nch width={wn} length={lengthn}
Xnb1 y b1 m dvss nch width={wn} length={lengthn}
Xnb2 y b2 m dvss nch width={wn} length={lengthn}
Xpa1 s a1 dvdd dvdd pch width={wp} length={lengthp}
Xpa2 y a2 s dvdd pch width={wp} length={lengthp}
Xpb1 t b1 dvdd dvdd pch width={wp} length={lengthp}
Xpb2 y b2 t dvdd pch width={wp} length={lengthp}
.ends oai22
