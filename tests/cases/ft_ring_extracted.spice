* ft_ring written by hand in the form of a flat C-only extraction: renamed devices, swapped drains and sources,
* wire capacitors. The thyristor PMOS of stage 2 is two fingers of the schematic's size (X34, X40), so it leaks twice as much.
.subckt ft_ring vdd vss iin q0
X0 md iin vdd vdd sky130_fd_pr__pfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=16.5
X1 ml0 iin vdd vdd sky130_fd_pr__pfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=16.5
X2 vdd iin ml1 vdd sky130_fd_pr__pfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=16.5
X3 ml2 iin vdd vdd sky130_fd_pr__pfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=16.5
X4 vdd iin md vdd sky130_fd_pr__pfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=16.5
X5 ml0 iin vdd vdd sky130_fd_pr__pfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=16.5
X6 ml1 iin vdd vdd sky130_fd_pr__pfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=16.5
X7 vdd iin ml2 vdd sky130_fd_pr__pfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=16.5
X8 iin iin md vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.3
X9 md iin iin vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.3
X10 n0 iin ml0 vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.3
X11 ml0 iin n0 vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.3
X12 n1 iin ml1 vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.3
X13 n1 iin ml1 vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.3
X14 ml2 iin n2 vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.3
X15 n2 iin ml2 vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.3
X16 q0 n0 sn0 vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X17 vss q2 sn0 vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X18 n0 q0 sp0 vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X19 sp0 qb2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X20 vdd q2 q0 vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X21 n0 qb2 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X22 qb0 q0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
X23 vss q0 qb0 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
X24 q1 n1 sn1 vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X25 sn1 q0 vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X26 sp1 q1 n1 vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X27 sp1 qb0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X28 q1 q0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X29 vss qb0 n1 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X30 qb1 q1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
X31 qb1 q1 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
X32 sn2 n2 q2 vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X33 sn2 q1 vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X34 n2 q2 sp2 vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X35 vdd qb1 sp2 vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X36 q2 q1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X37 n2 qb1 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X38 qb2 q2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
X39 qb2 q2 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
X40 sp2 q2 n2 vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X41 n0 vss sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.9
X42 n1 vss sky130_fd_pr__cap_mim_m3_1 l=18.9 w=18.9
X43 n2 vss sky130_fd_pr__cap_mim_m3_1 l=18.9 w=18.9
X44 q0 vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X45 q1 vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X46 q2 vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16
Cw0 iin vss 2.13e-14
Cw1 n0 vss 6.12e-15
Cw2 n1 vss 6.4e-15
Cw3 n2 vss 6.38e-15
Cw4 q0 vss 3.05e-15
Cw5 q1 vss 2.97e-15
Cw6 q2 vss 3.11e-15
Cw7 qb0 vss 2.64e-15
Cw8 qb1 vss 2.7e-15
Cw9 qb2 vss 2.58e-15
Cw10 n2 q2 4.1e-16
Cw11 n1 qb0 2.2e-16
Cw12 ml0 vss 1.87e-15
Cw13 ml1 vss 1.91e-15
Cw14 ml2 vss 1.84e-15
.ends ft_ring
