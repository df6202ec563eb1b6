.subckt ft_iref vdd vss iref
.param LENGTH=434.5

* REFERENCE CORE
* Three fingers rather than four raise Vgs1 and shrink the trip's offset above it. With four, the
* ring over-compensated the resistor hot, 8.2 % low after trim at sf and 70 C.
xmn1 nb va vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=3 mult=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; L 2 for matching
xmn2 pd ng va vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; follower, sets Vgs1 across R
* Every loop of the core passes through this gate resistor, so the loop
* bench injects across it. Its pole with the gate of xmn2 lies at a few MHz.
xrg nb ng vss sky130_fd_pr__res_xhigh_po w=0.35 l={100*xhigh_tc}
xcc nb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; dominant pole of the Vgs/R loop

* Ten segments, because one 4 mm body can converge to a false operating point.
xr1 va r1 vss sky130_fd_pr__res_xhigh_po w=0.35 l={LENGTH*xhigh_tc}
xr2 r1 r2 vss sky130_fd_pr__res_xhigh_po w=0.35 l={LENGTH*xhigh_tc}
xr3 r2 r3 vss sky130_fd_pr__res_xhigh_po w=0.35 l={LENGTH*xhigh_tc}
xr4 r3 r4 vss sky130_fd_pr__res_xhigh_po w=0.35 l={LENGTH*xhigh_tc}
xr5 r4 r5 vss sky130_fd_pr__res_xhigh_po w=0.35 l={LENGTH*xhigh_tc}
xr6 r5 r6 vss sky130_fd_pr__res_xhigh_po w=0.35 l={LENGTH*xhigh_tc}
xr7 r6 r7 vss sky130_fd_pr__res_xhigh_po w=0.35 l={LENGTH*xhigh_tc}
xr8 r7 r8 vss sky130_fd_pr__res_xhigh_po w=0.35 l={LENGTH*xhigh_tc}
xr9 r8 r9 vss sky130_fd_pr__res_xhigh_po w=0.35 l={LENGTH*xhigh_tc}
xr10 r9 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l={LENGTH*xhigh_tc}

* PMOS DIODE, SELF-CASCODE
* Six W 14 L 16 in series (1344 um2) and a short drain-side device. L 20 left the gate line
* settling 572 us after the boost at ff, 70 C, res and cap high, against 500 us.
xmpd1 pd1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=16 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmpd2 pd2 pd pd1 vdd sky130_fd_pr__pfet_01v8 w=14 l=16 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmpd3 pd3 pd pd2 vdd sky130_fd_pr__pfet_01v8 w=14 l=16 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmpd4 pd4 pd pd3 vdd sky130_fd_pr__pfet_01v8 w=14 l=16 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmpd5 pd5 pd pd4 vdd sky130_fd_pr__pfet_01v8 w=14 l=16 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmpd6 pd6 pd pd5 vdd sky130_fd_pr__pfet_01v8 w=14 l=16 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmpdc pd pd pd6 vdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* OUTPUT, SAME COMPOSITE AS THE DIODE
xmpo1 po1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=16 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmpo2 po2 pd po1 vdd sky130_fd_pr__pfet_01v8 w=14 l=16 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmpo3 po3 pd po2 vdd sky130_fd_pr__pfet_01v8 w=14 l=16 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmpo4 po4 pd po3 vdd sky130_fd_pr__pfet_01v8 w=14 l=16 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmpo5 po5 pd po4 vdd sky130_fd_pr__pfet_01v8 w=14 l=16 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmpo6 po6 pd po5 vdd sky130_fd_pr__pfet_01v8 w=14 l=16 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmpoc iref pd po6 vdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* FEEDBACK MIRROR INTO XMN1
* 448 um2, and narrower than the diode, so it is drawn longer for the same
* current. Its mismatch reaches Iref divided by about 8.
xmpf1 pf1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=16 m=2 mult=2 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmpf2 pf2 pd pf1 vdd sky130_fd_pr__pfet_01v8 w=3.5 l=16 m=2 mult=2 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmpf3 pf3 pd pf2 vdd sky130_fd_pr__pfet_01v8 w=3.5 l=16 m=2 mult=2 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmpf4 pf4 pd pf3 vdd sky130_fd_pr__pfet_01v8 w=3.5 l=16 m=2 mult=2 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmpfc nb pd pf4 vdd sky130_fd_pr__pfet_01v8 w=3.5 l=1 m=2 mult=2 ad=1.02 as=1.02 pd=7.58 ps=7.58

* START-UP AND GATE-LINE BOOST
* xms pulls the PMOS line down until the detector, a narrow copy of the diode,
* has charged xcs past the inverter threshold. The charge delivered into iref
* then varies little with the boost current (24 to 33 pC over the corners).
xmsd1 sd1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmsd2 sd2 pd sd1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmsd3 sd3 pd sd2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmsd4 sd4 pd sd3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmsd5 s pd sd4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcs s vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; boost charge timer, holds s low at power-up

* Off-state leakage of an NMOS 2.5 times wider than xmn1 holds s low in the
* zero-current state, where the core runs on the leakage of xmn1 and the
* narrow detector copies up to 1.5 times the diode current. Running, the
* detector sources about 0.27 of Iref against it.
xmsl s vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=10 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

xmip sb s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin sb s vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms pd sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost current, 1.7 uA peak at tt
.ends ft_iref
