bukit-clock supply current with en low
.include ../spice/bukit_clock.spice
.param vdd=1.8 vctrl=0.9

* supply, control and enable through real source impedances
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Vground vss 0 0
Vcontrol vctrl_source 0 {vctrl}
Rcontrol vctrl_source vctrl 1k
Venable en_source 0 0
Renable en_source en 100

Xdut vdd vss en vctrl clk clk_div8 bukit_clock
Cclk clk vss 50f

.options method=gear
.options klu
.tran 100p 400n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata standby.dat i(vsupply) v(clk) v(xdut.vring) @m.xdut.xconv.xmpen.msky130_fd_pr__pfet_01v8[id] @m.xdut.xconv.xmpb1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xconv.xmpb2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xconv.xmpy1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xconv.xmpy2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xconv.xmpd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xconv.xmpd2.msky130_fd_pr__pfet_01v8[id]
rusage time
.endc
.end
