bukit-clock tuning range at vctrl 0.5 and 1.3 V
.include ../spice/bukit_clock.spice
.param vdd=1.8 vctrl=0.5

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
.save v(xdut.ringp) v(xdut.ringn)
.tran 2p 20n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run the low end for 1 us, because the ring runs at tens of MHz there.
* A 20 ns window would read it as stopped.
alterparam vctrl=0.5
reset
tran 20p 1u
wrdata tuning_low.dat v(xdut.ringp) v(xdut.ringn)

alterparam vctrl=1.3
reset
tran 2p 20n
wrdata tuning_high.dat v(xdut.ringp) v(xdut.ringn)
rusage time
.endc
.end
