ft_iref loop phase margin, Middlebrook's voltage and current injection at the gate resistor

xdut vdd 0 iref ft_iref
* NEXT STAGE, FT_TRIM AT CODE 28 INTO A RING DIODE 0.8 V BELOW THE SUPPLY
xtrim vdd 0 iref tout trim0 trim1 trim2 trim3 trim4 trim5 ft_trim
vtout vdd tout 0.8
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k
rtrim3 trim3 vdd 1k
rtrim4 trim4 vdd 1k
rtrim5 trim5 0 1k

Vdd vsup 0 {vdd}
Rsup vsup vdd 10

* OPERATING POINT
* By source stepping alone, which follows the solution up from every supply at zero. Gmin stepping
* has ended with the res_xhigh_po bodies at megavolts, and a first Newton solve at full supply
* has no such path to follow.
.options gminsteps=0 noopiter

* INJECTION AT THE NG END OF XRG
* Every loop of the core passes through xrg, and nb and ng are both high-impedance nodes, so
* neither injection alone reads the loop gain. A current source across xrg is the Norton form
* of a voltage source in series with it at its ng end (vinj = 1 A times its resistance, read from
* an identical resistor at the same corner, its length scaled by xhigh_tc as the extraction's is). A current source into ng injects at the same point.
xrcopy rtest 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={100*xhigh_tc}
Vrtest rtest 0 dc 0.01
Ivolt xdut.nb xdut.ng dc 0 ac 1
Icurr 0 xdut.ng dc 0 ac 0

.control
set num_threads=1

* OPERATING POINT
op
let va_op = v(xdut.va)
if va_op < 0.1
  echo error: reference not running at the operating point, va $&va_op V
  quit 1
end
let rgate = 0.01/abs(i(Vrtest))
set rgate_value = "$&rgate"

* VOLTAGE INJECTION
* Tv = -v(driving side)/v(ng), with the driving side at v(ng) - vinj.
ac dec 50 1 100meg
let tv = $rgate_value/v(xdut.ng) - 1

* CURRENT INJECTION
* Ti = current into xrg from ng over current into the gate side of ng.
alter Ivolt acmag=0
alter Icurr acmag=1
ac dec 50 1 100meg
let iy = (v(xdut.ng) - v(xdut.nb))/$rgate_value
let ti = iy/(1 - iy)

* LOOP GAIN
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(tloop)
let tphase = cph(tloop)*180/pi
let phase_dc = tphase[0]
let gain_dc = tmag[0]
if abs(phase_dc) > 20
  echo error: loop gain not positive at low frequency, phase $&phase_dc deg
  quit 1
end
let fc = -1
meas ac fc when tmag=1 fall=1
if fc < 0
  echo error: loop gain never crosses unity
  quit 1
end
meas ac phase_fc find tphase at=$&fc
let pm = 180 + phase_fc

* VOLTAGE INJECTION ALONE, FOR COMPARISON
let tvmag = mag(ac1.tv)
let tvphase = cph(ac1.tv)*180/pi
let fcv = -1
meas ac fcv when tvmag=1 fall=1
let pmv = -1
if fcv > 0
  meas ac phase_fcv find tvphase at=$&fcv
  let pmv = 180 + phase_fcv
end
echo loop gain at dc $&gain_dc, crossover $&fc Hz
echo voltage injection alone: crossover $&fcv Hz, margin $&pmv deg
echo pm_deg = $&pm
.endc
.end
