foyertimer_32k start-up from a 100 us supply ramp, against a copy started with one stage on

* RAMPED PART, EVERY NODE FROM ZERO
vsup vsup 0 pwl(0 0 100u {vdd})
rsup vsup vdd 10
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k
rtrim3 trim3 vdd 1k
rtrim4 trim4 vdd 1k
rtrim5 trim5 0 1k
xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 clk foyertimer_32k
xload clk 0 0 vsup vsup clkb sky130_fd_sc_hd__inv_1

* REFERENCE PART, SETTLED WITH STAGE 0 ON
vsupref vsupref 0 {vdd}
rsupref vsupref vddref 10
rtrimref0 trimref0 0 1k
rtrimref1 trimref1 0 1k
rtrimref2 trimref2 vddref 1k
rtrimref3 trimref3 vddref 1k
rtrimref4 trimref4 vddref 1k
rtrimref5 trimref5 0 1k
xref vddref 0 trimref0 trimref1 trimref2 trimref3 trimref4 trimref5 clkref foyertimer_32k
xloadref clkref 0 0 vsupref vsupref clkrefb sky130_fd_sc_hd__inv_1
.ic v(xref.xring_n0)={vdd} v(xref.q0)=0 v(xref.xring_qb0)={vdd}
.ic v(xref.xring_n1)=0 v(xref.xring_q1)={vdd} v(xref.xring_qb1)=0
.ic v(xref.xring_n2)=0 v(xref.xring_q2)={vdd} v(xref.xring_qb2)=0

* OPERATING POINT, BY SOURCE STEPPING FROM ZERO SUPPLY
.options gminsteps=0 noopiter

* A 30 us period feels the step error four times as much as a 125 us one. At reltol 1e-4 single
* periods scatter by 0.03 to 0.16 %, against the 0.1 % settling bound; at 1e-5 by under 0.01 %.
.options reltol=1e-5

.control
set num_threads=1
* xdut.iref, the ft_trim input's gate line, is written for the start-up plot alone.
save v(clk) v(clkref) v(vsupref) v(xdut.iref)
* The window holds the settling limit of 2 ms and three periods after it at ss_cold (38 us each).
tran 100n 2.2m 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(clk) v(clkref) v(vsupref) v(xdut.iref)
.endc
.end
