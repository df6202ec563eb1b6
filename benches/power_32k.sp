foyertimer_32k supply power at code 28, the macro's total and each block's share
* The macro's extraction is flat, so its blocks share one vdd with no ammeter between them. The
* shares come from a second copy built here from the four blocks, each from its own extraction,
* with an ammeter in each vdd. Both copies run in the same transient, each over its own periods.

* SUPPLIES AND AMMETERS
vsup vsup 0 {vdd}
rsup vsup vdd 10
vsupblocks vsupblocks 0 {vdd}
rsupblocks vsupblocks vddblocks 10
viref vddblocks vdd_iref 0
vtrim vddblocks vdd_trim 0
vring vddblocks vdd_ring 0
vschmitt vddblocks vdd_schmitt 0
vload vload 0 {vdd}

* TRIM CODE 28
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k
rtrim3 trim3 vdd 1k
rtrim4 trim4 vdd 1k
rtrim5 trim5 0 1k
rtrimblocks0 trimblocks0 0 1k
rtrimblocks1 trimblocks1 0 1k
rtrimblocks2 trimblocks2 vddblocks 1k
rtrimblocks3 trimblocks3 vddblocks 1k
rtrimblocks4 trimblocks4 vddblocks 1k
rtrimblocks5 trimblocks5 0 1k

* MACRO
xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 clk foyertimer_32k
xload clk 0 0 vload vload clkb sky130_fd_sc_hd__inv_1

* BLOCKS, CONNECTED AS IN THE MACRO
xiref vdd_iref 0 iref ft_iref
xtrim vdd_trim 0 iref ringin trimblocks0 trimblocks1 trimblocks2 trimblocks3 trimblocks4 trimblocks5 ft_trim
xring vdd_ring 0 ringin q0 ft_ring_32k
xschmitt vdd_schmitt 0 q0 clkblocks ft_schmitt
xloadblocks clkblocks 0 0 vload vload clkblocksb sky130_fd_sc_hd__inv_1

* OPERATING POINT
* By source stepping alone, which follows the solution up from every supply at zero. Gmin stepping
* has ended with the res_xhigh_po bodies at megavolts, and a first Newton solve at full supply
* has no such path to follow.
.options gminsteps=0 noopiter

* START STATE, STAGE 0 ON IN BOTH
.ic v(xdut.xring_n0)={vdd} v(xdut.q0)=0 v(xdut.xring_qb0)={vdd}
.ic v(xdut.xring_n1)=0 v(xdut.xring_q1)={vdd} v(xdut.xring_qb1)=0
.ic v(xdut.xring_n2)=0 v(xdut.xring_q2)={vdd} v(xdut.xring_qb2)=0
.ic v(xring.n0)={vdd} v(q0)=0 v(xring.qb0)={vdd}
.ic v(xring.n1)=0 v(xring.q1)={vdd} v(xring.qb1)=0
.ic v(xring.n2)=0 v(xring.q2)={vdd} v(xring.qb2)=0

.control
set num_threads=1
save v(clk) v(clkblocks) v(q0) v(vsup) i(vsup) i(vsupblocks) i(viref) i(vtrim) i(vring) i(vschmitt)
tran 5n 480u 0 0.025u
set wr_singlescale
set wr_vecnames
wrdata power_blocks.txt v(clkblocks) v(q0) i(vring) i(vschmitt)
let vmid = v(vsup)[0]/2

* MACRO, TEN WHOLE PERIODS AFTER THE FIRST EDGE
meas tran tstart when v(clk)=$&vmid rise=2
meas tran tstop when v(clk)=$&vmid rise=12
meas tran isup avg i(vsup) from=$&tstart to=$&tstop
let total_nw = -isup*v(vsup)[0]*1e9
echo "total_nw = $&total_nw"

* BLOCKS, OVER THEIR OWN TEN PERIODS
meas tran tblocks_start when v(clkblocks)=$&vmid rise=2
meas tran tblocks_stop when v(clkblocks)=$&vmid rise=12
meas tran iiref avg i(viref) from=$&tblocks_start to=$&tblocks_stop
meas tran itrim avg i(vtrim) from=$&tblocks_start to=$&tblocks_stop
meas tran iring avg i(vring) from=$&tblocks_start to=$&tblocks_stop
meas tran ischmitt avg i(vschmitt) from=$&tblocks_start to=$&tblocks_stop
let iref_nw = iiref*v(vsup)[0]*1e9
let trim_nw = itrim*v(vsup)[0]*1e9
let ring_nw = iring*v(vsup)[0]*1e9
let schmitt_nw = ischmitt*v(vsup)[0]*1e9
echo "iref_nw = $&iref_nw"
echo "trim_nw = $&trim_nw"
echo "ring_nw = $&ring_nw"
echo "schmitt_nw = $&schmitt_nw"

* The blocks' sum differs from the macro's total by what the top-level wiring costs and by any
* current that leaves vdd past the four ammeters, so a large share means one of the two is wrong.
let blocks_nw = iref_nw + trim_nw + ring_nw + schmitt_nw
let blocks_error_pct = 100*abs(blocks_nw/total_nw - 1)
echo "blocks_error_pct = $&blocks_error_pct"
.endc
.end
