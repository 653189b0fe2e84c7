Rx candidates, SKY130 p+ poly resistors of about 100 kohm at tt and 27 C, 1 V across each
* rx_candidates.py runs this deck from a folder whose corner.spice holds the model lines of one
* corner (passive corner swapped in as signoff does) and its .temp.
.include corner.spice

* XHIGH_PO, 2 KOHM PER SQUARE
Vx035 x035 0 1
Xx035 x035 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.59
Vx069 x069 0 1
Xx069 x069 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=31.7
Vx141 x141 0 1
Xx141 x141 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=67.67

* HIGH_PO, 320 OHM PER SQUARE
Vh035 h035 0 1
Xh035 h035 0 0 sky130_fd_pr__res_high_po_0p35 l=99.54
Vh069 h069 0 1
Xh069 h069 0 0 sky130_fd_pr__res_high_po_0p69 l=211.21
Vh141 h141 0 1
Xh141 h141 0 0 sky130_fd_pr__res_high_po_1p41 l=433

* DRAWN RX, 14 SEGMENTS OF 6.21 UM IN SERIES, ONE CARD EACH AS MAGIC EXTRACTS THEM
.subckt rx_drawn a b sub
X1 a n1 sub sky130_fd_pr__res_high_po_0p35 l=6.21
X2 n1 n2 sub sky130_fd_pr__res_high_po_0p35 l=6.21
X3 n2 n3 sub sky130_fd_pr__res_high_po_0p35 l=6.21
X4 n3 n4 sub sky130_fd_pr__res_high_po_0p35 l=6.21
X5 n4 n5 sub sky130_fd_pr__res_high_po_0p35 l=6.21
X6 n5 n6 sub sky130_fd_pr__res_high_po_0p35 l=6.21
X7 n6 n7 sub sky130_fd_pr__res_high_po_0p35 l=6.21
X8 n7 n8 sub sky130_fd_pr__res_high_po_0p35 l=6.21
X9 n8 n9 sub sky130_fd_pr__res_high_po_0p35 l=6.21
X10 n9 n10 sub sky130_fd_pr__res_high_po_0p35 l=6.21
X11 n10 n11 sub sky130_fd_pr__res_high_po_0p35 l=6.21
X12 n11 n12 sub sky130_fd_pr__res_high_po_0p35 l=6.21
X13 n12 n13 sub sky130_fd_pr__res_high_po_0p35 l=6.21
X14 n13 b sub sky130_fd_pr__res_high_po_0p35 l=6.21
.ends rx_drawn
Vdrawn drawn 0 1
Xdrawn drawn 0 0 rx_drawn

.control
op
set numdgt=10
print i(vx035) i(vx069) i(vx141) i(vh035) i(vh069) i(vh141) i(vdrawn)
.endc
.end
