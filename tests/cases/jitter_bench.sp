* period jitter estimate, a small bench around the macro as the jitter deck places it
.param vdd=1.8
.include cells.spice
vsup vsup 0 {vdd}
rsup vsup vdd 10
xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 clk foyertimer
xload clk 0 0 vsup vsup clkb sky130_fd_sc_hd__inv_1
rhold xdut.xring_n2 vhold 1k noisy=0
vhold vhold 0 0.2
iprobe 0 xdut.xring_n2 dc 0 ac 1
.options gminsteps=0 noopiter
erref rtop 0 xdut.xiref_va 0 1
xrref1 rtop 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={434.5*xhigh_tc}
.control
set num_threads=1
op
noise v(xdut.xring_n2) iprobe dec 20 1 10meg 1
.endc
.end
