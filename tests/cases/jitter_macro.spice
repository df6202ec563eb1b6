* A small macro with the nets that the jitter split reads: one device of each source group
.subckt foyertimer vdd vss trim0 trim1 trim2 trim3 trim4 trim5 clk
X0 xiref_nb xiref_va vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=3 mult=3
X1 xiref_va xiref_r1 vss sky130_fd_pr__res_xhigh_po_0p35 l={434.5*xhigh_tc}
X2 xiref_r1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l={434.5*xhigh_tc}
X3 xiref_nb xiref_ng vss sky130_fd_pr__res_xhigh_po_0p35 l={100*xhigh_tc}
X4 iref xiref_pd vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=16
X5 xtrim_xi iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 m=100 mult=100
X6 ringin iref xtrim_x70 vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=70 mult=70
X7 ringin trim5 xtrim_y32 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
X8 vdd ringin xring_md vdd sky130_fd_pr__pfet_01v8 w=20 l=16.5 m=4 mult=4
X9 ringin ringin xring_md vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 m=2 mult=2
X10 xring_ml0 ringin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=16.5 m=4 mult=4
X11 xring_n0 ringin xring_ml0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 m=2 mult=2
X12 vdd ringin xring_ml1 vdd sky130_fd_pr__pfet_01v8 w=20 l=16.5 m=4 mult=4
X13 xring_ml1 ringin xring_n1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 m=2 mult=2
X14 xring_ml2 ringin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=16.5 m=4 mult=4
X15 xring_ml2 ringin xring_n2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 m=2 mult=2
X16 xring_sp2 xring_q2 xring_n2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
X17 vss xring_qb1 xring_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4
X18 xring_sn0 xring_n0 q0 vss sky130_fd_pr__nfet_01v8 w=10 l=4
X19 q0 vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16
Cw0 xring_n2 vss 1e-15
.ends foyertimer
