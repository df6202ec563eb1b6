ft_iref start-up from the zero-current state with the supply up

xdut vdd 0 iref ft_iref
Vsense iref load 0
* NEXT STAGE, FT_TRIM AT CODE 28 INTO A RING DIODE 0.8 V BELOW THE SUPPLY
xtrim vdd 0 load tout trim0 trim1 trim2 trim3 trim4 trim5 ft_trim
vtout vdd tout 0.8
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k
rtrim3 trim3 vdd 1k
rtrim4 trim4 vdd 1k
rtrim5 trim5 0 1k

Vdd vsup 0 {vdd}
Rsup vsup vdd 10

* ZERO-CURRENT STATE
* PMOS line and stack nodes at the rail, core and load at ground, and the
* start-up timer discharged, which is where leakage leaves it with no current.
.ic v(vdd)={vdd} v(xdut.pd)={vdd}
.ic v(xdut.pd1)={vdd} v(xdut.pd2)={vdd} v(xdut.pd3)={vdd} v(xdut.pd4)={vdd} v(xdut.pd5)={vdd} v(xdut.pd6)={vdd}
.ic v(xdut.po1)={vdd} v(xdut.po2)={vdd} v(xdut.po3)={vdd} v(xdut.po4)={vdd} v(xdut.po5)={vdd} v(xdut.po6)={vdd}
.ic v(xdut.pf1)={vdd} v(xdut.pf2)={vdd} v(xdut.pf3)={vdd} v(xdut.pf4)={vdd}
.ic v(xdut.sd1)={vdd} v(xdut.sd2)={vdd} v(xdut.sd3)={vdd} v(xdut.sd4)={vdd}
.ic v(xdut.nb)=0 v(xdut.ng)=0 v(xdut.va)=0 v(xdut.s)=0 v(xdut.sb)={vdd}
.ic v(iref)=0 v(load)=0


.control
set num_threads=1
save i(Vsense) v(xdut.sb)
tran 0.5u 2m 0 2u uic
let iout = i(Vsense)

* SETTLED CURRENT
let ifinal = -1
meas tran ifinal find iout at=1.99m
* A reference that never leaves zero has no settling time, so it is given the whole run, which
* fails the row, rather than ending the run with no figure.
if ifinal < 1n
  echo iref_start: output current $&ifinal A at the end, the reference never started
  echo settle_us = 2000
  quit 0
end

* SETTLING INTO 5 PERCENT
* The boost overshoots, so the figure is the later of the last crossings of
* 95 % and of 105 % of the settled current.
let low_level = 0.95*ifinal
let high_level = 1.05*ifinal
let t_low = -1
meas tran t_low when iout=low_level cross=last
if t_low < 0
  echo error: output never crosses 95 percent of its settled value
  quit 1
end
let ipeak = -1
meas tran ipeak max iout
let t_high = 0
if ipeak > high_level
  let t_high = -1
  meas tran t_high when iout=high_level cross=last
  if t_high < 0
    echo error: overshoot above 105 percent has no last crossing
    quit 1
  end
end
let settle = t_low
if t_high > t_low
  let settle = t_high
end
let settle_us = settle*1e6
echo settled output $&ifinal A, peak $&ipeak A
echo settle_us = $&settle_us
.endc
.end
