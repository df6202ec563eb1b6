foyertimer supply power by block at code 28
* The four blocks are placed here as in foyertimer.spice, with the same wire loads, so that each
* block's vdd pin gets an ammeter. ngspice's .probe reaches only top-level instances.

* SUPPLY AND AMMETERS
vsup vsup 0 {vdd}
rsup vsup vdd 10
viref vdd vdd_iref 0
vtrim vdd vdd_trim 0
vring vdd vdd_ring 0
vschmitt vdd vdd_schmitt 0
vload vload 0 {vdd}

* TRIM CODE 28
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k
rtrim3 trim3 vdd 1k
rtrim4 trim4 vdd 1k
rtrim5 trim5 0 1k

* BLOCKS
xiref vdd_iref 0 iref ft_iref
xtrim vdd_trim 0 iref ringin trim0 trim1 trim2 trim3 trim4 trim5 ft_trim
xring vdd_ring 0 ringin q0 ft_ring
xschmitt vdd_schmitt 0 q0 clk ft_schmitt
xload clk 0 0 vload vload clkb sky130_fd_sc_hd__inv_1

* WIRE LOAD
cwire_iref iref 0 30f
cwire_ringin ringin 0 30f
cwire_q0 q0 0 10f

* START STATE, STAGE 0 ON
.ic v(xring.n0)={vdd} v(q0)=0 v(xring.qb0)={vdd}
.ic v(xring.n1)=0 v(xring.q1)={vdd} v(xring.qb1)=0
.ic v(xring.n2)=0 v(xring.q2)={vdd} v(xring.qb2)=0

.control
set num_threads=1
save v(clk) v(vsup) i(vsup) i(viref) i(vtrim) i(vring) i(vschmitt)
tran 20n 850u 0 0.1u
let vmid = v(vsup)[0]/2

* THREE WHOLE PERIODS AFTER THE FIRST EDGE
meas tran tstart when v(clk)=$&vmid rise=2
meas tran tstop when v(clk)=$&vmid rise=5

* SUPPLY POWER
meas tran isup avg i(vsup) from=$&tstart to=$&tstop
let total_nw = -isup*v(vsup)[0]*1e9
echo "total_nw = $&total_nw"

* POWER BY BLOCK
meas tran iiref avg i(viref) from=$&tstart to=$&tstop
meas tran itrim avg i(vtrim) from=$&tstart to=$&tstop
meas tran iring avg i(vring) from=$&tstart to=$&tstop
meas tran ischmitt avg i(vschmitt) from=$&tstart to=$&tstop
let iref_nw = iiref*v(vsup)[0]*1e9
let trim_nw = itrim*v(vsup)[0]*1e9
let ring_nw = iring*v(vsup)[0]*1e9
let schmitt_nw = ischmitt*v(vsup)[0]*1e9
echo "iref_nw = $&iref_nw"
echo "trim_nw = $&trim_nw"
echo "ring_nw = $&ring_nw"
echo "schmitt_nw = $&schmitt_nw"

* The blocks' sum differs from the supply's only by currents that leave vdd outside the four
* pins, so a large share here means a block is fed past its ammeter.
let blocks_nw = iref_nw + trim_nw + ring_nw + schmitt_nw
let blocks_error_pct = 100*abs(blocks_nw/total_nw - 1)
echo "blocks_error_pct = $&blocks_error_pct"
.endc
.end
