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

With en high, vtoi turns vctrl into a bias current through a source-degenerated NMOS on a res_high_po resistor, and a cascoded PMOS mirror, an NMOS mirror and the vbp diode hand it to the PMOS loads of the ring, which mirror it 12 times. The frequency rises with vctrl, and the gain at 1.0 GHz is 1.99 GHz/V at tt (1.72 to 2.36 GHz/V over the corners). Below about 0.6 V the bias current is subthreshold, and the ring slows steeply but keeps running. A compensation gate on the PMOS mirror keeps the bias current's response to a fast supply change near its static value, and the section Supply noise gives its effect.

When en falls, clk is held low, a reset device holds the ring in a defined state, and a keeper holds the bias chain near threshold, so that the ring starts within a few nanoseconds of the next rising en. The ring also starts when en is already high and vctrl ramps up from 0 V, as it does at PLL power-up.

Note that the macro shares the noisy digital supply. The pushing figure below is the frequency change for a slow supply change, and the section Supply noise gives what ripple and steps on vdd do to clk.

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

To read the gain, measure f at two vctrl values and divide the difference of the frequencies by the difference of the voltages. Each reading can be one count off, so the gain carries up to 40 MHz divided by the vctrl step. With vctrl at 0.8 and 1.2 V this is 0.1 GHz/V, about 5 % of the gain at tt. A wider step gives a smaller error but spans more of the gain's own variation.

Real-number model
-----------------

model/bukit_clock_model.sv is a real-number SystemVerilog model of the macro for PLL simulation. It has the pins en, vctrl and vdd (as reals), clk and clk_div8, and it outputs the bias current and the frequency as reals. clk is held low while en is low and starts STARTUP_NS after en rises. A change of vctrl or vdd acts at once, and the phase already run in a half period is kept.

The model follows three laws. The bias current is that of an EKV NMOS under source degeneration, I solving vctrl = VT + 2 n Ut ln(exp(sqrt(I / I_SPEC)) - 1) + R_DEGEN I, which holds from weak into strong inversion, and rises with the supply as (1 + BIAS_PUSH (vdd - 1.8 V)). The ring runs at f = I / (C Vsw), where ln(C Vsw) = ln CHARGE + x u + k u^2 with u = ln(I / 100 uA), because the swing grows with the current, and C Vsw rises with the supply as (1 + SWING_PUSH (vdd - 1.8 V)). Their composition gives f(vctrl, vdd).

The parameters default to the fit at tt. The model bench fits them at each corner from runs of the extracted core, at vctrl 0.6, 0.65, 1.15 and 1.3 V at 1.8 V and at 1.15 V at 1.7 and 1.9 V, and prints them as ``fitted NAME = value`` lines in its log (build/signoff/bukit_clock/spec/model/CORNER/command.log after a sign-off run). To simulate another corner, override the parameters with those values. I_SPEC is held at 240 uA in the fit, and the fit points of the ring law start at 0.65 V. The model is compared with the extracted core at vctrl 0.9 V, which no fit point comes near, so that comparison is a prediction.

The model bench sweeps the model's law from vctrl 0.4 to 1.4 V, and compares it with the core at 0.9 V and at 1.7, 1.8 and 1.9 V. Outside vctrl 0.5 to 1.3 V and vdd 1.7 to 1.9 V the model extrapolates its laws, and it is then a clock source only.

Performance
-----------

The figures below are from the CI run (``bash .ci/run`` on a clean clone) of commit f94a252, which ran ``signoff run`` on signoff/bukit_clock.toml and signoff/vco_core.toml. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C), ss_hot (1.7 V, 85 C), ff_cold (1.9 V, 0 C) and ff_hot (1.9 V, 85 C), and the mismatch run has 12 fixed-seed samples at tt.

The view says what was simulated. E is the extracted core: Magic's capacitance-only extraction of the drawn vco_core, with cmos_conv and tspc_div8 as schematics with estimated wire loads. T is the same netlist where the specification asks for transistors. M is the real-number model. RTL is freq_counter in Icarus, and layout is freq_counter routed by the stock OpenROAD flow.

.. list-table::
   :header-rows: 1

   * - Parameter
     - View
     - Limit
     - tt
     - Worst over the corners
   * - f at vctrl 0.5 V (f_low)
     - E
     - at most 0.7 GHz
     - 0.056 GHz
     - 0.191 GHz (ff_hot)
   * - f at vctrl 1.3 V (f_high)
     - E
     - at least 1.1 GHz
     - 1.574 GHz
     - 1.347 GHz (ss_cold)
   * - Supply pushing, 1.7 to 1.9 V, at the vctrl of 1.0 GHz
     - E
     - at most 1.5 %/100mV
     - 0.052 %/100mV
     - 0.623 %/100mV (ss_hot)
   * - Enable to full differential swing, vctrl 0.9 V
     - E
     - at most 10 ns
     - 6.11 ns
     - 7.73 ns (ss_hot), 5.98 to 6.24 ns over the mismatch run
   * - Latched or stopped ring after enable, vctrl 0.9 and 1.3 V
     - E
     - none
     - none
     - none, also over the mismatch run
   * - Enable to full-swing clk, vctrl 0.9 V
     - E
     - at most 10 ns
     - 5.91 ns
     - 7.74 ns (ss_hot)
   * - clk duty cycle at 1.0 GHz
     - E
     - 45 to 55 %
     - 48.99 %
     - 48.32 % (ff_hot), 48.17 to 49.34 % over the mismatch run
   * - Scanned count against floor(f x 50 ns), vctrl 0.9 and 1.3 V
     - T
     - within 1 count
     - 0 (40 at 0.800 GHz), 0 (78 at 1.572 GHz)
     - 1 (ss_cold)
   * - Supply current at 1.0 GHz, 1.8 V, 27 C, with converter and divider
     - T
     - at most 8 mA
     - 5.06 mA
     -
   * - Model against the extracted core, f at vctrl 0.9 V and the corner's supply
     - M against E
     - within 3 %
     - 0.43 %
     - 1.52 % (ff_hot)
   * - Model against the extracted core at 1.7 V and at 1.9 V
     - M against E
     - within 3 %
     - 0.24 %, 1.13 %
     - 1.42 % (ss_cold), 1.52 % (ff_hot)
   * - Phase noise at 1 MHz offset, an estimate
     - T
     - at most -85 dBc/Hz (stretch)
     - -86.05 dBc/Hz
     - -85.82 dBc/Hz (ff_cold)
   * - Gain variation across 0.8 to 1.0 GHz
     - M
     - below 30 % (stretch)
     - 1.98 %
     - 2.17 % (ss_cold)
   * - Supply current with en low
     - T
     - none
     - 299 uA
     - 202 uA (ss_hot) to 433 uA (ff_cold)
   * - Test logic bench around the model
     - RTL and M
     - no failure
     - 0 failures in 123 frames
     -
   * - Test logic with unknown outputs after reset
     - RTL
     - none
     - none
     -
   * - Test logic slack, slow corner at 4.0 ns and fast corner at 3.0 ns, 5 % derate
     - layout
     - at least 0 ns
     - 0.278 ns slow, 0.170 ns fast
     -
   * - Test logic routing violations
     - layout
     - none
     - 0
     -

The core (vtoi, the reset driver and the ring) is drawn in 170.58 x 42.58 um (7263.3 um2), with zero DRC errors in KLayout and Magic and an LVS match in netgen. Its extracted netlist holds 320 devices. The phase-noise figure is the sum in power of the bias chain's part and the delay cells' part, -86.08 and -108.06 dBc/Hz at tt. The bias chain's part runs vtoi and the ring loads from the schematic, because the extracted core is flat, and its trim to 1.0 GHz runs on the extracted core. Supply noise is not included in it. The estimate meets the specification's stretch line of -85 dBc/Hz at every corner, by 0.82 dB at ff_cold, the worst.

Supply noise
------------

The macro runs from the chip's shared digital supply, so ripple and steps on vdd reach clk. The benches below apply them through the supply's 0.5 ohm source resistance, with the ring trimmed to 1.0 GHz. ``ripple`` adds three tones of 10 mV each at 10.7, 37.3 and 131.9 MHz for 200 ns and fits the clk edge times, and ``supply_step`` steps vdd by +100 mV and -100 mV from 1.8 V with 100 ps edges. The ring's own crossings leave the converter's delay out. The figures are from the CI run of f94a252 on the extracted core. The project's own limits are 6, 4 and 4 ps per 10 mV at the three tones and 4 % for the worst period after a step.

.. list-table::
   :header-rows: 1

   * - Corner
     - clk, 10.7, 37.3, 131.9 MHz (ps per 10 mV)
     - ring crossings (ps per 10 mV)
     - worst clk period after a 100 mV step
     - worst ring period after the step
   * - tt
     - 3.29, 2.88, 4.38
     - 0.48, 0.05, 2.89
     - 6.03 %
     - 3.00 %
   * - ss_cold
     - 16.18, 15.35, 15.10
     - 3.75, 1.42, 2.21
     - 12.86 %
     - 2.86 %
   * - ss_hot
     - 11.31, 5.07, 7.26
     - 10.44, 3.18, 4.51
     - 6.37 %
     - 3.07 %
   * - ff_cold
     - 9.74, 3.60, 1.85
     - 9.51, 3.16, 1.63
     - 5.31 %
     - 1.85 %
   * - ff_hot
     - 3.70, 0.96, 4.03
     - 3.65, 1.32, 3.53
     - 4.05 %
     - 2.56 %

A compensation gate in vtoi keeps the bias current's share of the ripple near its static value to about 70 MHz, which lowered the time-interval error at tt from 18.4, 17.8 and 13.2 ps per 10 mV to the figures above. What remains is stated plainly:

- The converter's delay falls as vdd rises, by about 3 ps per 10 mV at tt and about 15 ps at ss_cold at every tone. It also sets the first clk period after a supply step.
- At ss_hot and ff_cold the static residual of the P/N cancellation, the 0.6 %/100mV of the pushing figure, leaves about 10 ps per 10 mV at 10.7 MHz.
- A PLL loop of about 2 MHz bandwidth corrects none of this. Keep the supply's ripple above 1 MHz small at the macro, or filter it.
- A droop of vdd below 1.7 V, outside the operating range, can cost one clk cycle at ss_cold.
- The phase-noise estimate above does not include supply noise.

.. figure:: ripple.png

   Time-interval error of clk per 10 mV of supply ripple before the compensation, for the ring alone with vbp at a fixed VSG, and with the compensation, at tt and at the worst corner.

Typical curves
--------------

Each curve is drawn by ``make plots`` (bukit/plots.py) from the run folders of the CI run named above.

.. figure:: f_vctrl.png

   Frequency against vctrl at 1.8 V. The lines are the model fitted at each corner and the dots are the extracted core's runs. The grey band is the 0.7 to 1.1 GHz that vctrl must cover.

.. figure:: f_vdd.png

   Frequency against vdd, with vctrl held where the core runs at 1.0 GHz at 1.8 V.

.. figure:: startup.png

   Start-up from enable at tt and vctrl 0.9 V. en rises at 2 ns.

.. figure:: clk_1ghz.png

   The ring outputs and clk at 1.0 GHz at tt.

.. figure:: vco_core_layout.png

   Layout of vco_core. From left to right: the reset driver, vtoi and the ring of three delay cells between two end cells that hold the dummy converter inputs.

Integration
-----------

Keep the noise on vctrl low, because with a gain of about 2 GHz/V every millivolt on vctrl moves f by about 2 MHz. The benches drive vctrl through 1 kOhm and en through 100 Ohm, and load clk with 50 fF. Raise en at least 10 ns before the PLL needs a clock. freq_counter is synthesised from rtl/freq_counter.sv with the constraints in flow/constraint.sdc, in which the first stages of the three synchronisers are the only exceptions.
