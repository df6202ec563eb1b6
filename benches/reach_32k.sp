foyertimer_32k trim reach, codes 0 and 63 into a standard-cell load

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 10
vload vload 0 {vdd}

* TRIM CODE
* Codes 0 and 63 set all six bits alike. Every pin has 1 kOhm to one rail and 1 TOhm to the
* other. A .param is fixed when the deck is read, so the control block swaps the two values with
* alterparam and reset, which keeps the run's mismatch draw and starts again from the .ic state.
.param rlow=1k rhigh=1T
rlow0 trim0 0 {rlow}
rlow1 trim1 0 {rlow}
rlow2 trim2 0 {rlow}
rlow3 trim3 0 {rlow}
rlow4 trim4 0 {rlow}
rlow5 trim5 0 {rlow}
rhigh0 trim0 vdd {rhigh}
rhigh1 trim1 vdd {rhigh}
rhigh2 trim2 vdd {rhigh}
rhigh3 trim3 vdd {rhigh}
rhigh4 trim4 vdd {rhigh}
rhigh5 trim5 vdd {rhigh}

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 clk foyertimer_32k
xload clk 0 0 vload vload clkb sky130_fd_sc_hd__inv_1

* START STATE, STAGE 0 ON
.ic v(xdut.xring_n0)={vdd} v(xdut.q0)=0 v(xdut.xring_qb0)={vdd}
.ic v(xdut.xring_n1)=0 v(xdut.xring_q1)={vdd} v(xdut.xring_qb1)=0
.ic v(xdut.xring_n2)=0 v(xdut.xring_q2)={vdd} v(xdut.xring_qb2)=0

* OPERATING POINT, BY SOURCE STEPPING FROM ZERO SUPPLY
.options gminsteps=0 noopiter

* Ten periods and reltol 1e-5 keep the step error in the mean period near 0.01 %, as in osc_32k.
.options reltol=1e-5

.control
set num_threads=1
save v(clk) v(vsup) v(trim5)

* CODE 0
tran 20n 800u 0 0.1u
let vmid = v(vsup)[0]/2
let code_level = v(trim5)[0]
echo trim pins at $&code_level V
let tstart = -1
let tstop = -1
meas tran tstart when v(clk)=$&vmid rise=2
meas tran tstop when v(clk)=$&vmid rise=12
if tstart < 0 or tstop < 0
  echo error: code 0 gave fewer than twelve rising edges
  quit 1
end
let freq_code0_khz = 10e-3/(tstop - tstart)
echo "freq_code0_khz = $&freq_code0_khz"
set freq_code0 = "$&freq_code0_khz"

* CODE 63
alterparam rlow=1T
alterparam rhigh=1k
reset
tran 20n 450u 0 0.1u
let vmid = v(vsup)[0]/2
let code_level = v(trim5)[0]
echo trim pins at $&code_level V
let tstart = -1
let tstop = -1
meas tran tstart when v(clk)=$&vmid rise=2
meas tran tstop when v(clk)=$&vmid rise=12
if tstart < 0 or tstop < 0
  echo error: code 63 gave fewer than twelve rising edges
  quit 1
end
let freq_code63_khz = 10e-3/(tstop - tstart)
echo "freq_code63_khz = $&freq_code63_khz"

* REACH BEYOND 32.768 KHZ
let reach_low_pct = 100*(32.768 - $freq_code0)/32.768
let reach_high_pct = 100*(freq_code63_khz - 32.768)/32.768
echo "reach_low_pct = $&reach_low_pct"
echo "reach_high_pct = $&reach_high_pct"
.endc
.end
