* unit array and resistor strips written by hand in the form of Magic's flat netlist
.subckt cell vdd vss iin iout ra rb
X0 xa iin vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X1 vss iin xa vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.5 ps=4 w=1 l=20
X2 xa iin vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.0 ps=1.5k w=1 l=20
X3 xb iin vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X4 xa iin vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=20
X5 iout iin xa vss sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X6 ra j1 vss sky130_fd_pr__res_xhigh_po_0p35 l=200
X7 j2 j1 vss sky130_fd_pr__res_xhigh_po_0p35 l=200
X10 j2 rb vss sky130_fd_pr__res_xhigh_po_0p35 l=200
X11 rb jt vss sky130_fd_pr__res_xhigh_po_0p35 l=50
X12 jt xb vss sky130_fd_pr__res_xhigh_po_0p35 l=50
X13 iin jt vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X14 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=108.625
X8 iin vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X9 iin vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
Cw0 iin vss 1.5e-15
Cw1 j1 vss 2e-15
Cw2 j1 ra 1e-15
.ends cell
