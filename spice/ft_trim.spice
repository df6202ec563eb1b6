* ft_trim: NMOS master mirror with 6-bit binary trim of its output ratio
.subckt ft_trim vdd vss iin iout trim0 trim1 trim2 trim3 trim4 trim5

* INPUT, 100 UNITS
* Every m=N also carries the kit's mult=N. Without it the N copies share the draw of one unit,
* and a 100-unit side simulates ten times its real mismatch.
* A unit is a self-cascode pair with both gates on iin: the long bottom device sets the
* current and the wide top device holds its drain near 0.1 V, so no cascode bias branch is needed.
xmbi xi  iin vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 m=100 mult=100 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 2000 um2 a side for 0.3 % sigma in weak inversion
xmti iin iin xi  vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=100 mult=100 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; W/L 80 times the bottom's, holds xi at 4 UT

* BASE LEG, 70 UNITS, ALWAYS ON
xmb70 x70 iin vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 m=70 mult=70 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt70 iout iin x70 vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=70 mult=70 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BINARY LEGS
* Switches sit on the drain side, so an on switch adds no error to the mirror.
* L 2 keeps an off switch below 1 pA at ff and 70 C against a 0.1 nA unit.
xmb1 x1 iin vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1 y1 iin x1  vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms1 iout trim0 y1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

xmb2 x2 iin vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2 y2 iin x2  vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 iout trim1 y2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

xmb4 x4 iin vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4 y4 iin x4  vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms4 iout trim2 y4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

xmb8 x8 iin vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt8 y8 iin x8  vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms8 iout trim3 y8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

xmb16 x16 iin vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt16 y16 iin x16 vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms16 iout trim4 y16 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

xmb32 x32 iin vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt32 y32 iin x32 vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms32 iout trim5 y32 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends ft_trim
