ft_iref alone: settled reference current into ft_trim at code 28, from the zero-current state
.include $ROOT/spice/ft_trim.spice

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
* PMOS line and stack nodes at the rail, core and load at ground, start-up
* timer discharged. The reference must leave this state through xms.
.ic v(vdd)={vdd} v(xdut.pd)={vdd}
.ic v(xdut.pd1)={vdd} v(xdut.pd2)={vdd} v(xdut.pd3)={vdd} v(xdut.pd4)={vdd} v(xdut.pd5)={vdd} v(xdut.pd6)={vdd}
.ic v(xdut.po1)={vdd} v(xdut.po2)={vdd} v(xdut.po3)={vdd} v(xdut.po4)={vdd} v(xdut.po5)={vdd} v(xdut.po6)={vdd}
.ic v(xdut.pf1)={vdd} v(xdut.pf2)={vdd} v(xdut.pf3)={vdd} v(xdut.pf4)={vdd}
.ic v(xdut.sd1)={vdd} v(xdut.sd2)={vdd} v(xdut.sd3)={vdd} v(xdut.sd4)={vdd}
.ic v(xdut.nb)=0 v(xdut.ng)=0 v(xdut.va)=0 v(xdut.s)=0 v(xdut.sb)={vdd}
.ic v(iref)=0 v(load)=0

.control
set num_threads=1
save i(Vsense)
tran 0.5u 1.5m 0 2u uic
let iout = i(Vsense)

* SETTLED CURRENT
* Mean over the last 100 us, against the mean 200 us earlier to show that it has settled.
meas tran i_late avg iout from=1.4m to=1.5m
meas tran i_early avg iout from=1.2m to=1.3m
let iref_na = i_late*1e9
let drift_pct = 100*abs(i_late - i_early)/abs(i_late)
echo "iref_na = $&iref_na"
echo "iref_drift_pct = $&drift_pct"
.endc
.end
