* Resistor scaled like the reference resistor of ft_iref
.subckt scaled a b
R1 a b {1k*xhigh_tc}
.ends
