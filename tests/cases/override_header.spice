* Header at 70 C, 1.98 V and the 70 C low-resistance xhigh_tc, as signoff writes one
.option seed=1
.temp 70
.param vdd=1.98
.param xhigh_tc=0.90107
