ft_schmitt alone: input thresholds on slow ramps, into a standard-cell load

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 10
vload vload 0 {vdd}

* INPUT RAMPS
* Each threshold includes the trigger's delay at this slope, so the 10 us ramp
* is part of the row and must not change without new bounds.
vramp ramp 0 pwl(0 0 2u 0 12u {vdd} 14u {vdd} 24u 0 26u 0)
rramp ramp in 100k

xdut vdd 0 in out ft_schmitt
xload out 0 0 vload vload outb sky130_fd_sc_hd__inv_1

* OPERATING POINT, BY SOURCE STEPPING FROM ZERO SUPPLY
.options gminsteps=0 noopiter

.control
set num_threads=1
save v(in) v(out) v(vsup)
tran 5n 26u 0 10n
let vmid = v(vsup)[0]/2

* INPUT WHERE OUT CROSSES MID-SUPPLY
meas tran in_rise find v(in) when v(out)=$&vmid rise=1
meas tran in_fall find v(in) when v(out)=$&vmid fall=1
let hyst = in_rise - in_fall
echo "rise_v = $&in_rise"
echo "fall_v = $&in_fall"
echo "hyst_v = $&hyst"
.endc
.end
