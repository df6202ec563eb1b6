ft_trim alone: mirror ratio at codes 0 and 63

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 10

* INPUT
* 10 nA is ft_iref's output. The 100 GOhm in parallel stands for the reference's finite
* output resistance and takes about 5 pA.
iref 0 src 10n
rref src 0 100G
vsense_in src iin 0

* OUTPUT INTO A RING DIODE 0.8 V BELOW THE SUPPLY
vdiode vdd tout 0.8
vsense_out tout iout 0

* OPERATING POINT, BY SOURCE STEPPING FROM ZERO SUPPLY
.options gminsteps=0 noopiter

* TRIM CODE
* Every pin has 1 kOhm to one rail and 1 TOhm to the other. A .param is fixed when the deck is
* read, so the control block swaps the two values with alterparam and reset.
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

xdut vdd 0 iin iout trim0 trim1 trim2 trim3 trim4 trim5 ft_trim

.control
set num_threads=1

* CODE 0
op
let input = i(vsense_in)
let output = i(vsense_out)
let gate = v(iin)
let middle = v(xdut.xi)
let code_level = v(trim5)
echo code 0: iin at $&gate V, xi at $&middle V, trim pins at $&code_level V, $&input A in, $&output A out
if gate < 0.2 or gate > 1.0 or middle < 0.005 or middle > gate or input < 9.9n or input > 10.1n
  echo error: code 0 operating point is not a biased mirror
  quit 1
end
let ratio_code0 = output/input
if ratio_code0 < 0.3 or ratio_code0 > 3
  echo error: code 0 ratio out of any sensible range
  quit 1
end
echo "ratio_code0 = $&ratio_code0"

* CODE 63
alterparam rlow=1T
alterparam rhigh=1k
reset
op
let input = i(vsense_in)
let output = i(vsense_out)
let gate = v(iin)
let middle = v(xdut.xi)
let code_level = v(trim5)
echo code 63: iin at $&gate V, xi at $&middle V, trim pins at $&code_level V, $&input A in, $&output A out
if gate < 0.2 or gate > 1.0 or middle < 0.005 or middle > gate or input < 9.9n or input > 10.1n
  echo error: code 63 operating point is not a biased mirror
  quit 1
end
let ratio_code63 = output/input
if ratio_code63 < 0.3 or ratio_code63 > 3
  echo error: code 63 ratio out of any sensible range
  quit 1
end
echo "ratio_code63 = $&ratio_code63"
.endc
.end
