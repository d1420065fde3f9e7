bukit-clock start-up from enable
.include ../spice/bukit_clock.spice
.param vdd=1.8 vctrl=0.9

* supply, control and enable through real source impedances
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Vground vss 0 0
Vcontrol vctrl_source 0 {vctrl}
Rcontrol vctrl_source vctrl 1k
Venable en_source 0 PWL(0 0 2n 0 2.1n {vdd})
Renable en_source en 100

Xdut vdd vss en vctrl clk clk_div8 bukit_clock
Cclk clk vss 50f

.options method=gear
.options klu
* At ss_hot a 5 ps step gave the same start-up times as 2 ps (5.22 and 5.23 ns)
.tran 5p 20n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(en) v(xdut.ringp) v(xdut.ringn) v(clk) v(xdut.xcore.vbp)
rusage time
.endc
.end
