.subckt ft_ring_32k vdd vss iin q0

* DISTRIBUTION MIRROR
* The diode and every leg are each two parallel self-cascode units, so that all
* four elements are identical. A diode with more units than a leg needs series
* stacks that the legs lack, and such a diode ran 17 % off the 1:1 ratio.
* The cascode halves are kept small because their drain junctions sit on n, and a
* junction biased from the supply makes the charged capacitance follow VDD. At W 8 L 0.3
* that term and the leg's output conductance cancel to under 0.1 %/V.
xmpd0 md iin vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=16.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1320 um2 a side for matching
xmpd1 md iin vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=16.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpdc0 iin iin md vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode half, W/L 11x the lower one
xmpdc1 iin iin md vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

xmpl0a ml0 iin vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=16.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpl0b ml0 iin vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=16.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmplc0a n0 iin ml0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmplc0b n0 iin ml0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

xmpl1a ml1 iin vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=16.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpl1b ml1 iin vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=16.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmplc1a n1 iin ml1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmplc1b n1 iin ml1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

xmpl2a ml2 iin vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=16.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpl2b ml2 iin vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=16.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmplc2a n2 iin ml2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmplc2b n2 iin ml2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58


* STAGE 0 (reset by stage 2)
* C_N and C_Q are about a quarter of the 8 kHz ring's and were set on the macro's extraction,
* where the unscaled junctions, gates and routes on n and q are a larger share.
xmnt0 q0 n0 sn0 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W and L half of the 8 kHz ring's: same W/L and trip density, a quarter of the gate on n
xmnc0 sn0 q2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cut-off, no degeneration at trip
xmpt0 n0 q0 sp0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leakage is junction-limited at L 0.5
xmpc0 sp0 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cut-off
xmpr0 q0 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnr0 n0 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ its channel charge, left on n as it turns off, sets the supply slope: -2.5 %/V at L 4, +1.8 %/V at L 1
xmpi0 qb0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crowbar while q droops
xmni0 qb0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc0 n0 vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=7.527 $ 4 % short of stages 1 and 2 to leave the symmetric mode
xcq0 q0 vss sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05 $ C_Q / C_N as in the 8 kHz ring, so Vtrip stays put

* STAGE 1 (reset by stage 0)
xmnt1 q1 n1 sn1 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnc1 sn1 q0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt1 n1 q1 sp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc1 sp1 qb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr1 q1 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnr1 n1 qb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpi1 qb1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmni1 qb1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=7.87
xcq1 q1 vss sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05

* STAGE 2 (reset by stage 1)
xmnt2 q2 n2 sn2 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnc2 sn2 q1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt2 n2 q2 sp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc2 sp2 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr2 q2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnr2 n2 qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpi2 qb2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmni2 qb2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=7.87
xcq2 q2 vss sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05

.ends ft_ring_32k
