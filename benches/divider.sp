bukit-clock divide-by-8 at the fastest clock
.include ../spice/bukit_clock.spice
.param vdd=1.8 vctrl=1.3

* supply, control and enable through real source impedances
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Vground vss 0 0
Vcontrol vctrl_source 0 {vctrl}
Rcontrol vctrl_source vctrl 1k
Venable en_source 0 PWL(0 0 0.2n 0 0.3n {vdd})
Renable en_source en 100

Xdut vdd vss en vctrl clk clk_div8 bukit_clock
Cclk clk vss 50f

.options method=gear
.options klu
.save v(clk) v(clk_div8)
.tran 2p 30n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata divider.dat v(clk) v(clk_div8)
rusage time
.endc
.end
