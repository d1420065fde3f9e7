bukit-clock start-up as vctrl ramps from 0 V with en high
.include ../spice/bukit_clock.spice
.param vdd=1.8

* loop filter starts empty, so vctrl sits at 0 V and then ramps to 0.9 V
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Vground vss 0 0
Vcontrol vctrl_source 0 PWL(0 0 10n 0 30n 0.9)
Rcontrol vctrl_source vctrl 1k
Venable en_source 0 PWL(0 0 0.2n 0 0.3n {vdd})
Renable en_source en 100

Xdut vdd vss en vctrl clk clk_div8 bukit_clock
Cclk clk vss 50f

.options method=gear
.options klu
* Stepped at 5 ps like the start-up bench, whose times at ss_hot did not move from 2 ps
.tran 5p 50n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata ramp.dat v(xdut.ringp) v(xdut.ringn) v(clk)
rusage time
.endc
.end
