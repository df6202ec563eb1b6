foyertimer_32k period jitter estimate from the noise of a charging stage

* SUPPLY AND TRIM CODE 28
vsup vsup 0 {vdd}
rsup vsup vdd 10
vload vload 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k
rtrim3 trim3 vdd 1k
rtrim4 trim4 vdd 1k
rtrim5 trim5 0 1k
xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 clk foyertimer_32k
xload clk 0 0 vload vload clkb sky130_fd_sc_hd__inv_1

* OPERATING POINT
* By source stepping alone, which follows the solution up from every supply at zero. Gmin stepping
* has ended with the res_xhigh_po bodies at megavolts, and a first Newton solve at full supply
* has no such path to follow.
.options gminsteps=0 noopiter

* CHARGING STAGE HELD AT HALF ITS TRIP
* Stage 2 charges while stage 0 is on and stage 1 is in reset. A noiseless 1 kOhm to 0.2 V holds
* n2 in that state for the operating point, and the probe refers every noise to a current into n2.
* q2 floats high while its stage charges, so a noiseless resistor to the supply stands in for
* the charge that keeps it there.
rhold xdut.xring_n2 vhold 1k noisy=0
vhold vhold 0 0.2
rholdq xdut.xring_q2 vdd 1k noisy=0
iprobe 0 xdut.xring_n2 dc 0 ac 1

* The operating point finds the latches metastable with nodesets alone, so the two other
* stages are held in their states by noiseless resistors too.
rholdq0 xdut.q0 0 1k noisy=0
rholdn0 xdut.xring_n0 vdd 1k noisy=0
rholdq1 xdut.xring_q1 vdd 1k noisy=0
rholdn1 xdut.xring_n1 0 1k noisy=0

* REFERENCE RESISTOR COPY
* Ten segments as in ft_iref, lengths scaled by xhigh_tc as the extraction's are, biased at the
* reference's own va, so rref is read at the resistor's operating voltage.
erref rtop 0 xdut.xiref_va 0 1
xrref1 rtop rr1 0 sky130_fd_pr__res_xhigh_po w=0.35 l={434.5*xhigh_tc}
xrref2 rr1 rr2 0 sky130_fd_pr__res_xhigh_po w=0.35 l={434.5*xhigh_tc}
xrref3 rr2 rr3 0 sky130_fd_pr__res_xhigh_po w=0.35 l={434.5*xhigh_tc}
xrref4 rr3 rr4 0 sky130_fd_pr__res_xhigh_po w=0.35 l={434.5*xhigh_tc}
xrref5 rr4 rr5 0 sky130_fd_pr__res_xhigh_po w=0.35 l={434.5*xhigh_tc}
xrref6 rr5 rr6 0 sky130_fd_pr__res_xhigh_po w=0.35 l={434.5*xhigh_tc}
xrref7 rr6 rr7 0 sky130_fd_pr__res_xhigh_po w=0.35 l={434.5*xhigh_tc}
xrref8 rr7 rr8 0 sky130_fd_pr__res_xhigh_po w=0.35 l={434.5*xhigh_tc}
xrref9 rr8 rr9 0 sky130_fd_pr__res_xhigh_po w=0.35 l={434.5*xhigh_tc}
xrref10 rr9 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={434.5*xhigh_tc}

* RESISTOR NOISE CHECK
* A res_xhigh_po on its own, to see whether the kit's behavioural body makes thermal noise.
xrcheck rcheck 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=100
icheck 0 rcheck dc 100n ac 1

.control
set num_threads=1
op
let rref_mohm = -v(rtop)/i(erref)*1e-6
echo "rref_mohm = $&rref_mohm"
let ileg_na = i(vhold)*1e9
let rcheck_mohm = v(rcheck)/100e-9*1e-6
echo "ileg_na = $&ileg_na"
echo "rcheck_mohm = $&rcheck_mohm"
echo "vn2 = $&v(xdut.xring_n2)"
echo "vq0 = $&v(xdut.q0)"
echo "vq1 = $&v(xdut.xring_q1)"

* The last argument, points per summary, makes noise1 hold each device's own output noise as
* well, which the post script splits by source.
noise v(xdut.xring_n2) iprobe dec 20 1 10meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata jitter_leg.txt inoise_spectrum
wrdata jitter_sources.txt all

noise v(rcheck) icheck dec 5 10 1k
setplot noise3
wrdata jitter_rcheck.txt onoise_spectrum
.endc
.end
