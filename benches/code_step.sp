foyertimer periods after the largest trim code step, up and down

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 10

* UP, CODE 0 TO 63 AT 200 US
vcodeup codeup 0 pwl(0 0 200u 0 200.001u {vdd})
rtrimup0 codeup trimup0 1k
rtrimup1 codeup trimup1 1k
rtrimup2 codeup trimup2 1k
rtrimup3 codeup trimup3 1k
rtrimup4 codeup trimup4 1k
rtrimup5 codeup trimup5 1k
xup vdd 0 trimup0 trimup1 trimup2 trimup3 trimup4 trimup5 clkup foyertimer
xloadup clkup 0 0 vdd vdd clkupb sky130_fd_sc_hd__inv_1

* DOWN, CODE 63 TO 0 AT 200 US
vcodedown codedown 0 pwl(0 {vdd} 200u {vdd} 200.001u 0)
rtrimdown0 codedown trimdown0 1k
rtrimdown1 codedown trimdown1 1k
rtrimdown2 codedown trimdown2 1k
rtrimdown3 codedown trimdown3 1k
rtrimdown4 codedown trimdown4 1k
rtrimdown5 codedown trimdown5 1k
xdown vdd 0 trimdown0 trimdown1 trimdown2 trimdown3 trimdown4 trimdown5 clkdown foyertimer
xloaddown clkdown 0 0 vdd vdd clkdownb sky130_fd_sc_hd__inv_1

* OPERATING POINT
* By source stepping alone, which follows the solution up from every supply at zero. Gmin stepping
* has ended with the res_xhigh_po bodies at megavolts, and a first Newton solve at full supply
* has no such path to follow.
.options gminsteps=0 noopiter

* START STATE, STAGE 0 ON, BIAS SETTLED AT THE FIRST CODE
.ic v(xup.xring_n0)={vdd} v(xup.q0)=0 v(xup.xring_qb0)={vdd}
.ic v(xup.xring_n1)=0 v(xup.xring_q1)={vdd} v(xup.xring_qb1)=0
.ic v(xup.xring_n2)=0 v(xup.xring_q2)={vdd} v(xup.xring_qb2)=0
.ic v(xdown.xring_n0)={vdd} v(xdown.q0)=0 v(xdown.xring_qb0)={vdd}
.ic v(xdown.xring_n1)=0 v(xdown.xring_q1)={vdd} v(xdown.xring_qb1)=0
.ic v(xdown.xring_n2)=0 v(xdown.xring_q2)={vdd} v(xdown.xring_qb2)=0

.control
set num_threads=1
save v(clkup) v(clkdown) v(codeup) v(codedown) v(vsup)
tran 100n 3.8m 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata code_step.txt v(clkup) v(clkdown) v(codeup) v(codedown) v(vsup)
.endc
.end
