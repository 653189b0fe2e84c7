* One DAC element with its latches, decoder and drivers, biased from ideal sources
* Included by the case file that doc/latches/study.py writes: it sets the corner, temperature, the sizes as
* parameters (iunit also as a control variable), and the clk, p and n stimulus. Source and sink are 10 units in
* series (the kit's source_series) with m = chains, the same circuit as chains of single units because the
* chains are identical.

* SUPPLIES AND OUTPUTS
Vdvdd dvdd 0 {vdd}
Vavdd avdd 0 {vdd}
Voutp outp 0 {vcm}
Voutn outn 0 {vcm}
Vvcm vcm 0 {vcm}

* BIAS
* vbp and vbn are ideal sources that study.control sets, by a secant search over operating points, so that the
* element's own source and sink carry iunit. The cascode gates come from diode stacks of the generator's replica
* size, each fed by one chain of the generator's 5 units at vbn or vbp (2 uA, as in the generator). The vcp stack has 4 units and the vcn stack 8.
Vbp vbp 0 {vdd - 1.2}
Vbn vbn 0 0.65
Xfn0 fn1 vbn 0 0 sky130_fd_pr__nfet_01v8 W={unit_w} L={unit_l} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xfn1 fn2 vbn fn1 0 sky130_fd_pr__nfet_01v8 W={unit_w} L={unit_l} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xfn2 fn3 vbn fn2 0 sky130_fd_pr__nfet_01v8 W={unit_w} L={unit_l} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xfn3 fn4 vbn fn3 0 sky130_fd_pr__nfet_01v8 W={unit_w} L={unit_l} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xfn4 rvcp vbn fn4 0 sky130_fd_pr__nfet_01v8 W={unit_w} L={unit_l} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xrvcp0 rvcp1 rvcp avdd avdd sky130_fd_pr__pfet_01v8 W={rep_p_w} L={rep_l}
Xrvcp1 rvcp2 rvcp rvcp1 avdd sky130_fd_pr__pfet_01v8 W={rep_p_w} L={rep_l}
Xrvcp2 rvcp3 rvcp rvcp2 avdd sky130_fd_pr__pfet_01v8 W={rep_p_w} L={rep_l}
Xrvcp3 rvcp rvcp rvcp3 avdd sky130_fd_pr__pfet_01v8 W={rep_p_w} L={rep_l}

Xfp0 fp1 vbp avdd avdd sky130_fd_pr__pfet_01v8 W={unit_w} L={unit_l} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xfp1 fp2 vbp fp1 avdd sky130_fd_pr__pfet_01v8 W={unit_w} L={unit_l} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xfp2 fp3 vbp fp2 avdd sky130_fd_pr__pfet_01v8 W={unit_w} L={unit_l} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xfp3 fp4 vbp fp3 avdd sky130_fd_pr__pfet_01v8 W={unit_w} L={unit_l} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xfp4 rvcn vbp fp4 avdd sky130_fd_pr__pfet_01v8 W={unit_w} L={unit_l} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xrvcn0 rvcn1 rvcn 0 0 sky130_fd_pr__nfet_01v8 W={rep_n_w} L={rep_l}
Xrvcn1 rvcn2 rvcn rvcn1 0 sky130_fd_pr__nfet_01v8 W={rep_n_w} L={rep_l}
Xrvcn2 rvcn3 rvcn rvcn2 0 sky130_fd_pr__nfet_01v8 W={rep_n_w} L={rep_l}
Xrvcn3 rvcn4 rvcn rvcn3 0 sky130_fd_pr__nfet_01v8 W={rep_n_w} L={rep_l}
Xrvcn4 rvcn5 rvcn rvcn4 0 sky130_fd_pr__nfet_01v8 W={rep_n_w} L={rep_l}
Xrvcn5 rvcn6 rvcn rvcn5 0 sky130_fd_pr__nfet_01v8 W={rep_n_w} L={rep_l}
Xrvcn6 rvcn7 rvcn rvcn6 0 sky130_fd_pr__nfet_01v8 W={rep_n_w} L={rep_l}
Xrvcn7 rvcn rvcn rvcn7 0 sky130_fd_pr__nfet_01v8 W={rep_n_w} L={rep_l}

Evcp vcp 0 rvcp 0 1
Evcn vcn 0 rvcn 0 1

* PMOS HALF: SOURCE, CASCODE, SWITCHES
Xsp0 sp1 vbp avdd avdd sky130_fd_pr__pfet_01v8 W={unit_w} L={unit_l} m={chains_p} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsp1 sp2 vbp sp1 avdd sky130_fd_pr__pfet_01v8 W={unit_w} L={unit_l} m={chains_p} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsp2 sp3 vbp sp2 avdd sky130_fd_pr__pfet_01v8 W={unit_w} L={unit_l} m={chains_p} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsp3 sp4 vbp sp3 avdd sky130_fd_pr__pfet_01v8 W={unit_w} L={unit_l} m={chains_p} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsp4 sp5 vbp sp4 avdd sky130_fd_pr__pfet_01v8 W={unit_w} L={unit_l} m={chains_p} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsp5 sp6 vbp sp5 avdd sky130_fd_pr__pfet_01v8 W={unit_w} L={unit_l} m={chains_p} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsp6 sp7 vbp sp6 avdd sky130_fd_pr__pfet_01v8 W={unit_w} L={unit_l} m={chains_p} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsp7 sp8 vbp sp7 avdd sky130_fd_pr__pfet_01v8 W={unit_w} L={unit_l} m={chains_p} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsp8 sp9 vbp sp8 avdd sky130_fd_pr__pfet_01v8 W={unit_w} L={unit_l} m={chains_p} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsp9 psrc vbp sp9 avdd sky130_fd_pr__pfet_01v8 W={unit_w} L={unit_l} m={chains_p} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xcp pcas vcp psrc avdd sky130_fd_pr__pfet_01v8 W={cas_w} L={cas_l} nf={cas_nf} ad={0.145*cas_w} as={0.29*cas_w} pd={cas_w+0.58} ps={cas_w+1.16}
Xswpp outp swpp pcas avdd sky130_fd_pr__pfet_01v8 W={sw_w} L={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
Xswpn outn swpn pcas avdd sky130_fd_pr__pfet_01v8 W={sw_w} L={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
Xswpc vcm swpc pcas avdd sky130_fd_pr__pfet_01v8 W={sw_w} L={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}

* NMOS HALF: SINK, CASCODE, SWITCHES
Xsn0 sn1 vbn 0 0 sky130_fd_pr__nfet_01v8 W={unit_w} L={unit_l} m={chains_n} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsn1 sn2 vbn sn1 0 sky130_fd_pr__nfet_01v8 W={unit_w} L={unit_l} m={chains_n} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsn2 sn3 vbn sn2 0 sky130_fd_pr__nfet_01v8 W={unit_w} L={unit_l} m={chains_n} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsn3 sn4 vbn sn3 0 sky130_fd_pr__nfet_01v8 W={unit_w} L={unit_l} m={chains_n} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsn4 sn5 vbn sn4 0 sky130_fd_pr__nfet_01v8 W={unit_w} L={unit_l} m={chains_n} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsn5 sn6 vbn sn5 0 sky130_fd_pr__nfet_01v8 W={unit_w} L={unit_l} m={chains_n} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsn6 sn7 vbn sn6 0 sky130_fd_pr__nfet_01v8 W={unit_w} L={unit_l} m={chains_n} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsn7 sn8 vbn sn7 0 sky130_fd_pr__nfet_01v8 W={unit_w} L={unit_l} m={chains_n} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsn8 sn9 vbn sn8 0 sky130_fd_pr__nfet_01v8 W={unit_w} L={unit_l} m={chains_n} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xsn9 nsrc vbn sn9 0 sky130_fd_pr__nfet_01v8 W={unit_w} L={unit_l} m={chains_n} ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+0.58} ps={2*unit_w+0.58}
Xcn ncas vcn nsrc 0 sky130_fd_pr__nfet_01v8 W={cas_w} L={cas_l} nf={cas_nf} ad={0.145*cas_w} as={0.29*cas_w} pd={cas_w+0.58} ps={cas_w+1.16}
Xswnp outp swnp ncas 0 sky130_fd_pr__nfet_01v8 W={sw_w} L={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
Xswnn outn swnn ncas 0 sky130_fd_pr__nfet_01v8 W={sw_w} L={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
Xswnc vcm swnc ncas 0 sky130_fd_pr__nfet_01v8 W={sw_w} L={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}

* SWITCH-GATE ROUTES
* The case file places the element's logic, Xlogic, from the subcircuit of its decoder.
Cswpp swpp 0 {route_c}
Cswpn swpn 0 {route_c}
Cswpc swpc 0 {route_c}
Cswnp swnp 0 {route_c}
Cswnn swnn 0 {route_c}
Cswnc swnc 0 {route_c}
