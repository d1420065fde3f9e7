bukit-clock scanned count against the clock frequency
.include ../spice/bukit_clock.spice
.param vdd=1.8 vctrl=0.9

* supply, control and enable through real source impedances
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Vground vss 0 0
Vcontrol vctrl_source 0 {vctrl}
Rcontrol vctrl_source vctrl 1k
* The gate is open from about 300 to 700 ns. en rises at 280 ns, about four
* start-up times before the gate opens, and falls 60 ns after it closes, after
* about five clk_div8 periods at the slowest corner, so the counter's
* synchroniser has seen the gate fall before the ring stops. The ring runs only
* this long because the extracted core makes every step of it costly.
Venable en_source 0 PWL(0 0 280n 0 280.1n {vdd} 760n {vdd} 760.1n 0)
Renable en_source en 100

Xdut vdd vss en vctrl clk clk_div8 bukit_clock
Cclk clk vss 50f

* tester pins
Vref ref_source 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)
Rref ref_source ref_clk 50
Cref ref_clk 0 5f
Vreset reset_source 0 PWL(0 0 10n 0 11n {vdd})
Rreset reset_source rst_n 50
Creset rst_n 0 5f
Vtest test_source 0 PWL(0 0 20n 0 21n {vdd})
Rtest test_source test_en 50
Ctest test_en 0 5f

* test logic in Verilator
Ain [ref_clk rst_n test_en clk_div8] [ref_d rst_n_d test_en_d clk_div8_d] input_bridge
Acounter [ref_d rst_n_d test_en_d clk_div8_d] [scan_d gate_d] freq_counter_model
Aout [scan_d gate_d] [scan_out gate] output_bridge
Rscan scan_out 0 1k
Rgate gate 0 1k

.model input_bridge adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)
.model output_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model freq_counter_model d_cosim simulation="$ROOT/build/cosim/freq_counter_cosim.so" delay=10p

* Let the error control set the step, up to 1 ns while the ring is stopped.
* A 20 ps limit made every step of the frame after en falls cost a whole
* solution of the extracted core, and moved the measured frequency at tt by
* less than 0.01 %. The stop bit comes near 2.05 us. Samples start at 250 ns,
* before the gate opens, to keep the waveform file small.
.options method=gear
.options klu
.save v(clk) v(scan_out) v(gate) v(ref_clk)
.tran 20p 2.2u 250n 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata count.dat v(clk) v(scan_out) v(gate) v(ref_clk)
rusage time
.endc
.end
