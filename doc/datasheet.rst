bukit-clock datasheet
=====================

bukit-clock is a SKY130 hard macro that generates the clock of a serial display-link transmit PLL. It is a three-stage differential ring VCO that vctrl tunes over 0.7 to 1.1 GHz at every corner, running from the chip's shared 1.8 V digital supply. A test path lets a tester with only a 10 MHz reference read the frequency, and from two readings the gain, through one scan pin.

The macro contains the V-to-I converter (vtoi) and the ring of three Lee-Kim delay cells as one drawn core (vco_core), a differential-to-CMOS converter (cmos_conv) that drives clk, a TSPC divide-by-8 (tspc_div8) that drives clk_div8, and the test logic (freq_counter), which counts clk_div8 under a gate of four reference periods.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
     - shared digital supply and ground
   * - en
     - input
     - CMOS
     - high runs the oscillator, low stops it with clk low
   * - vctrl
     - input
     - 0.5 to 1.3 V
     - control voltage from the loop filter, a gate with no DC current
   * - clk
     - output
     - CMOS
     - clock at f, for up to 50 fF of load beside the divider
   * - clk_div8
     - output
     - CMOS
     - clk divided by 8, wired to freq_counter
   * - ref_clk
     - input
     - CMOS, 10 MHz
     - tester reference, times the gate and shifts the frame
   * - rst_n
     - input
     - CMOS
     - active-low asynchronous reset of the test logic
   * - test_en
     - input
     - CMOS
     - a rising edge starts one measurement
   * - scan_out
     - output
     - CMOS
     - the measurement frame, one bit per ref_clk period
   * - gate
     - output
     - CMOS
     - high while freq_counter's gate is open, for observation

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply vdd
     - 1.7 to 1.9 V
   * - Junction temperature
     - 0 to 85 C
   * - vctrl
     - 0.5 to 1.3 V
   * - clk load
     - up to 50 fF
   * - ref_clk
     - 10 MHz

Operation
---------

With en high, vtoi turns vctrl into a bias current through a source-degenerated NMOS on a res_high_po resistor, and a cascoded PMOS mirror, an NMOS mirror and the vbp diode hand it to the PMOS loads of the ring, which mirror it 42 times. The frequency rises with vctrl and the gain is about 1.8 GHz/V near 1.0 GHz. Below about 0.6 V the bias current is subthreshold, and the ring slows steeply but keeps running.

When en falls, clk is held low, a reset device holds the ring in a defined state, and a keeper holds the bias chain near threshold, so that the ring starts within a few nanoseconds of the next rising en. The ring also starts when en is already high and vctrl ramps up from 0 V, as it does at PLL power-up.

Note that the macro shares the noisy digital supply. The pushing figure below is the frequency change for a slow supply change. The phase-noise estimate leaves out supply noise.

Test mode
---------

To read f, raise test_en. On the next synchronised ref_clk edge freq_counter opens its gate for exactly four ref_clk periods (400 ns) and counts the rising edges of clk_div8 under it. About 800 ns after test_en rises, scan_out sends the frame below, one bit per ref_clk period. Sample scan_out on the falling edge of ref_clk.

.. list-table::
   :header-rows: 1

   * - Bit
     - Content
   * - 1
     - start bit, 1
   * - 2 to 9
     - count, MSB first, saturating at 255
   * - 10
     - valid, 0 when clk_div8 was too slow or stopped and a bounded wait ran out
   * - 11
     - stop bit, 0

The count is floor(f x 50 ns) or one more, so f = count x 20 MHz within one count (20 MHz). A frame with valid low holds no usable count. A new rising edge of test_en restarts the measurement in any state. rst_n returns freq_counter to idle with scan_out low.

To read the gain, measure f at two vctrl values and divide the difference of the frequencies by the difference of the voltages. Each reading can be one count off, so the gain carries up to 40 MHz divided by the vctrl step. With vctrl at 0.8 and 1.2 V this is 0.1 GHz/V, about 6 % of the gain at tt. A wider step gives a smaller error but spans more of the gain's own variation.

Real-number model
-----------------

model/bukit_clock_model.sv is a real-number SystemVerilog model of the macro for PLL simulation. It has the pins en, vctrl and vdd (as reals), clk and clk_div8, and it outputs the bias current and the frequency as reals. clk is held low while en is low and starts STARTUP_NS after en rises. A change of vctrl or vdd acts at once, and the phase already run in a half period is kept.

The model follows three laws. The bias current is that of an EKV NMOS under source degeneration, I solving vctrl = VT + 2 n Ut ln(exp(sqrt(I / I_SPEC)) - 1) + R_DEGEN I, which holds from weak into strong inversion, and rises with the supply as (1 + BIAS_PUSH (vdd - 1.8 V)). The ring runs at f = I / (C Vsw), where ln(C Vsw) = ln CHARGE + x u + k u^2 with u = ln(I / 100 uA), because the swing grows with the current, and C Vsw rises with the supply as (1 + SWING_PUSH (vdd - 1.8 V)). Their composition gives f(vctrl, vdd).

The parameters default to the fit at tt. The model bench fits them at each corner from runs of the extracted core, at vctrl 0.6, 0.65, 1.15 and 1.3 V at 1.8 V and at 1.15 V at 1.7 and 1.9 V, and prints them as ``fitted NAME = value`` lines in its log (build/signoff/bukit_clock/spec/model/CORNER/command.log after a sign-off run). To simulate another corner, override the parameters with those values. I_SPEC is held at 240 uA in the fit, and the fit points of the ring law start at 0.65 V. The model is compared with the extracted core at vctrl 0.9 V, which no fit point comes near, so that comparison is a prediction.

The model is checked between vctrl 0.4 and 1.4 V and vdd 1.7 and 1.9 V. Outside that range it extrapolates its laws, and it is then a clock source only.
