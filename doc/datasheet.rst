bukit-clock datasheet
=====================

bukit-clock is a SKY130 hard macro that generates the clock of a serial display-link transmit PLL. It is a three-stage differential ring VCO that vctrl tunes over 0.7 to 1.1 GHz at every corner, running from the chip's shared 1.8 V digital supply. A test path lets a tester with only a 10 MHz reference read the frequency, and from two readings the gain, through one scan pin.

The macro contains the V-to-I converter (vtoi) and the ring of three Lee-Kim delay cells as one drawn core (vco_core), a supply regulator (ring_reg) that runs vtoi, the ring and the converter's first stages from a quiet rail (vring), a differential-to-CMOS converter (cmos_conv) that drives clk, a TSPC divide-by-8 (tspc_div8) that drives clk_div8, and the test logic (freq_counter), which counts clk_div8 under a gate of four reference periods.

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

With en high, vtoi turns vctrl into a bias current through a source-degenerated NMOS on a res_high_po resistor, and a cascoded PMOS mirror, an NMOS mirror and the vbp diode hand it to the PMOS loads of the ring, which mirror it 12 times. The frequency rises with vctrl, and the gain at 1.0 GHz is 2.09 GHz/V at tt (1.85 to 2.43 GHz/V over the corners, noise bench of the run named under Performance). Below about 0.6 V the bias current is subthreshold, and the ring slows steeply but keeps running.

ring_reg holds vring at 8/9 of vdd. vtoi, the ring, and the converter's amplifiers, bias hold, restoring inverters and first cross-coupled pair run from vring. The reference is vdd divided and filtered to a corner near 190 kHz, so vring follows slow changes of vdd with about 0.2 V of dropout, and faster ripple reaches it only through the feed and the shunt loop. A PMOS feed from vdd carries 45 times a replica of vtoi's current, a little more than vring's load takes, and a shunt NMOS, driven by an error amplifier that compares a divided vring with the reference, takes the rest. The converter's predrivers, its second cross-coupled pair and the clk driver run from vdd, so clk swings rail to rail. The divider and the test logic run from vdd.

When en falls, clk is held low, a reset device holds the ring in a defined state, and a keeper holds the bias chain near threshold, so that the ring starts within a few nanoseconds of the next rising en. ring_reg stays biased while en is low and holds vring at its level, so that enable starts from a settled rail. The ring also starts when en is already high and vctrl ramps up from 0 V, as it does when the PLL starts.

Note that the macro shares the noisy digital supply. The pushing figure below is the frequency change for a slow supply change, and the section Supply noise gives what ripple and steps on vdd do to clk.

Test mode
---------

To read f, raise test_en. freq_counter synchronises test_en over two ref_clk periods, opens its gate on the next ref_clk edge for exactly four ref_clk periods (400 ns) and counts the rising edges of clk_div8 under it. It loads the frame only after the gate, returned through a synchroniser on clk_div8 and a two-stage synchroniser back to ref_clk, has been seen to rise and then fall. With clk in its band, the start bit therefore comes nine to ten ref_clk periods after test_en rises. A slow clk_div8 delays it, because freq_counter waits up to 16 ref_clk periods each for the returned gate to rise and to fall, so the start bit comes at most 39 ref_clk periods after test_en rises. Do not count bits from a fixed time. Sample scan_out on the falling edge of ref_clk, take the first 1 as the start bit, and read the ten bits that follow it, one per ref_clk period.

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

The parameters default to the fit at tt of the core of commit f94a252, which had no regulator (BIAS_PUSH 0.150 and SWING_PUSH 0.156 among them). The model bench fits them at each corner, tt included, from runs of the delivered core, at vctrl 0.6, 0.65, 1.15 and 1.3 V at 1.8 V and at 1.15 V at 1.7 and 1.9 V, and prints them as ``fitted NAME = value`` lines in its log (build/signoff/bukit_clock/spec/model/CORNER/command.log after a sign-off run). To simulate the delivered macro at any corner, tt included, override the parameters with those values. The fit at tt in the CI run of b301968 gave the values below. No project run compares the defaults with the delivered core. I_SPEC is held at 240 uA in the fit, and the fit points of the ring law start at 0.65 V. The model is compared with the extracted core at vctrl 0.9 V, which no fit point comes near, so that comparison is a prediction.

.. list-table:: Model parameters, defaults and the values at tt in the CI run of b301968
   :header-rows: 1

   * - Parameter
     - Default (f94a252)
     - Fit at tt (b301968)
   * - VT
     - 0.5974 V
     - 0.602 V
   * - SLOPE
     - 1.390
     - 1.474
   * - R_DEGEN
     - 1110.1 ohm
     - 1120.7 ohm
   * - BIAS_PUSH
     - 0.1501 /V
     - 0.1776 /V
   * - CHARGE
     - 2.577e-13 C
     - 2.540e-13 C
   * - SWING_EXPONENT
     - 0.1653
     - 0.1565
   * - SWING_CURVATURE
     - 0.00881
     - 0.00232
   * - SWING_PUSH
     - 0.1559 /V
     - 0.1604 /V
   * - STARTUP_NS
     - 5.91 ns
     - 5.87 ns, the conv_startup figure at tt

The model bench sweeps the model's law from vctrl 0.4 to 1.4 V, and compares it with the core at 0.9 V and at 1.7, 1.8 and 1.9 V. Outside vctrl 0.5 to 1.3 V and vdd 1.7 to 1.9 V the model extrapolates its laws, and it is then a clock source only.

Performance
-----------

The figures below are from the CI run (``bash .ci/run`` on a clean clone) of commit b301968, which ran ``signoff run`` on signoff/bukit_clock.toml and signoff/vco_core.toml. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C), ss_hot (1.7 V, 85 C), ff_cold (1.9 V, 0 C) and ff_hot (1.9 V, 85 C), and the mismatch run has 12 fixed-seed samples at tt.

The view says what was simulated. E is the extracted core: Magic's capacitance-only extraction of the drawn vco_core, with ring_reg, cmos_conv and tspc_div8 as schematics and estimated wire loads on the core's outputs and on clk_div8. T is the same netlist where the specification asks for transistors. M is the real-number model. RTL is freq_counter in Icarus, and layout is freq_counter routed by the stock OpenROAD flow.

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
     - 0.054 GHz
     - 0.172 GHz (ff_hot)
   * - f at vctrl 1.3 V (f_high)
     - E
     - at least 1.1 GHz
     - 1.620 GHz
     - 1.368 GHz (ss_cold)
   * - Supply pushing, 1.7 to 1.9 V, at the vctrl of 1.0 GHz
     - E
     - at most 1.5 %/100mV
     - 0.031 %/100mV
     - 1.020 %/100mV (ss_hot)
   * - Enable to full differential swing, vctrl 0.9 V
     - E
     - at most 10 ns
     - 5.90 ns
     - 7.39 ns (ss_hot), 5.64 to 5.96 ns over the mismatch run
   * - Latched or stopped ring after enable, vctrl 0.9 and 1.3 V
     - E
     - none
     - none
     - none, also over the mismatch run
   * - Enable to full-swing clk, vctrl 0.9 V
     - E
     - at most 10 ns
     - 5.87 ns
     - 7.50 ns (ss_hot)
   * - clk duty cycle at 1.0 GHz
     - E
     - 45 to 55 %
     - 49.74 %
     - 49.29 % (ff_cold), 48.32 to 50.39 % over the mismatch run
   * - Scanned count against floor(f x 50 ns), vctrl 0.9 and 1.3 V
     - T
     - within 1 count
     - 1 (41 at 0.809 GHz), 1 (81 at 1.616 GHz)
     - 1 (tt, ss_cold, ss_hot, ff_cold)
   * - Supply current at 1.0 GHz, 1.8 V, 27 C, with converter and divider
     - T
     - at most 8 mA
     - 5.47 mA
     -
   * - Model against the extracted core, f at vctrl 0.9 V and the corner's supply, parameters fitted at each corner
     - M against E
     - within 3 %
     - 0.93 %
     - 2.32 % (ss_cold)
   * - Model against the extracted core at 1.7 V and at 1.9 V
     - M against E
     - within 3 %
     - 0.43 %, 1.41 %
     - 2.32 % (ss_cold), 1.59 % (ss_hot)
   * - Phase noise at 1 MHz offset, an estimate
     - T
     - at most -85 dBc/Hz (stretch)
     - -85.61 dBc/Hz
     - -85.51 dBc/Hz (ff_cold)
   * - Gain variation across 0.8 to 1.0 GHz
     - M
     - below 30 % (stretch)
     - 0.80 %
     - 1.90 % (ss_cold)
   * - Supply current with en low
     - T
     - none
     - 727 uA
     - 575 uA (ss_cold) to 998 uA (ff_hot)
   * - Regulator phase margin at vctrl 0.5, 0.9 and 1.3 V
     - E
     - at least 45 deg
     - 55.1, 68.6, 91.7 deg
     - 52.9 deg (ss_cold, vctrl 0.5 V)
   * - vring's mean over the last 10 ns of a 40 ns run from enable, against 8/9 of vdd, vctrl 0 to 1.3 V
     - T
     - within 2 %
     - 0.21 to 0.92 %
     - 1.53 % (ss_cold, vctrl 1.3 V)
   * - vring's largest error from 10 ns after enable on
     - T
     - at most 2 % (missed)
     - 2.27 % (vctrl 1.3 V)
     - 3.31 % (ss_cold, vctrl 1.3 V)
   * - en to full differential swing, en raised 2 us after a 10 us supply ramp
     - T
     - at most 10 ns
     - 5.87 ns
     - 7.34 ns (ss_hot)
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

The core (vtoi, the reset driver and the ring) is drawn in 143.24 x 42.58 um (6099.2 um2), with zero DRC errors in KLayout and Magic and an LVS match in netgen. Its extracted netlist holds 312 devices. The supply current with en low includes ring_reg, which stays biased while en is low: its reference and sense dividers, its bias, its amplifier, and the standing shunt current that its feed carries. The phase-noise figure is the sum in power of the bias chain's part and the delay cells' part, -85.64 and -107.75 dBc/Hz at tt. The bias chain's part runs vtoi and the ring loads from the schematic, because the extracted core is flat, and its trim to 1.0 GHz runs on the extracted core. Supply noise is not included in it. The estimate meets the specification's stretch line of -85 dBc/Hz at every corner, by 0.49 dB at ff_cold, the worst.

Supply noise
------------

The macro runs from the chip's shared digital supply, so ripple and steps on vdd reach clk. ring_reg keeps most of a fast disturbance off vring, and slow moves of vdd reach the ring as the pushing figure above. The benches below apply ripple and steps through the supply's 0.5 ohm source resistance, with the ring trimmed to 1.0 GHz. ``ripple`` adds three tones of 10 mV each at 10.7, 37.3 and 131.9 MHz from 30 ns to 230 ns and fits the clk edge times, the ring's own crossings, which leave the converter's delay out, and vring. ``supply_step`` steps vdd by +100 mV and -100 mV from 1.8 V with 100 ps edges from 20 ns. Each bench refuses a run in which vring is still settling when the disturbance starts, by more than 1 mV over the 8 ns before the tones or 10 mV over the 6 ns before the first step. The figures are from the CI run of b301968 on the extracted core. The project's own limits are 6, 4 and 4 ps per 10 mV at the three tones, -20 dB for vring's tone against vdd's, and 4 % for the worst period after a step.

.. list-table::
   :header-rows: 1

   * - Corner
     - clk, 10.7, 37.3, 131.9 MHz (ps per 10 mV)
     - ring crossings (ps per 10 mV)
     - vring's tone over vdd's
     - worst clk period after a 100 mV step
     - worst ring period after the step
   * - tt
     - refused, vring moved 2.03 mV
     - refused
     - refused
     - 2.02 %
     - 1.76 %
   * - ss_cold
     - refused, vring moved 3.58 mV
     - refused
     - refused
     - 2.42 %
     - 2.04 %
   * - ss_hot
     - refused, vring moved 4.83 mV
     - refused
     - refused
     - refused, vring moved 10.6 mV
     - refused
   * - ff_cold
     - 2.56, 5.61, 1.80
     - 2.24, 5.04, 1.81
     - -22.8, -12.8, -18.9 dB
     - 1.95 %
     - 1.77 %
   * - ff_hot
     - refused, vring moved 1.57 mV
     - refused
     - refused
     - 1.76 %
     - 1.55 %

What supply noise still does to the clock is stated plainly:

- After enable, vring overshoots and settles more slowly than the two benches wait, so ripple has been measured at ff_cold alone and no step figure exists at ss_hot. The section Performance gives vring's largest error from 10 ns after enable.
- At ff_cold, 10 mV of ripple moves clk edges by 2.6 ps at 10.7 MHz and 1.8 ps at 131.9 MHz, and by 5.6 ps at 37.3 MHz, where vring keeps -12.8 dB of the tone. That tone lies near the crossover of the regulator's loop (40.7 MHz at ff_cold and vctrl 0.9 V), where the loop has little gain left. clk and the ring's crossings differ by at most 0.6 ps there, so the converter adds little.
- A 100 mV step moves a clk period by at most 2.42 % at the four corners that were measured.
- A PLL loop of about 2 MHz bandwidth corrects none of the ripple. Keep the supply's ripple small at the macro, above all near the regulator's crossover (17 to 45 MHz over the corners and vctrl in the ``reg_loop`` bench of the same run), or filter it.
- No bench takes vdd below 1.7 V, outside the operating range.
- The phase-noise estimate above does not include supply noise.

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

Hold en low while vdd comes up, and raise it no sooner than 2 us after vdd has reached its final level, so that vring has settled. vring settles at 8/5 of the reference tap at 5/9 of vdd, and the tap charges the 3 pF of its filter through the divider's 276 kOhm, a time constant near 0.8 us. The ``reg_powerup`` bench ramps vdd from 0 V to the corner's supply in 10 us with en low and raises en 2 us after the ramp. In the CI run of b301968 vring was then within -0.31 to +0.18 % of its level, and the ring reached full swing 4.75 (ff_cold) to 7.34 ns (ss_hot) after en rose. The bench runs that 10 us ramp alone. With en raised together with vdd, the ring waits for vring, so full swing comes on the order of a microsecond after the ramp instead of within 10 ns. That follows from the time constant, and no project bench runs the case.

Once vring has settled, raise en at least 10 ns before the PLL needs a clock. Keep the noise on vctrl low, because with a gain of about 2 GHz/V every millivolt on vctrl moves f by about 2 MHz. The benches drive vctrl through 1 kOhm and en through 100 Ohm, and load clk with 50 fF. freq_counter is synthesised from rtl/freq_counter.sv with the constraints in flow/constraint.sdc, in which the first stages of the three synchronisers are the only exceptions.
