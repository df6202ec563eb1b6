ft_iref reference resistor against xhigh_tc

Vdd vdd 0 1.8
xdut vdd 0 iref ft_iref
Vload iref 0 0.3

* Force the top of the resistor and turn the follower off, so that the
* forcing source carries the resistor current alone.
Vforce xdut.va 0 0.2
Vgate xdut.ng 0 0

* OPERATING POINT, BY SOURCE STEPPING FROM ZERO SUPPLY
.options gminsteps=0 noopiter

.control
set num_threads=1
op
let rref = 0.2/abs(i(Vforce))
echo rref_ohm = $&rref
.endc
.end
