ft_ring alone: period with a fixed leg current and the top level's clock load
.include $ROOT/spice/ft_schmitt.spice

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 10
vload vload 0 {vdd}

* MIRROR INPUT
* 9.8 nA is the trim output at code 28 (r = 0.98 of 10 nA). The 100 GOhm in
* parallel stands for the trim's finite output resistance and takes about 8 pA.
iin iin 0 9.8n
rin iin 0 100G

xdut vdd 0 iin q0 ft_ring
xschmitt vdd 0 q0 clk ft_schmitt
xload clk 0 0 vload vload clkb sky130_fd_sc_hd__inv_1

* OPERATING POINT, BY SOURCE STEPPING FROM ZERO SUPPLY
.options gminsteps=0 noopiter

* START STATE, STAGE 0 ON
.ic v(xdut.n0)={vdd} v(q0)=0 v(xdut.qb0)={vdd}
.ic v(xdut.n1)=0 v(xdut.q1)={vdd} v(xdut.qb1)=0
.ic v(xdut.n2)=0 v(xdut.q2)={vdd} v(xdut.qb2)=0

.control
set num_threads=1
save v(clk) v(vsup) v(xdut.n0) v(xdut.n1) v(xdut.n2)
tran 20n 640u 0 0.1u
let vmid = v(vsup)[0]/2

* PERIOD OVER TWO WHOLE PERIODS AFTER THE FIRST EDGE
meas tran tstart when v(clk)=$&vmid rise=2
meas tran tstop when v(clk)=$&vmid rise=4
let period = (tstop - tstart)/2
let freq_khz = 1e-3/period
echo "freq_khz = $&freq_khz"

* TRIGGER NODES FOR THE FLIP TIME
set wr_singlescale
set wr_vecnames
wrdata ring_nodes.txt v(clk) v(vsup) v(xdut.n0) v(xdut.n1) v(xdut.n2)
.endc
.end
