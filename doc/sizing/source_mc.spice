nMOS current sink composite, 8 x 6 units of W=4 L=2
* Runs as written once PDK_ROOT is set, from a folder whose .spiceinit sets ngbehavior=hsa, ng_nomodcheck and num_threads=1
* Other sizes and the pMOS deck: run_probe.py --deck POLARITY SERIES PARALLEL
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss_mm
.option seed=1
.temp 0
.param avdd=1.8 iunit=2u vds=0.5

* COMPOSITE, 6 CHAINS OF 8 UNITS
.subckt source d g s b
XMc1u1 d g c1n1 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc1u2 c1n1 g c1n2 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc1u3 c1n2 g c1n3 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc1u4 c1n3 g c1n4 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc1u5 c1n4 g c1n5 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc1u6 c1n5 g c1n6 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc1u7 c1n6 g c1n7 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc1u8 c1n7 g s b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1

XMc2u1 d g c2n1 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc2u2 c2n1 g c2n2 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc2u3 c2n2 g c2n3 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc2u4 c2n3 g c2n4 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc2u5 c2n4 g c2n5 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc2u6 c2n5 g c2n6 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc2u7 c2n6 g c2n7 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc2u8 c2n7 g s b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1

XMc3u1 d g c3n1 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc3u2 c3n1 g c3n2 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc3u3 c3n2 g c3n3 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc3u4 c3n3 g c3n4 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc3u5 c3n4 g c3n5 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc3u6 c3n5 g c3n6 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc3u7 c3n6 g c3n7 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc3u8 c3n7 g s b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1

XMc4u1 d g c4n1 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc4u2 c4n1 g c4n2 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc4u3 c4n2 g c4n3 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc4u4 c4n3 g c4n4 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc4u5 c4n4 g c4n5 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc4u6 c4n5 g c4n6 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc4u7 c4n6 g c4n7 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc4u8 c4n7 g s b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1

XMc5u1 d g c5n1 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc5u2 c5n1 g c5n2 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc5u3 c5n2 g c5n3 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc5u4 c5n3 g c5n4 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc5u5 c5n4 g c5n5 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc5u6 c5n5 g c5n6 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc5u7 c5n6 g c5n7 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc5u8 c5n7 g s b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1

XMc6u1 d g c6n1 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc6u2 c6n1 g c6n2 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc6u3 c6n2 g c6n3 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc6u4 c6n3 g c6n4 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc6u5 c6n4 g c6n5 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc6u6 c6n5 g c6n6 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc6u7 c6n6 g c6n7 b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc6u8 c6n7 g s b sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
.ends source

* SUPPLIES
Vavdd avdd 0 {avdd}
Vdrain drain 0 {vds}

* BIAS REPLICA
Iref avdd g {iunit}
Xreplica g g 0 0 source

* COPIES
Xcopy1 d1 g 0 0 source
Vsense1 drain d1 0
Xcopy2 d2 g 0 0 source
Vsense2 drain d2 0
Xcopy3 d3 g 0 0 source
Vsense3 drain d3 0
Xcopy4 d4 g 0 0 source
Vsense4 drain d4 0
Xcopy5 d5 g 0 0 source
Vsense5 drain d5 0
Xcopy6 d6 g 0 0 source
Vsense6 drain d6 0
Xcopy7 d7 g 0 0 source
Vsense7 drain d7 0
Xcopy8 d8 g 0 0 source
Vsense8 drain d8 0
Xcopy9 d9 g 0 0 source
Vsense9 drain d9 0
Xcopy10 d10 g 0 0 source
Vsense10 drain d10 0
Xcopy11 d11 g 0 0 source
Vsense11 drain d11 0
Xcopy12 d12 g 0 0 source
Vsense12 drain d12 0
Xcopy13 d13 g 0 0 source
Vsense13 drain d13 0
Xcopy14 d14 g 0 0 source
Vsense14 drain d14 0
Xcopy15 d15 g 0 0 source
Vsense15 drain d15 0
Xcopy16 d16 g 0 0 source
Vsense16 drain d16 0
Xcopy17 d17 g 0 0 source
Vsense17 drain d17 0
Xcopy18 d18 g 0 0 source
Vsense18 drain d18 0
Xcopy19 d19 g 0 0 source
Vsense19 drain d19 0
Xcopy20 d20 g 0 0 source
Vsense20 drain d20 0

.control
op
set numdgt=12
print v(g)
print i(Vsense1) i(Vsense2) i(Vsense3) i(Vsense4) i(Vsense5) i(Vsense6) i(Vsense7) i(Vsense8) i(Vsense9) i(Vsense10) i(Vsense11) i(Vsense12) i(Vsense13) i(Vsense14) i(Vsense15) i(Vsense16) i(Vsense17) i(Vsense18) i(Vsense19) i(Vsense20)
.endc
.end
