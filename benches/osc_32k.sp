foyertimer_32k oscillator at code 28 into a standard-cell load

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 10
vload vload 0 {vdd}

* TRIM CODE 28
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k
rtrim3 trim3 vdd 1k
rtrim4 trim4 vdd 1k
rtrim5 trim5 0 1k

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 clk foyertimer_32k
xload clk 0 0 vload vload clkb sky130_fd_sc_hd__inv_1

* START STATE, STAGE 0 ON
.ic v(xdut.xring_n0)={vdd} v(xdut.q0)=0 v(xdut.xring_qb0)={vdd}
.ic v(xdut.xring_n1)=0 v(xdut.xring_q1)={vdd} v(xdut.xring_qb1)=0
.ic v(xdut.xring_n2)=0 v(xdut.xring_q2)={vdd} v(xdut.xring_qb2)=0

* OPERATING POINT, BY SOURCE STEPPING FROM ZERO SUPPLY
.options gminsteps=0 noopiter

* A 30 us period feels the step error four times as much as a 125 us one, so the run is held to
* reltol 1e-5, at which single periods scatter by under 0.01 %.
.options reltol=1e-5

.control
set num_threads=1
save v(clk) v(vsup) i(vsup)
tran 5n 260u 0 0.1u
let vmid = v(vsup)[0]/2
let vlow = v(vsup)[0]*0.1
let vhigh = v(vsup)[0]*0.9

* PERIOD OVER FOUR WHOLE PERIODS AFTER THE FIRST EDGE
meas tran tstart when v(clk)=$&vmid rise=2
meas tran tstop when v(clk)=$&vmid rise=6
let period = (tstop - tstart)/4
let freq_khz = 1e-3/period
echo "freq_khz = $&freq_khz"

* EDGES AT THE LOAD
meas tran trise trig v(clk) val=$&vlow rise=3 targ v(clk) val=$&vhigh rise=3
meas tran tfall trig v(clk) val=$&vhigh fall=3 targ v(clk) val=$&vlow fall=3
let edge = trise
if tfall > trise
  let edge = tfall
end
let edge_ns = 1e9*edge
echo "edge_ns = $&edge_ns"

* SUPPLY POWER OVER THE SAME WHOLE PERIODS
meas tran isup avg i(vsup) from=$&tstart to=$&tstop
let total_nw = -isup*v(vsup)[0]*1e9
echo "total_nw = $&total_nw"
.endc
.end
