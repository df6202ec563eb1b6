* foyertimer_32k top level
.subckt foyertimer_32k vdd vss trim0 trim1 trim2 trim3 trim4 trim5 clk
xiref vdd vss iref ft_iref
xtrim vdd vss iref ringin trim0 trim1 trim2 trim3 trim4 trim5 ft_trim
xring vdd vss ringin q0 ft_ring_32k
xschmitt vdd vss q0 clk ft_schmitt
.ends foyertimer_32k
