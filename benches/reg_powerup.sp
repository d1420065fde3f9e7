bukit-clock power-up with the ring regulator
.include ../spice/bukit_clock.spice
.param vdd=1.8 vctrl=0.9

* supply ramped in 10 us with en low, en raised 2 us later
Vsupply vdd_source 0 PWL(0 0 10u {vdd})
Rsupply vdd_source vdd 0.5
Vground vss 0 0
Vcontrol vctrl_source 0 {vctrl}
Rcontrol vctrl_source vctrl 1k
Venable en_source 0 PWL(0 0 12u 0 12.0001u {vdd})
Renable en_source en 100

Xdut vdd vss en vctrl clk clk_div8 bukit_clock
Cclk clk vss 50f

* A 2 ns step limit holds the slow ramp, and the step control takes the ring's
* start after enable. Only the last 100 ns before enable and the start are kept.
.options method=gear klu
.tran 5p 12.02u 11.9u 2n

.control
set wr_singlescale
set wr_vecnames
run
wrdata powerup.dat v(en) v(vdd) v(xdut.vring) v(xdut.ringp) v(xdut.ringn)
rusage time
.endc
.end
