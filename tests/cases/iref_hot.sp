ft_iref output current into ft_trim at code 28
Vdd vdd 0 1.8
xdut vdd 0 iref ft_iref
Vsense iref load 0
xtrim vdd 0 load tout trim0 trim1 trim2 trim3 trim4 trim5 ft_trim
vtout vdd tout 0.8
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k
rtrim3 trim3 vdd 1k
rtrim4 trim4 vdd 1k
rtrim5 trim5 0 1k

* OPERATING POINT, BY SOURCE STEPPING FROM ZERO SUPPLY
.options gminsteps=0 noopiter

.control
set num_threads=1
op
let va_op = v(xdut.va)
if va_op < 0.1
  echo error: reference not running, va $&va_op V
  quit 1
end
let iref_na = -i(Vsense)*1e9
echo iref_na = $&iref_na
.endc
.end
