Design notes
============

These notes record how the sizes and the layout of bukit-clock were reached. The first part gives the figures of the project's own stretch rows at tt and the sizing that they led to, and the second part keeps each design failure met on the way, with its cause and its fix. The figures of those two parts are from the schematic with estimated wire loads, before the core was drawn. The later sections (bias chain, drawn core, crossings) name the runs behind their figures, and the README gives the figures of the last full run on the extracted core.

Stretch rows at tt
------------------

The figures are from the full sign-off run of 2026-12-25 on commit da2ad18, at tt unless a corner is named. The pushing terms were run again with ``signoff sim ... pushing_terms`` at each corner after the bench moved its trim to 1.8 V, and are given from those runs.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - Worst corner
     - Sizing it led to
   * - headroom_degenerated
     - 357 mV
     - 183 mV at ss_cold
     - PMOS diode of vtoi at 100/0.15 um, so that its VSG stays at most 0.93 V
   * - headroom_mirror
     - 202 mV
     - 111 mV at ss_cold
     - NMOS mirror at 20 and 70 um, L = 1 um (see the notes below)
   * - headroom_load
     - 490 mV
     - 420 mV at ss_hot
     - none needed
   * - pushing_vtoi (bias current)
     - +1.48 %/100mV
     - +1.78 at ff_cold
     - missed against 0.3, so the ring is sized to offset it
   * - pushing_ring (ring at fixed vbp)
     - -0.79 %/100mV
     - -1.20 at ss_hot
     - loads at 56/0.35 um against an input pair of 12 um
   * - pushing_load, pushing_swing, pushing_drive
     - +1.31, -5.64, +3.54 %/100mV
     - within 0.3 of these at every corner
     - the single-ended swing is 1.77 V at 1.8 V and follows vdd almost one to one, so the swing term is fixed and the load and drive terms are sized against it
   * - ring_to_vtoi
     - 35.1
     - 32.4 at ss_cold
     - designed ratio 42: the vbp diode carries 3.5 times the vtoi current and each of the six loads twice the diode's
   * - ring_duty
     - 50.00 %
     - 50.00 % at every corner
     - the converter's two amplifiers load outp and outn alike, and stages one and two carry dummy input pairs

The pushing row itself is 0.39 %/100mV at tt and 1.05 at ff_cold. The bias term is the largest single term that misses its budget line. The ring offsets it, because its swing term outweighs its drive and load terms at every corner.

Design failures
---------------

Each entry gives what was seen, its cause, and the fix now in the netlist. The runs were single benches at one corner, made while the block was designed. They are not part of CI, which covers the same cases through the rows named at each fix.

Plain PMOS mirror in vtoi
   With the first vtoi, supply pushing came mostly from the bias current, which rose with vdd. The PMOS diode and its mirror sat at L = 0.15 um and low VSG, where their current moves by more than 10 % per 100 mV of VSD, and the mirror's VSD followed vdd. Both mirror devices now sit under a cascode on a common bias ``vcas``, so their VSD is equal and fixed. The cascode bias is always on, so that the cascodes conduct at enable and while vctrl starts from 0 V. Covered by the ``pushing`` row.

Converter bias following the crossing
   With the two amplifiers' bias node left free, it followed the ring's low common mode at every crossing, and each clock edge was delayed by a different amount. The shared bias node is now held by about 170 fF of long-channel gate capacitance (``XCBP``, ``XCBN``), so it settles at the average input level. Covered by the ``duty`` row.

Converter tails too narrow
   At ss_cold the tail devices, not the input devices, set the amplifier's slew, and the converter was too slow to follow the ring. The tails are now 48/0.15 (PMOS) and 24/0.15 (NMOS), and the enable switches above and below them are wide, because their drop is headroom lost at ss and 1.7 V. Covered by the ``duty`` and ``conv_startup`` rows at ss_cold.

Shared tails between the two amplifiers
   With one tail pair shared by both amplifiers the clock duty was 41 %. Each amplifier now has its own tails and enable switches, and only the filtered bias node is shared. Covered by the ``duty`` row.

One rail setting the clock
   Each amplifier makes one early and one late edge per cycle. When clk followed ``rail1`` alone its duty carried that skew. A second cross-coupled pair between the predrivers now pulls the two rails together, so clk follows their crossing. Covered by the ``duty`` and ``duty_mismatch`` rows.

First cross-coupled pair latched at ss_cold
   A first cross-coupled pair as strong as the restoring inverters held its state against the slow amplifier outputs at ss_cold, and clk stopped. The first pair is now a quarter of the restoring inverter, so the amplifier outputs still flip it. Covered by the ``conv_startup`` and ``duty`` rows at ss_cold.

Divider leaking at ff_hot
   At ff_hot the later TSPC stages see half periods of 100 ns when clk runs at 20 MHz, and their dynamic nodes leaked before the next edge. Weak keepers now hold ``x``, ``y`` and ``d`` in those stages. Covered by the ``count`` row at ff_hot.

Keeper fighting the precharge
   A keeper on ``x`` that was always on fought the input stage while it precharged. The ``x`` keeper now has a series clk switch, so it acts only while clk is high. Covered by the ``count`` row.

Keepers in the first stage
   With keepers in the first divider stage the divider divided by three at ff_cold near 2.6 GHz. The first stage's half periods are at most 25 ns, which its dynamic nodes hold at every corner, so it has no keepers (``tspc_div2_fast``). Covered by the ``count`` row at vctrl 1.3 V at ff_cold.

Supply pushing at ff_cold
   With loads of 40/0.25 um the pushing row missed at ff_cold, at 1.60 %/100mV against at most 1.5 (full sign-off run before the change). A first version of the fixed-vbp bench, run with ``signoff sim`` at each corner on a copy with the old loads and trimmed at the corner's own supply, split the cause. The vbp diode current rose 1.2 to 1.7 %/100mV with vdd, against 0.3 budgeted, and the ring at fixed vbp added +0.24 %/100mV at ff_cold and -0.80 at ss_hot. DC runs of vtoi alone at tt, made outside the project's benches, put about 0.25 %/100mV of the bias term in the degenerated NMOS, 0.7 in the PMOS mirror, whose cascodes hold its drains apart only partly, and 0.7 in the NMOS mirror, whose drain follows vdd. Four attempts were then run with the pushing bench (``signoff sim ... pushing``) at ff_cold and ss_hot, each on a copy with the change:

   .. list-table::
      :header-rows: 1

      * - Change
        - ff_cold
        - ss_hot
        - Outcome
      * - input pair 10 um instead of 12 um
        - 1.78
        - 0.13
        - worse at ff_cold
      * - input pair 14 um, then 16 um
        - 1.54, 1.79
        - 0.19, 0.22
        - no width closes ff_cold, since the ring term at ff has its minimum near 12 to 14 um
      * - NMOS mirror at L = 2 um
        - 2.07
        - 0.06
        - a DC run of one NMOS at tt, outside the project's benches, gave 1.25 %/100mV of drain current per 100 mV of VDS at L = 1 um and still 1.15 at L = 2 um; four times the gate area also slows the bias start, which the 10 to 25 ns window then sees
      * - PMOS cascodes at 280/0.5 um
        - 1.21
        - 2.28
        - the bias current's rise fell to about 1.1 %/100mV, but at ss_hot the frequency overshoots by 10 % after enable and settles only after about 20 ns, which was not traced further

   The fix works on the load term instead. The loads and the vbp diode went from L = 0.25 to 0.35 um at the same W/L (56/0.35 and 28/0.35 um), which lowers the loads' output conductance. The pushing bench then gave 1.01 %/100mV at ff_cold and 0.20 at ss_hot, and f(1.3 V) at ss_cold fell from 1.64 to 1.45 GHz. L = 0.5 um gave 0.88 at ff_cold but only 1.23 GHz at ss_cold, which leaves no room for the drawn core's wiring, so 0.35 um was kept.

NMOS mirror headroom after the longer loads
   With the vbp diode at 28/0.35 um its VSG at ss_cold and vctrl 1.3 V rose, vbp fell, and the NMOS mirror under it kept only 83 mV above VDSAT against the 100 mV of the headroom rule (full sign-off run after the load change). The mirror went from 14 and 49 um to 20 and 70 um at L = 1 um, which lowers its VDSAT. The headroom bench then gave 111 mV at ss_cold. The larger gates slow the bias start by about 0.5 ns, which the start-up row absorbs.


Bias chain: resistor segments, noise and standby current
--------------------------------------------------------

Resistor segments
   The degeneration resistor will be drawn as series segments of the kit's standard width (1.41 um) between two dummies. The kit's res_high_po adds a head of 345.8 ohm um / (w + 0.156 um) and 0.247 um of body to every instance, and LVS merges series segments without seeing either, so the schematic holds exactly the drawn segments as separate instances. On the first-cut sizing the single 12 um resistor became four segments of 2.09 um. The figures below were run with ``signoff sim`` on a copy of the configuration, before and after the split.

   .. list-table::
      :header-rows: 1

      * - Figure
        - One segment of 12 um
        - Four segments of 2.09 um
      * - f_high at ss_cold
        - 1.5099 GHz
        - 1.5110 GHz
      * - f_high at tt
        - 1.7745 GHz
        - 1.7763 GHz
      * - headroom at ss_cold (degenerated, mirror, load)
        - 183.2, 110.6, 479.6 mV
        - 183.1, 110.3, 479.5 mV
      * - headroom at tt
        - 357, 202, 490 mV (full run of da2ad18)
        - 356.5, 202.0, 489.2 mV

   The noise sizing below lowers the resistor to two segments of 0.7 um. Two segments is the fewest allowed, and their heads alone are about 440 ohm, so the resistor sets the largest current that the first branch can take at the given tuning.

Bias-chain phase noise
   The ``bias_noise`` bench trims vctrl to 1.0 GHz at the corner's supply, measures df/dvctrl from two runs 25 mV either side, and runs .noise at 1 MHz on vtoi driving the six ring loads, whose drains are held at the ring's mid level. The loads' current noise from the bias devices alone is referred to vctrl and turned into phase noise through the measured gain. The ring's own devices are not counted. ngspice makes thermal noise in res_high_po although the kit sets ``isnoisy=0``, and the bench fails if the resistor or any device of vtoi shows none. This method now runs as the bias chain's part of the ``noise`` bench.

   On the first-cut sizing the bench gives -79.7 dBc/Hz at tt (gain 2.28 GHz/V, 64.4 nV per root hertz at vctrl). The NMOS mirror's 20/1 diode gives 60 % of the noise power, the 70/1 mirror 17 %, each PMOS mirror device 8 %, the vbp diode 3 % and the resistor 1.8 %. Thermal noise is about a third of the total, so more gate area alone cannot reach -90 dBc/Hz. The relative noise of each device falls with its current, so the current gain was moved into the PMOS mirror right after the low-current branch. The PMOS mirror's VSG is at the 0.93 V limit at ss_cold and vctrl 1.3 V already, and the NMOS mirror keeps only about 100 mV above VDSAT there, so neither can take more overdrive. Each attempt was run with ``signoff sim signoff/bukit_clock.toml bias_noise --corner tt`` (on a copy of the configuration) and kept the chain's total gain vctrl to load current, so f_high stayed in place.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Gains (PMOS, NMOS, vbp diode to loads)
        - Sizing
        - bias_phase_noise at tt
      * - first cut
        - 1, 3.5, 12
        - resistor 12 um, PMOS 100/0.15, NMOS 20/1 and 70/1, vbp diode 28/0.35
        - -79.68 dBc/Hz
      * - 1
        - 1, 1, 12
        - resistor 2 x 0.6 um, XMD 280/1, PMOS 350/0.15, NMOS 140/2 one to one
        - -85.63 dBc/Hz
      * - 2
        - 3, 1, 4
        - as 1, PMOS mirror 2 x 525/0.15, NMOS 420/2 one to one, vbp diode 84/0.35
        - -89.33 dBc/Hz
      * - 3
        - 4, 1, 3
        - as 1, PMOS mirror 2 x 700/0.15, NMOS 560/2 one to one, vbp diode 112/0.35
        - -90.11 dBc/Hz

   Attempt 3 came closest. With the resistor at 2 x 0.7 um (the wider enable switch, 40/0.15, had raised the current at ss_cold until the NMOS mirror kept only 90 mV above VDSAT) it gave the figures below, from single benches on a copy of the configuration, run after the estimated wire loads had been taken out of ``vco_ring``.

   .. list-table::
      :header-rows: 1

      * - Row
        - Corner
        - Attempt 3
      * - bias_phase_noise
        - tt, ss_cold
        - -89.80, -89.67 dBc/Hz (missed by 0.2 to 0.3 dB)
      * - startup, conv_startup
        - ss_hot
        - 9.14, 9.29 ns (mismatch samples up to 9.27 ns)
      * - startup, conv_startup
        - tt
        - 7.24, 7.29 ns
      * - headroom_mirror
        - ss_cold
        - 101.7 mV
      * - supply_current
        - tt
        - 5.61 mA
      * - duty_mismatch
        - ss_cold
        - 47.90 to 52.86 %

   Attempt 3 is not kept. Its vtoi has about 3400 um2 of gate, about eight times the first cut, and its bias branches draw about 2.3 mA at 1.0 GHz and tt against 0.43 mA. The larger mirror gates slow the bias start until start-up at ss_hot keeps less than 1 ns of margin on the schematic, before the drawn wiring adds its load, and the stretch row is still missed. The first-cut chain with the four resistor segments was drawn first, and ``bias_phase_noise`` stays a missed stretch row with its figure in ``signoff/pending``. A bias chain that reaches -90 dBc/Hz needs another topology, for example a filtered vbp, rather than more area in this one.

Noise sizing on the drawn core
   The attempts above were run on schematic benches, before the PMOS cascodes were added and before the core was drawn. With the cascodes and the drawn first-cut chain, the ``noise`` bench gives -80.38 dBc/Hz at tt, and the bias chain's part (-80.39) sets it. The NMOS diode gives 61 % of that part, the NMOS mirror 17 %, each PMOS mirror device 8 %, the vbp diode 3 % and XMD 1 %. The sizing of attempt 1 was taken up again on this chain. The first branch carries 3.5 times the first cut's current, the PMOS and NMOS mirrors are one to one, and the vbp diode and the loads are unchanged, so the chain's gain from vctrl to the load current stays within 2 % and the ring sees the same bias.

   .. list-table::
      :header-rows: 1

      * - Device
        - First cut
        - Noise sizing
      * - resistor
        - 4 x 2.09 um, 3.0 kOhm
        - 2 x 0.68 um, 0.87 kOhm
      * - XMD
        - 80/1
        - 280/1
      * - XMS
        - 10/0.15
        - 40/0.15
      * - XMPD, XMPM
        - 100/0.15
        - 364/0.15
      * - XMPDC, XMPC
        - 140/0.25
        - 504/0.25
      * - XMND, XMNM
        - 20/1 and 70/1
        - 160/2 and 160/2
      * - XMPB, XMK
        - 28/0.35, 0.42/8
        - unchanged

   The NMOS diode and mirror now give 33 % of the bias chain's noise each, the two PMOS mirror devices 10 % each and the vbp diode 11 % (``noise`` at tt). L = 2 um keeps the NMOS mirror's flicker noise down, and W/L = 80 keeps its headroom at ss_cold. The drawn core is 207.00 x 25.58 um (5295.1 um2 against 2940.5), because the long rows of vtoi set its width and the 10 um NMOS fingers its height. ``signoff run signoff/vco_core.toml`` ends in SIGNOFF PASS, with core_f_high at 1.349 GHz worst. The figures below are from single benches on the extracted core, each run as ``signoff sim -j 1 signoff/bukit_clock.toml BENCH --corner CORNER --out build/pn/a1/BENCH_CORNER``. The start-up runs outside ss_hot and the duty runs outside tt took ``--samples 0``. The first-cut figures are from the full run in the README, except the noise at tt, which was run the same way, and the load headroom, which is from the resistor table above.

   .. list-table::
      :header-rows: 1

      * - Row
        - Corner
        - First cut
        - Noise sizing
      * - phase_noise (bias_phase_noise)
        - tt
        - -80.38 (-80.39) dBc/Hz
        - -86.39 (-86.42) dBc/Hz
      * - phase_noise
        - ss_cold, ss_hot, ff_cold, ff_hot
        - about -80.0 to -80.8 dBc/Hz
        - -86.43, -86.37, -86.18, -86.05 dBc/Hz
      * - startup, conv_startup
        - ss_hot
        - 5.22, 5.23 ns
        - 8.85, 8.94 ns
      * - startup_mismatch, 12 samples
        - ss_hot
        -
        - 8.69 to 9.07 ns
      * - startup
        - tt, ss_cold, ff_cold, ff_hot
        - 4.02 ns at tt
        - 7.10, 8.10, 5.77, 6.21 ns
      * - vbp_settle
        - all five
        - 6.63 ns at ss_hot
        - 7.04 (ff_cold) to 9.95 ns (ss_hot)
      * - f_low, f_high
        - ss_cold
        - 0.020, 1.324 GHz
        - 0.021, 1.355 GHz
      * - f_low, f_high
        - ff_hot
        - 0.178 GHz, not given
        - 0.184, 1.888 GHz
      * - headroom (degenerated, mirror, load)
        - ss_cold
        - 182, 111, 480 mV
        - 175, 111, 475 mV
      * - supply_current
        - tt
        - 4.50 mA
        - 4.96 mA
      * - standby_current
        - ss_hot, ff_cold
        - 178, 432 uA
        - 71, 165 uA
      * - pushing
        - ff_cold, ss_hot
        - 0.572 %/100mV, not given
        - 0.567, 0.796 %/100mV
      * - pushing_vtoi
        - ff_cold
        - 1.74 %/100mV
        - 1.75 %/100mV
      * - duty, duty_mismatch
        - tt
        - 49.02 %, 48.38 to 49.51 %
        - 48.99 %, 48.09 to 49.72 %
      * - ring_to_vtoi (designed 42, then 12)
        - tt, ss_cold, ss_hot
        - 34.1 at tt, 31.7 at ss_cold
        - 9.84, 9.17, 9.41
      * - model_agreement, low and high supply, model_f_high
        - tt
        - not built
        - 0.03, 0.96, 1.19 %, 1.579 GHz

   The phase_noise row is met at every corner with at least 1.05 dB of margin, and every binding row that was run holds. The cost is start-up time. The larger NMOS gates (640 um2 against 90 um2) slow the bias start, so start-up at ss_hot keeps about 0.9 ns of margin in the mismatch samples. Transient runs of vtoi alone into the six loads, made outside the project's benches, show that these gates set most of the delay. With the NMOS pair at 120/1.5 um the load current reaches 90 % about 2 ns sooner at ss_hot, for about 0.9 dB more noise at ff_cold. The standby current falls, because the 5 uA keeper is now multiplied by 12 instead of 42. The ring_to_vtoi row now holds the designed ratio of 12 within the same 20 %, and it misses at ss_cold and ss_hot by as much as before. The vtoi_resistor fault now makes both segments 6.8 um long, which gives f_high 0.699 GHz and model_f_high 0.671 GHz at ff_hot.

Standby current
   The ``standby`` bench holds en low for 400 ns and takes the mean supply current over the last quarter of the transient. With the keeper on pgate, its 5 uA is multiplied by the whole chain. The lower chain gain of attempt 3 cut the standby current from about 0.2 mA to 0.1 mA at ss_hot. Moving the keeper to the NMOS diode (a 0.42/4 PMOS from vdd into ngate, on while en is low) multiplies it only by the NMOS mirror and the loads, but the PMOS mirror then starts from vdd.

   .. list-table::
      :header-rows: 1

      * - Keeper
        - standby_current at ss_hot
        - startup at ss_hot
        - vbp_settle at ss_hot
      * - 5 uA on pgate, first-cut chain
        - about 204 uA (operating point, from the design review)
        - 5.04 ns
        - 6.62 ns
      * - 5 uA on pgate, attempt 3
        - 100.4 uA
        - 9.14 ns
        - 10.07 ns
      * - about 3 uA on ngate, attempt 3
        - 17.3 uA
        - 16.14 ns
        - 16.2 ns

   The keeper on pgate is kept with the first-cut chain, because the start-up rows must hold. ``standby_current_50ua`` is missed at every corner, and ``signoff/pending`` gives its figures.

Drawn core
----------

The core (vtoi, the reset driver and the ring) is drawn by ``layout/vco_core.py`` and signed off through ``signoff/vco_core.toml``, whose DRC, LVS and capacitance extraction run in KLayout, Magic and netgen. Every bench of ``signoff/bukit_clock.toml`` simulates the extracted core in place of the schematic. The figures in this section come from single runs made while the core was drawn (``signoff run signoff/vco_core.toml`` and ``signoff sim ... tuning``), and the README gives those of the full run.

Ring wiring
   The first drawing of one delay cell, extracted and run in the macro with everything else schematic, lost 20 % of f_high at tt (1.41 against 1.77 GHz). One output bus for each net, shared by both rows and widely spaced, drains on li along the fingers with met1 only above or below the rows, and vbp taken out on met1 at the cell edges brought the loss under 10 % (1.60 GHz at tt, 1.37 GHz at ss_cold). The first ring then ran its six nodes on full-span met4 tracks of about 52 um, stretched by two edge cells that held the dummy converter inputs. The nodes carried 22.9 to 28.6 fF of wiring each, five times the 5 fF that the schematic estimated, and the two nodes of one stage differed by up to 1.9 fF. f_high of the macro fell to 1.264 GHz at ss_cold. The ring now carries the dummy inputs of one link at each end, ring1 and ring2 share one track row for their p nodes and one for their n nodes, and the p rows are widened to make up the 0.5 fF more that each cell's outn carries. The nodes carry 18.1 to 18.7 fF, every p and n node of one stage within 0.15 fF, and core_f_high rose to 1.319 GHz at ss_cold. About 13 fF of each node is inside the delay cell (li along the 7 um load fingers and outp-outn coupling), so a lower figure needs a new load row.

Resistor segments in the layout
   Magic trims 0.08 um off each end of a res_high_po body and adds 0.16 um back, so the drawn poly.res length equals the schematic's l, and the extracted netlist holds two ``res_high_po_1p41`` of l = 0.68 um. The dummy segments have both ends on vss, and LVS drops them as shorted.

Command benches simulated two cores
   The command benches wrote the sign-off tool's netlist into their decks and then included ``spice/bukit_clock.spice``, which includes the schematic core. On the schematic the two copies were equal. With the drawn core the deck held the extracted ``vco_core`` and the schematic one under the same name, and ngspice took the extracted one only because it came first. The benches now write the ``bukit_clock`` subcircuit alone, and the blocks that some benches run apart (vtoi, delay_cell, vco_ring in ``bias_noise`` and ``pushing_terms``) are taken from the schematic files only where the netlist lacks them. Those benches print that they did so, and their figures are schematic figures.

Device probes on the extracted core
   The trim search, the duty bench and the headroom bench read device currents and VDSAT by schematic names (``@m.xdut.xcore.xbias.xmd...``), which the flat extracted netlist does not have, so every trim-based bench failed in the first full run with the drawn core. The benches now find the loads, the degenerated NMOS and the NMOS mirror by what each extracted finger connects to (``bukit.spice.core_devices``), and sum the fingers. The headroom bench became a command bench for that reason.

CPU time of the count bench
   The extracted core holds every finger as its own device, and the count bench took 94 CPU minutes of analysis time in the first full run with it. The step limit went from 4 to 20 ps, and en now rises at 280 ns and falls at 760 ns, so the ring runs only around the 400 ns gate. With the 20 ps limit the count error stayed within one at tt and ss_hot at both vctrl values (``signoff sim ... count``). The trim search runs 20 ns instead of 25 ns.

Crossings of the ranges
-----------------------

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges that the five corners leave out, with ``make crossings`` on commit ad4fc0c (the drawn core, extracted). The corners are defined in ``benches/crossings.toml``. The benches were ``tuning`` (vco_core), ``startup`` (vco_core and cmos_conv), ``divider`` (tspc_div8) and ``duty`` (cmos_conv). The 24 runs took 1905 CPU seconds. Every row of the specification held at every crossing, and no block stopped working.

.. list-table::
   :header-rows: 1

   * - Crossing
     - f_low, f_high (GHz)
     - startup, conv_startup at vctrl 0.9 V (ns)
     - clk over clk_div8
     - duty (%)
   * - ff, 1.7 V, 85 C
     - 0.153, 1.699
     - 4.09, 3.77
     - 8.000
     - 48.85
   * - ss, 1.9 V, 0 C
     - 0.023, 1.438
     - 4.07, 3.93
     - 8.000
     - 49.31
   * - tt, low passives
     - 0.056, 1.717
     - 3.80, 3.71
     - 8.000
     - 49.02
   * - tt, high passives
     - 0.053, 1.427
     - 4.21, 3.97
     - 8.000
     - 49.02
   * - ss, 1.7 V, 0 C, low passives
     - 0.021, 1.581
     - 4.28, 4.47
     - 8.000
     - 50.59
   * - ff, 1.9 V, 0 C, high passives
     - 0.052, 1.512
     - 3.34, 2.79
     - 8.000
     - 48.58

The stretch rows miss at the crossings as they do at the corners. vbp_settle is 5.2 to 5.9 ns against 3 ns at every crossing, and ring_to_vtoi is 31.7 at ss with low passives against at least 33.6. No crossing is kept as a row, because none showed a failure that the five corners do not already bound.

After the noise sizing of vtoi, which was later not kept (see "Noise sizing not kept"), the benches of the changed core (``tuning``, ``startup`` and ``duty``) were run again at the same six crossings with ``make crossings BENCHES="tuning startup duty"`` on the merged noise sizing (the working copy of dc8ff5b). The 18 runs took 1901 CPU seconds. Every row of the specification held again. Start-up is slowest at tt with high passives, 7.48 ns against 10 ns, and the stretch rows vbp_settle and ring_to_vtoi miss as at the corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - f_low, f_high (GHz)
     - startup at 0.9 V, 1.3 V (ns)
     - duty (%)
   * - ff_low_supply_hot
     - 0.158, 1.739
     - 7.11, 4.52
     - 48.87
   * - ss_high_supply_cold
     - 0.024, 1.459
     - 7.17, 4.22
     - 49.28
   * - tt_passives_low
     - 0.057, 1.743
     - 6.69, 4.07
     - 49.00
   * - tt_passives_high
     - 0.055, 1.452
     - 7.48, 4.55
     - 48.99
   * - ss_cold_passives_low
     - 0.022, 1.622
     - 7.24, 4.45
     - 50.56
   * - ff_cold_passives_high
     - 0.054, 1.534
     - 6.37, 3.96
     - 48.54


With the noise sizing in wide fingers, XMCM and the 120 uA cascode bias, the four benches were run again at the six crossings with ``make crossings`` on commit 3c8ab5d. The 24 runs took 1766 CPU seconds. Every row of the specification held, and so did the own row startup_8ns. Start-up is slowest at tt with high passives, 6.39 ns against 8 ns. vbp_settle misses at every crossing as at the corners, and ring_to_vtoi_12 misses at ss with low passives (9.12 against at least 9.6).

.. list-table::
   :header-rows: 1

   * - Crossing
     - f_low, f_high (GHz)
     - startup at 0.9 V, 1.3 V (ns)
     - clk over clk_div8
     - duty (%)
   * - ff_low_supply_hot
     - 0.164, 1.736
     - 5.99, 4.01
     - 8.000
     - 48.83
   * - ss_high_supply_cold
     - 0.024, 1.455
     - 6.18, 3.77
     - 8.000
     - 49.28
   * - tt_passives_low
     - 0.058, 1.736
     - 5.79, 3.61
     - 8.000
     - 48.99
   * - tt_passives_high
     - 0.055, 1.447
     - 6.39, 4.05
     - 8.000
     - 48.99
   * - ss_cold_passives_low
     - 0.022, 1.608
     - 6.39, 3.76
     - 8.000
     - 50.56
   * - ff_cold_passives_high
     - 0.055, 1.531
     - 5.25, 3.47
     - 8.000
     - 48.53


Model, noise estimate and test-logic flow
-----------------------------------------

The figures in this section come from single runs with ``signoff sim signoff/bukit_clock.toml BENCH --corner C`` on commit 66858b8 and on its working copy before it, and the README gives those of the full run.

Ring law of the model
   The first ring law was f = I / (C Vsw(vdd)) with one fitted constant, as the plan gives it. At tt the ring's f over the mirror current falls from 4.13 GHz/mA at vctrl 0.65 V to 2.87 GHz/mA at 1.3 V, because the differential swing grows with the load current. A constant fitted at the ends therefore missed f(0.9 V) by several per cent, and a fixed delay added to the period (1/f = C Vsw / I + t0, fitted at 0.65 and 1.3 V) still predicted 0.837 GHz against the core's 0.787 GHz, 6 % high. The model now lets the swing grow as a power of the current, Vsw = Vsw0 (I / 100 uA)^x, and fits C Vsw0 and x from the oscillating fit points. x comes out near 0.17 to 0.19 at every corner, and the prediction at 0.9 V fell within 1 % at tt, ss_cold and ff_hot.

vtoi law of the model
   With I_SPEC free, the four fit points (0.6, 0.65, 1.15 and 1.3 V) drive the EKV law to its weak-inversion limit, where VT and I_SPEC trade against each other. The fit then ends with VT above the supply and I_SPEC of kiloamperes, and although it predicts I(0.9 V) within 0.4 % it reads as nonsense. I_SPEC is therefore held at 240 uA, seen at the mirror, and VT, n and the degeneration are fitted. Between 60 and 240 uA the prediction at 0.9 V moved by less than 0.5 % at tt, ss_cold and ff_hot, and at 240 uA VT lies between 0.54 and 0.64 V and n between 1.0 and 1.4.

Bias current from the transient
   A DC sweep of vctrl on the macro with en high gave 77 uA of mirror current at vctrl 1.3 V at tt, against 541 uA in the oscillating transient, because the operating point of the ring is not the one it runs at. The model bench therefore takes every current from the mean mirror current of its transient runs, and runs vctrl 0.6 V although the ring is too slow there to read a frequency within 30 ns.

Step of the transient runs
   The trim runs stepped at 2 ps. At tt a 5 ps step reads f(0.9 V) 0.04 % lower, the duty at the 1.0 GHz trim 0.03 points lower (48.99 against 49.02 %), and the same trim vctrl within 0.2 mV, in about half the analysis time. The pushing bench at ff_cold gave 0.570 %/100mV at 5 ps against 0.572 at 2 ps. The trim, start-up and ramp benches now step at 5 ps. The model bench steps at 10 ps, which reads f(0.9 V) 0.13 % and f(1.3 V) 0.3 % below 2 ps at tt for a third of the time, and uses that step for both its fit points and the compared point.

Delay cell noise bias
   The noise bench holds one delay cell's outputs at the ring's crossing level with both inputs there too. At that bias the input and cross-coupled pairs are almost off, and the loads make nearly all of the cell's noise, so the cell's part (about -108 dBc/Hz) is optimistic. With the inputs at the levels that they have in the ring when the outputs cross, one run at tt gave 95.9 pA/rtHz at 1 MHz, mostly flicker noise from the input device that is on, and about -94.3 dBc/Hz for the cells. The sum moved only from -80.4 to -80.2 dBc/Hz, because the bias chain sets it.

Flow repair at two periods
   The stock flow repairs timing at one clock period for both corners, so the flow places and routes freq_counter at the fast corner's 3.0 ns. At the slow corner that period left about 1 ns for paths between ref_clk and clk_div8 and failed by 0.6 to 0.8 ns, which blocked the hold repair. The repair after global routing then undid the hold buffer on rst_n and left -0.73 ns of removal slack at the slow corner. The flow now repairs setup and then hold with setup violations allowed after the clock tree, and skips the repair after global routing. The routed design is then timed once per corner with its own period, 4.0 ns slow and 3.0 ns fast, with the 5 % derate.

Settling after the noise sizing
   With the noise-sized bias chain the first full run (CI run of 6eab7a4) missed model_agreement at ss_hot by 5.84 %. The core's runs at vctrl 0.9 V were read from 8 ns on, while the ring at ss_hot reached its final frequency only after about 17 ns, so the core's f(0.9 V) was read low and rose with vdd by 8 % between 1.8 and 1.9 V. At 0.65 V the ring started only after about 20 ns and read 0. With 30 ns runs (50 ns below vctrl 0.8 V) read over their last 40 %, the model bench gave 0.42 % at ss_hot. The model bench keeps the reading over the last 40 % of each run, now 25 ns long (40 ns below 0.8 V) for the first-cut chain.

Noise sizing not kept
   The CI run of 0999608 signed off the noise-sized core, with every row met (phase_noise -86.21 dBc/Hz worst at ff_cold, startup 8.85 ns at ss_hot), but it took 221 CPU minutes of user time against the ceiling of about 180, and 35 minutes on 8 cores. The noise-sized vtoi has 312 fingers against 132, and the extracted core 463 devices against 285, and every bench slowed with it. Two count runs at tt took 577 CPU seconds with the first-cut core and 902 with the noise-sized one, run side by side. The count bench alone took 78 CPU minutes. Fewer and wider fingers would need a new floor plan for vtoi, which was not drawn. The first-cut chain is therefore kept, and phase_noise stays a missed stretch row with its best figure from that run. The sizing was later taken up again in wide fingers (see "Noise sizing in wide fingers").

Logic bench out of search range
   With the model's defaults refitted on the noise-sized core, the logic bench could not find the vctrl of its 8 GHz case below 5 V, because the swing's curvature slows the model's rise at high currents. The case is kept, and the search now runs up to 20 V. The bench uses the model there only as a clock source, far outside the pins' range.

Supply noise: starting point
----------------------------

Two benches show what the noise of the shared supply does to clk. Each trims vctrl to 1.0 GHz at the corner's supply and then runs the whole macro once, with the extracted core, at that vctrl. The disturbance is placed in series with the DC source, ahead of the 0.5 ohm source resistor of the trim runs, and clk is read at its rising crossings of half the corner's supply.

The ``ripple`` bench adds three tones of 10 mV each from 20 ns to 220 ns, at 10.7, 37.3 and 131.9 MHz. No tone is an integer multiple of another, so the fit keeps them apart. The clk edges from 30 ns on are fitted by least squares to t_k = t0 + T k + d k^2 + sum over the tones of (a_i sin w_i (t_k - 20 ns) + b_i cos w_i (t_k - 20 ns)). The bench prints the amplitude of the time-interval error of each tone per 10 mV (``tie_10mhz_ps`` and so on), the period modulation w_i times that amplitude in %/100mV, and the in-phase part a_i, which is positive where the edges come late while the supply is high. The bench fails where fewer than 100 edges are read, an edge is missing, the ring's period moves by more than 0.5 % over the 8 ns before the ripple, or the RMS residual of the fit exceeds a fifth of the largest tone (or 0.5 ps, whichever is larger).

The ``supply_step`` bench steps the supply up by 100 mV at 20 ns, back at 30 ns, down by 100 mV at 40 ns and back at 50 ns, each with a 100 ps edge, and runs to 60 ns. The settled period is the mean over the 6 ns before the first step. The bench prints the signed largest deviation of a clk period from it after each of the four steps, and ``worst_pct``, the largest magnitude of the four. A clock that stops after a step prints ``worst_pct = 100``.

The tables give the figures of ``signoff sim signoff/bukit_clock.toml ripple --corner C --out build/ripple_C`` and of the same command for ``supply_step``, one run for each corner, on commit dbb90cf. The CPU time is the user time of the whole ``signoff sim`` run from ``/usr/bin/time``, with the sum of ngspice's analysis times in parentheses. At the ff corners the trim search needed two runs, and at the others three.

.. list-table:: ``ripple``, time-interval error per 10 mV (ps), period modulation (%/100mV) and in-phase part (ps) at 10.7, 37.3 and 131.9 MHz
   :header-rows: 1

   * - Corner
     - Error (ps)
     - Period modulation (%/100mV)
     - In-phase part (ps)
     - Edges, residual (ps)
     - CPU seconds
   * - tt
     - 18.42, 17.77, 13.17
     - 1.24, 4.17, 10.92
     - -18.32, -16.86, -7.25
     - 190, 0.18
     - 151.8 (147.0)
   * - ss_cold
     - 29.81, 28.92, 22.39
     - 2.00, 6.78, 18.56
     - -29.78, -28.16, -17.17
     - 189, 0.91
     - 151.8 (147.1)
   * - ss_hot
     - 20.99, 18.39, 12.91
     - 1.41, 4.31, 10.70
     - -19.81, -18.03, -7.21
     - 190, 0.21
     - 168.4 (163.6)
   * - ff_cold
     - 19.72, 17.62, 13.09
     - 1.33, 4.13, 10.85
     - -17.19, -15.85, -6.43
     - 189, 0.12
     - 159.2 (155.3)
   * - ff_hot
     - 17.12, 16.29, 11.49
     - 1.15, 3.82, 9.52
     - -16.65, -14.97, -4.82
     - 191, 0.12
     - 147.1 (142.9)

.. list-table:: ``supply_step``, signed largest period deviation after each step (%)
   :header-rows: 1

   * - Corner
     - Settled period (ps)
     - Up, return
     - Down, return
     - worst_pct
     - CPU seconds
   * - tt
     - 1001.0
     - -6.44, +7.39
     - +7.88, -6.74
     - 7.88
     - 71.1 (66.1)
   * - ss_cold
     - 1002.9
     - -10.86, +11.22
     - +136.82, -24.31
     - 136.82
     - 71.3 (65.9)
   * - ss_hot
     - 1001.8
     - -6.43, +7.85
     - +7.74, -6.33
     - 7.85
     - 68.3 (63.0)
   * - ff_cold
     - 1004.0
     - -7.19, +7.65
     - +7.92, -6.69
     - 7.92
     - 61.7 (57.5)
   * - ff_hot
     - 997.5
     - -5.95, +6.03
     - +6.61, -6.04
     - 6.61
     - 61.7 (57.6)

Every ripple row and the step row are missed at every corner, and ``signoff/pending`` lists them. The node vdd carried 9.97 to 9.99 mV of each tone, so the source resistor takes almost none of the ripple. At 10.7 MHz the error is almost wholly in phase with the ripple and negative. The edges come early while the supply is high, so the period is shortest while the supply rises. The period follows the supply's rate of change, although the pushing row, which compares settled frequencies, stays small. The period modulation grows with the tone, from 1.24 to 10.92 %/100mV at tt. After each step the first periods move by 6 to 8 % (11 % at ss_cold) and come within 0.5 % of their final value in under 5 ns. A rising supply shortens them, and what is left at the end of each hold is the static pushing (at most 0.65 %).

The fit was checked at tt with the bench's deck run outside the bench on the working copy of dbb90cf. With a 2 ps step it read 18.29, 17.65 and 13.08 ps, and with 5 mV tones 18.24, 17.66 and 13.07 ps per 10 mV, so neither the step nor the depth moves a figure by more than 1 %. Starting the fit anywhere from 21 to 50 ns, or ending it at 200 ns, moved no figure by more than 0.1 ps, and the drift term changes nothing there. The period modulation read directly from the clk periods agrees with w_i times the fitted error. At ss_hot, where the ring settles last, the period moves by 0.11 % over the 8 ns before the ripple, and the fitted drift changes it by 0.002 ps over the 190 edges. The largest residual, 0.91 ps at ss_cold, holds mostly the intermodulation product at 26.6 MHz (37.3 - 10.7 MHz), 0.57 ps, which lies on no tone.

Steps from the nominal supply
   The step runs above started from each corner's own supply, so at ss_cold and ss_hot the down step left the 1.7 to 1.9 V operating range. The ``supply_step`` bench now trims at 1.8 V and steps from 1.8 V at every corner, like the pushing row, so that both steps stay within the range. On the same design (runs of ``signoff sim signoff/bukit_clock.toml supply_step --corner C`` on the working copy that became 5a05940) the worst clk period then moved by 7.88 % at tt, 11.89 % at ss_cold, 7.19 % at ss_hot, 9.21 % at ff_cold and 7.08 % at ff_hot, and no cycle was dropped. The same runs of ``pushing_terms``, which now also runs the fixed-VSG ring under the ripple tones, gave 14.19, 5.28 and 3.68 ps per 10 mV at clk at tt, and 13.76, 3.97 and 1.22 ps at the ring's own crossings.

Converter drops a cycle after a supply step at ss_cold
   At ss_cold the down step takes the supply from 1.7 to 1.6 V, below the operating range, as a droop of the shared supply would. In a run of the step deck with the converter's nodes saved (working copy of dbb90cf, outside the benches), the ring kept its full differential swing through the step. For about 2 ns after it, the converter's amplifier outputs (``side1``, ``side2``) swung only between about 0.4 and 1.35 V, ``rail1`` and ``rail2`` did not complete a transition, and clk stayed low for one ring cycle, a period of 2.38 ns. The shared bias node moved from 0.76 to 0.72 V over the step. This is not fixed. The ``supply_step`` row now steps from 1.8 V, and a droop of the supply below 1.7 V, outside the operating range, can still cost one clk cycle at ss_cold. The datasheet says so.

Noise sizing in wide fingers
----------------------------

The bias chain carries the noise sizing of 4f726fb again, with a shorter NMOS mirror and a stronger keeper to buy start-up margin, and the core draws the large vtoi devices in fingers of 13 to 20 um. The extracted core holds 311 devices, against 285 for the first cut and 463 for the noise sizing in narrow fingers, and the core bench prints that count as ``devices``. Unless a figure names another run, it comes from a single bench on the extracted core, run as ``signoff sim signoff/bukit_clock.toml BENCH --corner CORNER --samples 0 --out build/att/TAG/BENCH_CORNER`` on the working copy over commit 2d1a2d6 with the attempt's netlist and layout in place. The start-up run at tt kept its 12 mismatch samples.

Floor plan
   Magic extracts every finger as its own device, so the finger count and not the gate area sets the simulation time of every bench. The table gives the drawn fingers of the kept sizing. The PMOS mirror and the NMOS mirror stay common-centroid on shared sources, with an even number of drains for each device.

   .. list-table::
      :header-rows: 1

      * - Device
        - Size
        - Narrow fingers (4f726fb)
        - Wide fingers
      * - XMD
        - 280/1
        - 28 of 10 um
        - 14 of 20 um
      * - XMS
        - 40/0.15
        - 4 of 10 um
        - 2 of 20 um
      * - XMPD, XMPM
        - 364/0.15
        - 52 of 7 um each
        - 28 of 13 um each
      * - XMPDC, XMPC
        - 504/0.25
        - 72 of 7 um each
        - 36 of 14 um each
      * - XMND, XMNM
        - 140/1.75 (160/2 in 4f726fb)
        - 16 of 10 um each
        - 8 of 17.5 um each

   The vtoi's pmos rows and their n-well grow upwards past the ring's and its nmos rows downwards, so every met2 track, the vbp feed and the ring's rails stay where they were. A met1 strap on the vtoi's right tap column joins its vdd rail to the ring's, as one already did for vss. The core is 143.24 x 42.58 um (6099.2 um2, against 5295.1 for the narrow fingers and 2940.5 for the first cut). Inside the core's boundary, about 50 x 7 um above the ring and 50 x 18 um below it are free, beside the point where vbp enters the ring, and about 7 um of the vtoi's pmos row is free left of the vbp diode. You can place filtering on vbp there without moving a device. ``signoff run signoff/vco_core.toml`` ends in SIGNOFF PASS on this layout, with core_f_high at 1.346 GHz worst (ss_cold) and ``devices = 311`` at every corner.

Start-up attempts
   The noise-sized chain started in 8.72 ns at ss_hot in wide fingers, so the start-up budget's own row ``startup_8ns`` (8 ns at every corner, beside the specification's 10 ns) missed. Transients of vtoi alone (the schematic at ss_hot and vctrl 0.9 V, driving one PMOS of the six loads' total size with its drain at 0.9 V, run in ngspice outside the project's benches) showed the order in which the chain settles after enable. With the NMOS mirror at 120/1.5 um, pgate reached 90 % of its move within 2.6 ns, ngate within 5.3 ns and vbp within 6.8 ns. The NMOS mirror's gates, charged by the PMOS mirror's output, set most of the delay. The same transients gave the load current's 90 % point for each candidate.

   .. list-table::
      :header-rows: 1

      * - Change from the noise sizing
        - Load current to 90 % at ss_hot
      * - none (NMOS mirror 160/2, keeper 0.42/8)
        - 9.27 ns
      * - NMOS mirror 140/1.75, 120/1.5, 100/1.25, 80/1
        - 8.29, 7.47, 6.79, 6.24 ns
      * - keeper 0.42/4, 0.42/2
        - 8.51, 7.91 ns
      * - NMOS mirror 120/1.5 in the drawn finger count, alone
        - 7.38 ns
      * - NMOS mirror 120/1.5 and keeper 0.42/4, 0.42/2.7
        - 6.75, 6.45 ns
      * - NMOS mirror 120/1.5 and 0.2 or 0.4 pF from en to ngate
        - 6.60, 6.37 ns
      * - NMOS mirror 120/1.5 and 0.4 pF from enb to vbp
        - 6.82 ns

   With W/L held at 80 for the NMOS mirror's headroom at ss_cold, its flicker current noise falls about as 1/L^2 while its gate capacitance grows as L^2, so at a given current the mirror trades noise against start-up time. About half of its noise is thermal, which L does not change. The keeper (XMK, on pgate while en is low) is off while the ring runs, so it adds no noise, and its current sets how far ngate has left to go at enable. A coupling capacitor does the same with a new device and a charge that follows the corner, so none was drawn. The attempts below ran on the drawn core.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - NMOS mirror, keeper
        - startup at ss_hot
        - phase_noise (bias_phase_noise) at tt, ff_cold
        - f_high at ss_cold
        - headroom at ss_cold (degenerated, mirror, load)
        - standby_current at ss_hot, ff_cold
      * - a0
        - 160/2, 0.42/8
        - 8.716 ns
        - -86.39 (-86.42), -86.19 (-86.23) dBc/Hz
        - 1.357 GHz
        - 171.4, 111.2, 474.9 mV
        - not run (71, 165 uA with narrow fingers)
      * - a1
        - 120/1.5, 0.42/8
        - 7.511 ns
        - -85.57 (-85.60), -85.34 (-85.37) dBc/Hz
        - 1.351 GHz
        - 171.4, 112.0, 475.7 mV
        - not run
      * - a2
        - 120/1.5, 0.42/4
        - 6.651 ns
        - not run, as a1
        - not run, as a1
        - not run, as a1
        - 122.3, 291.5 uA
      * - a3, kept
        - 140/1.75, 0.42/4
        - 7.106 ns
        - -86.06 (-86.09), -85.85 (-85.88) dBc/Hz
        - 1.352 GHz
        - 171.4, 111.6, 475.3 mV
        - 122.5, 291.8 uA

   The noise bench of a0 ran with the schematic's finger counts of 4f726fb, and the later attempts with the wide ones. a2 changed only the keeper, which is off while en is high, so its noise, tuning and headroom were not run again. a3 keeps 0.89 ns of margin on ``startup_8ns`` and 0.85 dB on ``phase_noise``, where a2 kept 1.35 ns and 0.34 dB. The stronger keeper raises the standby current by about 1.7 times, and ``standby_current_50ua`` stays a missed stretch row. ``bias_phase_noise`` (-90 dBc/Hz) is missed by every attempt. Its best figure on the drawn core is -86.23 dBc/Hz at ff_cold (a0). The NMOS mirror's thermal noise alone amounts to about -90.7 dBc/Hz at tt (a0's noise log), and gate area does not lower it, so the row needs more current in the mirror or another topology.

Kept sizing on the drawn core
   The figures of a3 at every corner that the targets name are given below. The start-up run at ss_hot is the a3 run above. The others ran on the committed netlist and layout (the layout script wrote the same GDS as for a3).

   .. list-table::
      :header-rows: 1

      * - Row
        - Corner
        - Figure
      * - phase_noise (bias_phase_noise)
        - tt, ss_cold, ss_hot, ff_cold, ff_hot
        - -86.06 (-86.09), -86.11 (-86.13), -86.06 (-86.09), -85.85 (-85.88), -85.93 (-85.96) dBc/Hz
      * - startup and startup_8ns
        - tt, ss_cold, ss_hot, ff_cold, ff_hot
        - 5.676, 6.572, 7.106, 4.574, 4.889 ns
      * - startup_mismatch, 12 samples
        - tt
        - 5.616 to 5.906 ns
      * - conv_startup
        - tt, ss_cold, ss_hot, ff_cold, ff_hot
        - 5.560, 6.723, 7.167, 4.214, 4.136 ns
      * - no_latch, no_latch_mismatch
        - five corners, 12 samples at vctrl 0.9 and 1.3 V
        - 0
      * - vbp_settle
        - tt, ss_cold, ss_hot, ff_cold, ff_hot
        - 6.991, 7.742, 8.281, 6.094, 6.859 ns
      * - f_low, f_high
        - ss_cold
        - 0.0216, 1.352 GHz
      * - f_low, f_high
        - ff_hot
        - 0.182, 1.887 GHz
      * - headroom (degenerated, mirror, load)
        - ss_cold
        - 171.4, 111.6, 475.3 mV
      * - duty, ring_duty
        - tt, ff_hot
        - 48.985, 48.334 %; 50.105, 50.114 %
      * - ring_to_vtoi (designed 12)
        - tt, ff_hot, ss_cold, ss_hot
        - 9.84, 10.85, 9.15, 9.44 (missed at ss_cold and ss_hot)
      * - pushing
        - ff_cold
        - 0.576 %/100mV
      * - model_agreement, low and high supply, model_f_high
        - ss_hot
        - 0.377, 0.377, 1.111 %, 1.409 GHz
      * - supply_current
        - tt
        - 4.949 mA
      * - standby_current
        - tt, ss_cold, ss_hot, ff_cold, ff_hot
        - 192.3, 147.8, 122.5, 291.8, 296.0 uA
      * - pushing_vtoi, pushing_ring
        - ff_cold, ss_hot
        - 1.77, -0.63 %/100mV at ff_cold; 1.15, -1.29 %/100mV at ss_hot
      * - ramp_start
        - ss_hot
        - 0 (antiphase ratio 0.979)

   A 40 ns transient of the extracted macro at ss_hot and vctrl 1.0 V, run in ngspice outside the benches, read 0.9055 GHz between 10 and 20 ns and 0.9033 GHz between 30 and 40 ns, so the trim runs keep their 10 ns of settling. The vtoi_resistor fault now makes both segments 6.8 um long in the schematic and the layout script. On a patched copy LVS still matches, and the tuning bench gives f_high 0.708 GHz at ff_hot and 0.558 GHz at tt, both below 1.1 GHz, and the model bench gives model_f_high 0.710 GHz at ff_hot (``signoff sim ... tuning`` and ``model`` with ``--corner C --samples 0 -j 1`` in the patched copy). With the reset_polarity fault patched into another copy, the start-up bench latched at ss_cold and ff_cold (vctrl 0.9 V), so no_latch still catches it.

CPU time
   The count bench at tt (vctrl 0.9 and 1.3 V) took 629 CPU seconds of user time with the wide fingers and 570 with the first cut, of which ngspice's analysis times were 231.6 and 392.7 s against 223.5 and 342.4 s. Both were run at the same time with ``/usr/bin/time`` on ``signoff sim signoff/bukit_clock.toml count --corner tt --samples 0 -j 1``, one in this working copy and one in an export of 2d1a2d6. The narrow noise sizing took 902 CPU seconds against 577 for the first cut in the earlier side-by-side runs ("Noise sizing not kept"), so the wide fingers bring the count bench from 56 % over the first cut to 10 %.

Risers of the vtoi shorted
   When the keeper was shortened from 8 to 4 um, the nmos row moved 4 um left, and the ngate riser in the gap left of the NMOS mirror came to lie under the pgate riser in the gap left of the PMOS mirror. Both run on met3 across the tracks, so LVS saw pgate and ngate as one net. pgate now rises right of the PMOS mirror, and the layout script checks every met3 riser of the vtoi against the others and stops on a clash.


Supply rejection
----------------

The P/N sizing of the delay cell cancels the ring's own supply term against the bias chain's, but only statically. With a ripple on vdd the bias chain's term grows with frequency, because vbp and ngate carry capacitance to the rail that they are not referenced to (vbp to vss through the NMOS mirror's drain, the loads' overlap and the wiring, ngate to vdd through the PMOS cascode's drain junction in the n-well). A fast rise of vdd has to charge that capacitance through the vbp diode, and the loads' VSG takes a larger share of the ripple than at DC. The clk time-interval error that this makes is flat in frequency, while the ring's own term at a fixed VSG falls as 1/f, so the static cancellation is lost by 10 MHz.

vtoi now carries a compensation gate, ``XMCM``, from ``pmirror`` (the output side of the PMOS mirror, between XMPM and its cascode) to vss. As vdd rises, pmirror follows it, and XMCM's charging current is taken from the current that the cascode passes to the NMOS mirror. The NMOS mirror then sinks less from vbp for as long as vbp's own capacitance needs charge, so the loads' VSG keeps its static share. The gate must sit on pmirror. On ``pdiode``, the diode side of the same mirror, its charge raises the bias current instead. pmirror follows vcas, so the cascode bias now runs at about 120 uA (XMBC 10/0.35, XMBS 4.2/4 um) to follow a fast supply change. XMCM moves with pmirror at enable and delays the bias start, so the keeper on pgate went from 0.42/8 to 0.42/4 um, which holds the chain at about twice the current while en is low.

.. list-table:: Devices added or changed in vtoi
   :header-rows: 1

   * - Device
     - Size (um)
     - Connects
     - Reason
   * - XMCM, nfet_01v8
     - 48/2.8, nf 8, on the schematic (44/2.8 as drawn, see "Supply compensation on the drawn core")
     - gate on pmirror, source, drain and body on vss
     - about 1.06 pF of gate (134 um2), the compensation
   * - XMBC, pfet_01v8
     - 10/0.35, nf 2 (was 1/0.35)
     - vcas diode from vdd
     - ten times the current at the same VSG
   * - XMBS, nfet_01v8
     - 4.2/4 (was 0.42/4)
     - drain vcas, gate vdd, source vss
     - about 120 uA
   * - XMK, nfet_01v8
     - 0.42/4 (was 0.42/8)
     - drain pgate, gate enb, source vss
     - start-up time at ss_hot

You can read the chain's supply term in an AC run of vtoi into the six loads with their drains held at mid-swing and 1 V of AC on vdd. The table gives the part of the ripple that reaches the loads' VSG at tt and vctrl 1.0175 V.

.. list-table::
   :header-rows: 1

   * - Ripple
     - Noise-sized chain
     - With XMCM and the 120 uA cascode bias
   * - DC
     - 2.55 %
     - 2.57 %
   * - 10 MHz
     - 3.40 %
     - 2.56 %
   * - 37.6 MHz
     - 8.36 %
     - 2.47 %
   * - 70.8 MHz
     - 14.46 %
     - 2.28 %
   * - 133 MHz
     - 23.40 %
     - 4.40 %

Runs
   The figures of this section are schematic figures. They were run on the working copy of commit 2d1a2d6 with the noise sizing of vtoi and its NMOS pair at 120/1.5 um, the core simulated as a schematic, and estimated wire loads of 18 fF on each ring node and 20 fF on vbp in ``vco_ring``. The ``ripple`` and ``supply_step`` benches are those of commit dbb90cf, checked out into the working copy, and every bench was run as ``signoff sim signoff/bukit_clock.toml BENCH --corner C --samples 0 --out build/sup/...``. Attempts 1 to 3 came before those benches and were measured with a script outside the project's benches, run the same way. It adds 10 mV tones at 10, 37 and 130 MHz from 25 ns, fits the clk edges from 40 to 240 ns, and steps vdd by 100 mV from 40 ns on, with the settled period taken after each step. Its base figures at tt agree with the ``ripple`` bench within 0.15 ps. The limits are the project's own rows: at most 6, 4 and 4 ps per 10 mV at 10.7, 37.3 and 131.9 MHz, the worst period after a 100 mV step within 4 %, and start-up at most 8 ns at ss_hot.

Base
   The noise-sized chain gives 19.50, 18.74 and 14.15 ps per 10 mV at tt (``ripple``). With vbp held at its VSG of 1.2821 V below vdd, the ring alone gives 17.92, 5.93 and 3.79 ps at clk and 17.58, 4.78 and 1.44 ps at its own crossings (script, 10, 37 and 130 MHz). The difference is the converter's delay, which moves clk by about 3 ps per 10 mV at every tone. ``pushing_terms`` at tt gives +1.43 %/100mV for the bias current and -1.10 for the ring at a fixed VSG.

Attempts
   Attempt 1 was chosen from ideal capacitors on pmirror at tt (script, in ps per 10 mV at 10, 37 and 130 MHz). 0.75 pF gave 6.87, 4.58 and 4.73, 0.85 pF 5.23, 2.68 and 4.88, 1.0 pF 2.92, 0.37 and 6.05, and 1.25 pF 2.59, 4.98 and 9.20. A larger capacitor over-corrects at 130 MHz, because its charge reaches vbp only through the NMOS mirror's gates, about 2 pF, with a growing lag. Two other placements were worse: 1.0 pF on pmirror behind 1 kOhm gave 2.52, 4.57 and 12.31, and 0.65 pF from vdd to the degenerated NMOS's source, which passes the pgate pole as well, gave 6.35, 6.66 and 10.60.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Ripple at tt, ps per 10 mV
        - Step at tt
        - startup at ss_hot, vctrl 0.9 V
      * - base
        - noise sizing, NMOS pair 120/1.5 um
        - 19.50, 18.74, 14.15 (19.60, 18.77, 14.29 script)
        - 8.42 % (9.38 % script)
        - 7.69 ns
      * - 1
        - XMCM 40/2.8 um on pmirror
        - 4.66, 2.01, 5.08 (script)
        - 5.51 % (script)
        - 8.58 ns
      * - 2
        - as 1, keeper 0.42/4 um
        - as 1 (script); the ``ripple`` bench refused its fit
        - 7.22 %
        - 7.56 ns
      * - 3
        - as 2, XMCB 36/3.5 um pfet from vbp to vdd, about 1 pF
        - 4.21, 1.47, 5.04 (script)
        - 5.15 % (script)
        - 7.99 ns
      * - 4
        - as 2, cascode bias at about 120 uA
        - 5.91, 5.50, 3.35
        - 5.56 %
        - 7.34 ns
      * - 5, kept
        - as 4, XMCM 48/2.8 um
        - 3.13, 2.78, 3.59
        - 5.84 %
        - 7.45 ns

   Attempt 2 runs the same circuit as attempt 1 while en is high, because the keeper is off then. Its script figures at tt are those of attempt 1. The ``ripple`` bench refused its fit at tt, with 1.78 ps RMS left against a largest tone of 5.42 ps, and at ss_hot, because the clk period was still settling (see the design failure below). Attempt 3 gained 0.45 ps at 10 MHz and 0.36 points of the step, and left 0.01 ns of the start-up aim, so XMCB was not kept. In attempt 4 the stiffer vcas made XMCM weaker, and its width was swept again with ``ripple`` at tt: 40 um gave 5.91, 5.50 and 3.35 ps, 46 um 3.83, 3.45 and 3.33, 48 um 3.13, 2.78 and 3.59, 49 um 2.79, 2.45 and 3.76, 52 um 1.77, 1.52 and 4.38, and 60 um 1.17, 1.76 and 6.52.

   The start-up budget gets one line for each capacitor, as its C dV / I at ss_hot and vctrl 0.9 V. XMCM cost 0.89 ns in attempt 1, and the keeper at twice the current bought back 1.02 ns. XMCB would move with vbp by 0.32 V (0.851 to 0.536 V), about 2 ns at the diode's current, and cost 0.43 ns measured, because the NMOS mirror overshoots its final current at enable. The 120 uA cascode bias gave back 0.2 ns. With the keeper at 0.42/8 the kept sizing starts in 8.54 ns.

Attempt 5 at the corners
   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Base
        - Attempt 5
        - Limit
      * - ``ripple``, ps per 10 mV at 10.7, 37.3, 131.9 MHz
        - tt
        - 19.50, 18.74, 14.15
        - 3.13, 2.78, 3.59
        - 6, 4, 4
      * - ``ripple``
        - ss_cold
        -
        - 16.24, 15.63, 14.48
        - 6, 4, 4
      * - ``ripple``
        - ss_hot
        - 22.50, 20.13, 14.32
        - 10.95, 5.07, 6.30
        - 6, 4, 4
      * - ``ripple``
        - ff_cold
        - 20.89, 17.94, 13.49
        - 9.62, 3.22, 1.53
        - 6, 4, 4
      * - ``ripple``
        - ff_hot
        -
        - 3.82, 0.90, 3.81
        - 6, 4, 4
      * - ``supply_step``
        - tt, ss_hot, ff_cold
        - 8.42 % at tt
        - 5.84, 7.16, 3.57 %
        - 4 %
      * - f_low, f_high
        - ss_cold
        -
        - 0.0207, 1.295 GHz
        - f_high at least 1.1 GHz
      * - f_low, f_high
        - ff_hot
        -
        - 0.186, 1.832 GHz
        - f_low at most 0.7 GHz
      * - startup at vctrl 0.9, 1.3 V, no_latch
        - ss_hot
        - 7.69, 4.70 ns, 0
        - 7.45, 4.58 ns, 0
        - 8 ns (own), 10 ns, 0
      * - ramp_start
        - tt
        -
        - 0
        - 0
      * - pushing
        - ff_cold, ss_hot
        -
        - 0.609, 0.634 %/100mV
        - at most 1.5
      * - duty
        - ff_hot
        -
        - 48.24 %
        - 45 to 55 %
      * - headroom (degenerated, mirror, load)
        - ss_cold
        -
        - 181.5, 112.3, 476.0 mV
        - at least 100 mV
      * - supply_current
        - tt
        -
        - 5.25 mA
        - at most 8 mA
      * - standby_current
        - ff_cold
        - 164 uA
        - 433 uA
        - none (stretch 50 uA)

   The standby current grows by the doubled keeper, multiplied by the chain's gain (291 uA at ff_cold in attempt 2), and by the cascode bias, which is always on.

What is still missed
   The kept sizing meets the ripple rows at tt and ff_hot. At the other corners the clk figures miss where the converter's delay or the static residual of the cancellation adds to the bias chain's term.

   The converter's delay falls as vdd rises and moves clk by a time-interval error that is flat in frequency, with the edges early while the supply is high, about 3 ps per 10 mV at tt and 13 to 15 ps at ss_cold. At ss_cold the ``ripple`` bench gives in-phase parts of -16.1, -15.6 and -14.4 ps, almost the whole figure, and the script's ring crossings with attempt 2 gave 2.67, 0.39 and 2.89 ps there. The fixed-VSG ring at ss_cold (vbp 1.3469 V below vdd) gives 30.09, 16.73 and 15.43 ps at clk against 25.95, 7.04 and 2.10 ps at its crossings. The converter also sets most of the step figure, because its delay changes at once while the bias chain answers over a few periods. The worst period is the first one after the step.

   At ss_hot and ff_cold the 10.7 MHz tone sees the static residual. The ``pushing_terms`` bench on attempt 2 gives a bias term of +1.18 to +1.78 %/100mV and a ring term of -0.80 to -1.51 over the corners, with the bias term largest and the ring term smallest at ff_cold. Their raw sum is +0.98 at ff_cold and -0.33 at ss_hot, of opposite sign as the error's phase in the script's runs shows (105 degrees at ff_cold, -120 at ss_hot), and 6 ps at 10.7 MHz allows a period modulation of only 0.40 %/100mV. The quadrature part, which a static term makes at this tone, is about 9.5 ps at ff_cold and 9.8 ps at ss_hot. Holding it at every corner needs both static terms smaller, a bias current flatter in vdd and a ring that cancels at a fixed VSG, which none of the attempts changed.

   A regulator for the ring and the converter, the plan's next step, would take the converter's term and the static residual together.

Design failures
   Slow settling with XMCM. With the cascode bias at 10 uA (attempt 2), the clk period at tt settled from 997 to 1013 ps only about 40 ns after enable, while the base holds its period from about 10 ns. vcas, a 10 uA node under about 2 pF of cascode gates, recovered slowly from pmirror's move through XMCM. The ``ripple`` bench then refused its fit at tt and ss_hot, and ``supply_step``, which takes the settled period before its first step at 20 ns, read 7.22 % at tt. The cascode bias now runs at about 120 uA, and the period holds within 0.2 % from 10 ns on.

   Start-up with XMCM. XMCM moves with pmirror at enable and delayed start-up at ss_hot from 7.69 to 8.58 ns. The keeper at 0.42/4 um holds the chain higher while en is low, at the cost of standby current.

Supply compensation on the drawn core
-------------------------------------

XMCM and the 120 uA cascode bias were drawn into ``layout/vco_core.py`` on the noise-sized chain of the section "Noise sizing in wide fingers", whose NMOS mirror is 140/1.75 um rather than the 120/1.5 um of the schematic attempts above. XMCM is a row of eight 5.5/2.8 um fingers right of the NMOS mirror, with its gate taken up to the pmirror track on met3. The larger mirror gates change the charge that XMCM has to match, so its width was swept again with ``ripple`` on the extracted core. The table gives the clk figures and, after the bar, the figures at the ring's own crossings, in ps per 10 mV at 10.7, 37.3 and 131.9 MHz. Each figure is one run of ``signoff sim signoff/bukit_clock.toml ripple --corner C`` on commit 83f28d2 (48 um) or on a copy of it with the width changed in the schematic and the layout script alike. The bench then started the ripple at 40 ns, and it now starts at 20 ns again, because with the 120 uA cascode bias the clk period holds within 0.2 % from 10 ns on at tt, ss_cold and ss_hot (the same runs, read over 5 ns windows).

.. list-table::
   :header-rows: 1

   * - Corner
     - XMCM 40/2.8 um
     - XMCM 44/2.8 um, kept
     - XMCM 48/2.8 um
   * - tt
     - 4.74, 4.26, 3.83 | 1.82, 1.41, 1.69
     - 3.29, 2.88, 4.38 | 0.48, 0.05, 2.89
     - 1.89, 1.65, 5.22 | 1.21, 1.50, 4.14
   * - ss_cold
     - 17.53, 16.65, 15.15 | 4.53, 2.71, 1.31
     - 16.17, 15.35, 15.11 | 3.75, 1.43, 2.21
     - 14.84, 14.07, 15.21 | 3.41, 0.89, 3.38
   * - ss_hot
     - 11.75, 5.86, 6.56 | 10.36, 2.85, 3.37
     - 11.26, 5.06, 7.28 | 10.39, 3.18, 4.53
     - 10.95, 4.64, 8.16 | 10.62, 4.08, 5.73
   * - ff_cold
     - 10.40, 4.83, 1.32 | 9.96, 4.02, 0.40
     - 9.82, 3.62, 1.87 | 9.59, 3.18, 1.63
     - 9.43, 2.66, 2.93 | 9.44, 2.87, 2.90
   * - ff_hot
     - 4.37, 2.30, 2.92 | 3.83, 1.58, 2.27
     - 3.60, 0.93, 4.00 | 3.54, 1.30, 3.52
     - 3.36, 0.98, 5.16 | 3.85, 2.30, 4.76

A wider XMCM lowers the 10.7 MHz figure and raises the 131.9 MHz one at every corner. 44 um keeps the ring's own crossings within 4.6 ps at 37.3 and 131.9 MHz at every corner and meets all three clk rows at tt and ff_hot, so it was kept. The 10.7 MHz figure at ss_hot and ff_cold is the static residual described above, almost all of it at the ring's crossings too, and at ss_cold the converter's delay sets every tone.

The copy with XMCM at 44 um, with the ring read added to the step bench as in 523e642 and its first step then at 40 ns, gave these ``supply_step`` figures, as the worst clk period and, in parentheses, the worst ring period (``ring_worst_pct``), after the steps from 1.8 V: 5.93 % (3.02 %) at tt, 12.81 % (2.87 %) at ss_cold, 6.49 % (2.81 %) at ss_hot, 5.67 % (2.38 %) at ff_cold and 3.62 % (2.81 %) at ff_hot. The ring settles within 4 % at every corner, and the clk figure misses by the converter's delay, which steps at once with the supply. The own row ``supply_step_ring`` holds the ring's part, and ``supply_step`` stays listed with its best figure.

Single benches on the working copy of 523e642, whose circuit is that of 3c8ab5d (``signoff sim ... --samples 0``), gave start-up 7.73 ns at ss_hot (vbp settles in 8.91 ns), no latch, ramp_start 0 at ss_hot, f_high 1.347 GHz at ss_cold, f_low 0.191 GHz at ff_hot, pushing 0.607 %/100mV at ff_cold and 0.626 at ss_hot, duty 48.34 % at ff_hot, headroom 177, 112 and 475 mV at ss_cold, phase noise -85.83 dBc/Hz at ff_cold (bias chain -85.86), model agreement 0.65 % at ss_hot and a standby current of 433 uA at ff_cold.

Planted fault
   ``tests/faults/supply_compensation.patch`` moves XMCM's gate from pmirror to pdiode, a slip between the two halves of one mirror, in the schematic and in the layout script alike, so LVS still matches. A run of ``supply_step`` at tt on a patched copy of 523e642 gave ``ring_worst_pct`` 20.82 % against 3.02 % for the design, so the fault fails ``supply_step_ring``. With the schematic attempt 5 the same slip gave 37.11, 36.48 and 30.39 ps per 10 mV under ripple at tt.

CPU time of the supply-noise benches
   The first clean-clone CI run with the ripple and step benches, the supply_compensation fault and the compensated core (commit 206cb62) took 186.7 CPU minutes of user time, over the ceiling of about 180. Its trim searches made 130 runs of 20 ns, 32.0 CPU minutes of analysis time, because every search started from vctrl 0.9 V, which the noise-sized chain puts at 0.64 to 1.04 GHz, and took two or three runs. Each search now starts from a fixed guess for its corner, between the trimmed vctrl at the corner's own supply and at 1.8 V in that run, and steps with the measured gain of 2.0 GHz/V. In the CI run of f94a252 most searches ended after one run, the trims made 66 runs (13.7 CPU minutes), and the whole run took 166.1 CPU minutes and 31.9 minutes on 8 cores. The figures of the two runs differ only through the slightly different trimmed vctrl. At ff_hot, for example, supply_step read 3.96 and 4.05 % and ripple_130mhz 4.00 and 4.03 ps, each just under its limit in the first run and just over it in the second.

Core on vring
-------------

The core now runs from the regulated rail vring, except for its enable logic. vtoi (the degenerated NMOS, the cascoded PMOS mirror, the cascode bias, the NMOS mirror and the vbp diode) and the three delay cells with their dummy converter inputs sit on vring and in one n-well. The reset driver and vtoi's enable inverter stay on vdd, because en is a vdd signal, and sit in a second n-well 1.3 um away. The core's ports are vdd, vring, vss, en, vctrl, ngate, outp and outn. ngate is the NMOS mirror's gate, which the regulator's feed replica copies.

Unless a run is named otherwise, the figures below come from ``signoff sim signoff/bukit_clock.toml BENCH --corner C --samples 0`` on a scratch copy of the working tree in which ring_reg is an ideal rail at 8/9 of vdd behind 0.5 ohm and 66 pF. That copy is outside the project and is never committed. It separates the core's sizing from the regulator, whose first cut cannot yet carry the core (see "Open items" below). "Schematic" and "extracted" name the view of the core.

Headroom stack with vring
   The headroom bench runs the macro at vctrl 1.3 V for 30 ns and reads each margin as the mean of VDS - VDSAT over the last 10 ns, and the load's margin at the mid-swing crossings of stage one's outp under the momentary vring. The bench also prints the margins at the DC point. They are not the running state (design review, C4): on the extracted core with the first-cut regulator at ss_cold, the DC point gave -75.2 mV for the degenerated NMOS and -33.3 mV for the NMOS mirror, against -16.7 and +7.1 mV while the ring ran, because vring and the ring's current sit elsewhere at DC. The rows therefore use the running figures for every margin.

   .. list-table:: Headroom at ss_cold, 1.7 V, vctrl 1.3 V, running ring (mV above VDSAT)
      :header-rows: 1

      * - Sizing and rail
        - vring (V)
        - Feed leg
        - NMOS mirror
        - Load at mid-swing
        - Degenerated NMOS
      * - 792017f, loads and vbp diode at 0.35 um, first-cut regulator, schematic
        - 1.566
        - -66.7
        - -4.3
        - 419.8
        - 174.5
      * - loads and diode at 0.25 um, vtoi's PMOS mirror on vdd, first-cut regulator, schematic
        - 1.555
        - -56.8
        - 70.5
        - 445.1
        - 174.5
      * - 0.25 um, all of vtoi on vring, ideal rail, schematic
        - 1.508
        - (ideal)
        - 35.2
        - 431.3
        - -17.4
      * - 0.30 um, all of vtoi on vring, ideal rail, schematic
        - 1.508
        - (ideal)
        - -12.8
        - 414.7
        - -17.4
      * - 0.28 um, cascode bias 1.26/4 and 10/0.35, ideal rail, schematic
        - 1.508
        - (ideal)
        - 8.2
        - 418.2
        - -32.4
      * - 0.28 um, cascode bias 2.1/4 and 5/0.35 (this design), ideal rail, extracted
        - 1.508
        - (ideal)
        - 0.0
        - 417.6
        - -19.0
      * - this design, first-cut regulator, extracted
        - 1.503
        - -11.4
        - 7.1
        - 414.4
        - -16.7

   The plan's stack predicted the mirror about 80 mV into triode on vring with 0.35 um loads. The running figure was -4.3 mV, because the first-cut regulator held vring 55 mV above its 8/9 of vdd. The shorter loads and vbp diode lower the loads' VSG at ss_cold from 1.393 V (0.35 um, 792017f) to 1.325 V (0.28 um), which brings the mirror to about 0 mV on a correct rail. The degenerated NMOS loses its margin when vtoi moves onto vring, as the plan gave (about -15 mV), because its margin is vring - VSG(XMPD) - vctrl + VT. Both stretch rows stay missed at ss_cold and vctrl 1.3 V only, and f_high keeps its margin there.

Length of the loads and the vbp diode
   The loads and the vbp diode were shortened at the same width (56 and 28 um). The table gives the pushing row (steepest 50 mV step, %/100 mV) and f_high, each a single run.

   .. list-table::
      :header-rows: 1

      * - Loads and diode
        - Rail, view
        - pushing tt, ss_cold, ss_hot, ff_cold, ff_hot
        - f_high at ss_cold (GHz)
      * - 0.35 um (792017f)
        - first-cut regulator, schematic
        - 1.10, -, -, 1.84, -
        - 1.534
      * - 0.25 um, PMOS mirror on vdd
        - first-cut regulator, schematic
        - -, -, 0.60, 1.62, -
        - 1.663
      * - 0.25 um, vtoi on vring
        - ideal, schematic
        - -, -, 0.21, 1.57, -
        - -
      * - 0.25 um, input pair 10 um
        - ideal, schematic
        - -, -, -, 1.50, -
        - -
      * - 0.25 um, input pair 14 um
        - ideal, schematic
        - -, -, -, 1.72, -
        - -
      * - 0.25 um, cross pair 8 um
        - ideal, schematic
        - -, -, -, 1.50, -
        - -
      * - 0.25 um, cross pair 4 um
        - ideal, schematic
        - -, -, -, 1.69, -
        - -
      * - 0.30 um
        - ideal, schematic
        - 0.47, 0.72, 0.25, 0.95, 0.63
        - 1.537
      * - 0.28 um
        - ideal, schematic
        - -, -, -, 1.02, -
        - -
      * - 0.28 um, cascode bias 1.26/4
        - ideal, schematic
        - 0.38, 0.61, 0.64, 0.96, 0.62
        - 1.575
      * - 0.28 um, cascode bias 2.1/4 (this design)
        - ideal, extracted
        - -, -, 0.69, 0.63, -
        - 1.327

   At 0.25 um the pushing row misses at ff_cold on a correct rail, and neither the input pair nor the cross pair closes it. The split at ff_cold (``pushing_terms``, ideal rail, schematic) shows why: the bias current rises 1.80 %/100 mV with the rail, and the ring at fixed VSG adds +0.09 (load +2.61, swing -5.60, drive +3.09), against 1.17 and -1.08 (load +1.76) at ss_hot. The load term at ff grows quickly below 0.28 um. 0.28 um was kept as the shortest length that meets the row with about 0.5 %/100 mV to spare at every corner. With the rail following vdd at 8/9, the frequency depends on vring alone, so the pushing row scales with the regulator's DC tracking. A regulator that tracks 0.6 to 0.7 V/V, as the first cut does, changes these figures.

   On this design (extracted trim, ideal rail, ``pushing_terms``) the terms are, in %/100 mV of vdd, as follows.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Macro near 1.8 V
        - Bias current
        - Ring at fixed VSG
        - Load, swing, drive
        - Rail tracking (V/V)
      * - ff_cold
        - +0.56
        - +1.85
        - -0.84
        - +1.71, -5.69, +3.15
        - 0.888
      * - ss_hot
        - -0.67
        - +1.29
        - -1.57
        - +1.50, -5.88, +2.81
        - 0.888

   A DC sweep of vtoi alone on the rail at ff_cold (0.25 um) splits the bias current's rise: 0.22 %/100 mV in the degenerated NMOS, 0.63 in the PMOS mirror and 0.95 in the NMOS mirror. The PMOS mirror's share comes through its cascodes, whose drains sit on pgate (following the rail) and on ngate (fixed). The NMOS mirror's drain is vbp, which follows the rail. Neither has room for a cascode at ss_cold.

vtoi on vring
   With vtoi's PMOS mirror on vdd and only the vbp diode on vring (the starting split), an AC run of vtoi into the six loads, their drains held at mid-swing and vring held, gave these changes of the loads' current with vdd alone at ff_cold, 0.25 um, first-cut regulator's rail (``pushing_terms``). The clk error is the estimate (dI/I) / (2 pi fm) per 10 mV, with the frequency following the current.

   .. list-table::
      :header-rows: 1

      * - Ripple on vdd
        - Loads' current (%/100 mV)
        - clk error per 10 mV (ps)
      * - DC (1 kHz)
        - 1.02
        -
      * - 10.7 MHz
        - 1.68
        - 25.0
      * - 37.3 MHz
        - 4.67
        - 19.9
      * - 131.9 MHz
        - 12.86
        - 15.5

   These alone exceed the ripple rows (6, 4 and 4 ps), and no regulator behind vtoi removes them. The capacitances of pgate, vcas and the cascodes' drain junctions to the vdd well carry the ripple into the mirror. vtoi therefore moved onto vring as a whole, apart from its enable inverter. The same run with vtoi on vring (ideal rail, 0.25 um) gives 0.004 %/100 mV at DC and 0.06, 0.02 and 0.02 ps at the three tones at ff_cold, and 0.09 %/100 mV and 1.30, 0.36 and 0.08 ps at ss_hot, where the enable switch XMS, whose gate follows vdd through en, leaves a small term. vring now also supplies vtoi's two branches and the cascode bias, about twice the vtoi current plus 30 uA more than the starting split.

Cascode bias
   XMBS ran at about 120 uA only so that XMCM's charge settled within 10 ns of enable, and XMCM is gone. The cascode bias now sits on vring with XMBS's gate on vring. A slower vcas settles after the cascodes' sources move at enable, and the frequency drifts until it has. The table gives the ring frequency over windows after enable at ss_hot and vctrl 0.95 V (ideal rail, schematic, 0.25 um loads, one 60 ns run each) and the XMBS current at ss_cold and vctrl 1.3 V (DC run of vtoi alone).

   .. list-table::
      :header-rows: 1

      * - XMBS, XMBC (um)
        - XMBS current (uA)
        - f at 8-12, 12-16, 16-20, 20-30, 45-60 ns (GHz)
        - Mirror VSD - VDSAT at ss_cold (mV)
      * - 4.2/4, 10/0.35 (starting point)
        - 60
        - 1.0210, 1.0400, 1.0403, 1.0403, 1.0403
        - 87
      * - 2.1/4, 10/0.35
        - 33
        - 1.0250, 1.0404, 1.0403, 1.0403, 1.0403
        - 34
      * - 2.1/4, 5/0.35 (kept)
        - 29
        - 1.0240, 1.0407, 1.0404, 1.0403, 1.0403
        - 73
      * - 2.1/4, 3/0.35
        - 26
        - 1.0234, 1.0412, 1.0408, 1.0405, 1.0405
        - 109
      * - 1.26/4, 10/0.35
        - 20
        - 1.0412, 1.0434, 1.0413, 1.0409, 1.0409
        - -3
      * - 0.42/4, 10/0.35 (first cut)
        - not run
        - 0.9189, 1.1096, 1.1379, 1.0807, 1.0525
        - -

   2.1/4 um with XMBC at 5/0.35 um halves the current and keeps the frequency within 0.04 % of its final value from 12 ns. A narrower XMBC restores vcas's level at the lower current, which keeps the PMOS mirror devices above VDSAT. Below about 20 uA the mirror's VSD runs out and vcas settles too slowly for the trim's window.

Layout
   The split is drawn in ``layout/vco_core.py``. The vdd n-well holds the reset driver and vtoi's enable inverter, and the vring n-well holds the rest of vtoi's PMOS row and joins the ring's well. The rails carry their own labels (vdd and vss on the reset driver's ring, vring on the strap between vtoi and the ring), and ngate is labelled on a met3 pad over its riser. XMCM and its tracks are removed. The loads and the vbp diode are drawn at 0.28 um. At that pitch the loads' outp drain strips met the nmos row's outn strips between the output buses, so the load row now starts at 0.96 um and the nmos row at 2.4 um, where no two come closer than 0.4 um. A cross-pair gate tie that meets its bus within a via pitch of a drain's via now joins that via on met1.

   ``signoff run signoff/vco_core.toml`` ends in SIGNOFF PASS on commits 63f6d53 and c77e460, with the core_via fault caught by LVS. The extracted core holds 312 devices (320 before, XMCM's eight fingers removed), and the core measures 143.24 by 42.58 um, 6099 um2 (7263 um2 before). In the run of c77e460 the ring nodes carry 18.2 to 18.7 fF of wiring, each stage's pair within 0.15 fF, and vbp 49.0 fF. core_f_high is 1.319 GHz at ss_cold and 1.618 GHz at tt, with vring fed at 8/9 of vdd through 0.5 ohm in ``benches/core.sp``. At 0.25 um it was 1.355 GHz at ss_cold.

Planted faults
   ``reset_polarity`` and ``vtoi_resistor`` were rewritten for the new netlists and still patch the schematic and the layout script alike, so LVS matches on the patched copies. On copies of 63f6d53 with the first-cut regulator, ``reset_polarity`` latched the ring at tt and vctrl 0.9 V (no_latch 1, ``startup``), and ``vtoi_resistor`` gave f_high 0.533 GHz at tt (``tuning``). ``core_via`` fails LVS. ``supply_compensation`` was removed with XMCM.

Phase noise
   On the extracted core (ideal rail, ``noise``), the estimate is -85.61, -85.99, -85.63, -85.44 and -85.51 dBc/Hz at tt, ss_cold, ss_hot, ff_cold and ff_hot, and the bias chain's part -85.64, -86.02, -85.66, -85.47 and -85.54. The row holds by 0.44 dB at ff_cold, against -85.82 before. The vbp diode now gives 11.7 % of the bias chain's noise power at ff_cold, because at 0.28 um it has less gate area. The cascode bias makes no difference (the same run with XMBS at 4.2/4 gave -85.44).

Start-up
   On the extracted core, startup at ss_hot and vctrl 0.9 V gives 7.00 ns with the ideal rail and 7.24 ns with the first-cut regulator (7.73 ns before), so startup_8ns holds. vbp settles in 7.90 and 10.57 ns.

With the first-cut regulator
   The first cut of ring_reg sizes its proportional feed for the ring, the vbp diode and the converter, not for vtoi's two branches and the cascode bias, which now also draw from vring (about twice the vtoi current plus 30 uA). It then cannot hold vring. At ff_cold and the 1.0 GHz trim, ``pushing_terms`` on the extracted core of b7eaac4 read vring at 1.375, 1.406 and 1.437 V for vdd at 1.75, 1.80 and 1.85 V, against 8/9 of vdd (1.556 to 1.644 V), and a tracking of 0.61 V/V. The same core then misses the pushing row, 4.11 %/100 mV at ff_cold and 1.52 at ss_hot (``pushing``), where the ideal rail gives 0.63 and 0.69. f_high at ss_cold falls to 1.218 GHz (``tuning``) against 1.327, because vring is still rising through the tuning window. startup (7.24 ns at ss_hot), tuning at ff_hot (f_low 0.161, f_high 1.983 GHz) and the phase-noise estimate (-85.10 dBc/Hz at ff_cold, gain 2.54 GHz/V) hold. The en-low current is 534 uA at ff_cold and 315 uA at ss_hot (``standby``). These rows are judged again once the regulator's feed carries vtoi. On the ideal rail, vring delivers 5.23 mA to the core and the converter at ss_cold, 1.7 V and vctrl 1.3 V, and 7.78 mA at ff_cold, 1.8 V and vctrl 1.3 V (3.19 and 3.97 mA near 0.83 and 1.0 GHz), as the means over the last 10 ns of single 30 ns runs of the extracted core.

With the regulator of 0bd810f
   After the merge of the regulator (0bd810f) and of the converter's split (22d7c8f), the core was run again on the extracted core of dce122c (``signoff sim ... --samples 0``, one run each).

   .. list-table::
      :header-rows: 1

      * - Bench, corner
        - Figures
      * - headroom, ss_cold
        - vring 1.526 V, feed 21.0, NMOS mirror 12.3, load 423.4, degenerated NMOS -3.3 mV above VDSAT
      * - tuning, ss_cold
        - f_low 0.0203, f_high 1.352 GHz
      * - tuning, ff_hot
        - f_low 0.172, f_high 1.971 GHz
      * - pushing, ff_cold and ss_hot
        - 0.756 and 0.958 %/100 mV
      * - startup, ss_hot
        - 7.37 ns at vctrl 0.9 V (vbp 7.50 ns), 4.68 ns at 1.3 V, no latch
      * - noise, ff_cold
        - -85.46 dBc/Hz, bias chain -85.48, gain 2.45 GHz/V
      * - pushing_terms, ff_cold
        - rail tracking 0.825 V/V, bias current +1.84, ring at fixed VSG -0.71 (load +1.61, swing -5.41, drive +3.09) %/100 mV
      * - pushing_terms, ss_hot
        - rail tracking 0.870 V/V, bias current +1.22, ring at fixed VSG -1.44 (load +1.46, swing -5.71, drive +2.82) %/100 mV

   The regulator's proportional feed is 38.6 times a replica of a third of the NMOS mirror, sized for the starting split. With vtoi on vring it falls short at ff. At ff_cold, ``reg_loop`` found the shunt off and vring 3.40 % and 3.30 % low at vctrl 0.9 and 1.3 V, so its level row fails there and the loop's margins cannot be read. A scratch copy with the replica diode XMRD at 47.4 um instead of 56 um (the feed 18 % larger) held vring within 0.50 % at every vctrl at ff_cold, with 0.28 to 0.72 mA in the shunt and phase margins of 60.6 to 85.3 degrees. That change belongs to the regulator and is not made here. The regulator of e7af542, merged in be9024a, lowers the feed to 36 times the replica, so the shortfall grows. At ff_hot, ``reg_loop`` found vring 1.32, 4.50 and 5.24 % low at vctrl 0.5, 0.9 and 1.3 V with under 20 uA in the shunt, and the loop's margins could not be read at any of the three. The pushing row still holds at ff_cold with 0.931 %/100 mV. On b4a312c, the same merge, headroom at ss_cold gives vring 1.503 V, feed 47.2, NMOS mirror 0.6, load 419.8 and degenerated NMOS -24.0 mV above VDSAT, f_high at ss_cold is 1.314 GHz, pushing at ss_hot 0.858 %/100 mV, startup at ss_hot 7.36 ns, and the phase-noise estimate -85.43 dBc/Hz at ff_cold and -85.53 at ff_hot (bias chain -85.45 and -85.57). vtoi adds about twice the bias current to the rail. The scratch copy above, whose replica ratio was 45.6 (a feed of about 15 times the bias current, against 12 at 36), is the one tested figure that held vring at ff_cold.

Ring regulator
--------------

``ring_reg`` feeds vring from vdd through a wide PMOS and holds it at 8/9 of vdd with a shunt. The feed is set ahead of the load, from a replica of the bias current, so that it always gives a little more than the core and the converter take. The shunt takes the rest, and its loop sets vring's level. Unless a run is named, the figures below come from ``signoff sim signoff/bukit_clock.toml BENCH --samples 0`` on commit 291de06 (the kept circuit), with the drawn core extracted and the regulator, converter and divider as schematics. The sizing attempts ran on the schematic core (``--schematic``).

Circuit
   The reference divider has nine segments of about 124 kOhm. Its tap at 5/9 of vdd is vref, filtered by 3 pF to a corner near 190 kHz. A second divider of eight 4.9 kOhm segments gives 5/8 of vring (vsense), and an NMOS pair compares vsense with vref. Both inputs then sit near 1.0 V, where the pair and its PMOS mirror load have room. With the pair's gates at vring's own level of 1.5 to 1.7 V, the pair's drains would sit below its tail, as the first attempts below show.

   The amplifier's output aout drives the shunt XMSH through a series zero (XRZ, XCZ), so the loop is an integrator with a zero near 16 MHz. XRSH degenerates the shunt: at a DC point at ss_cold and vctrl 1.3 V the shunt carries 0.67 mA with 2.6 mS where the bare device has 6.1 mS, while at 0.2 mA (tt, 0.5 V) it keeps 1.8 of 2.9 mS. The crossover then does not run away at high vctrl.

   The proportional feed XMF1 to XMF4 (2160/0.25 um) mirrors XMRD (48 um), which carries the current of XMRP, a third of the NMOS mirror on ngate. The core's vtoi draws both of its branches from vring, so the feed carries 45 times the replica. XMRF holds XMRD's drain one VGS above its gate, so XMRD sees 0.3 to 0.5 V of VSD against the feed's 0.18 to 0.24 V, near enough that the feed's slope against vtoi's current moved by only 5 % over the corners in an earlier sizing (11.3 to 11.9 with XMRD at 56 um, vtoi on vdd). XMRF only pulls the feed's gate up. When ngate steps at enable, XMRD's drain falls, XMRB turns on and XMRK pulls the 5 pF of feed gate down until the drain recovers. The bleed XMRKB then turns the boost off.

   The fixed feed is two resistor-biased sinks on the replica node, so the feed also carries 45 times their current. The switched part covers the converter's static draw while en is high. The standing part stays on while en is low, because the keeper's share alone was less than the ring's standby draw at ss_hot, and vring then sagged by 0.85 % before enable with the shunt off.

Budgets
   The MOS capacitors hold 9400 um2 of gate: 9000 um2 (75 pF) on vring, 360 um2 on vref and 40 um2 in XCZ. At the 1.0 GHz trim at tt the macro draws 5.47 mA, the regulator's own branches take 261 uA (amplifier 100, replica branch 119, sense divider 41 and reference 2 uA), and the shunt carries 13.3 % of the ring and converter's current (``current``; 6.5 to 17.7 % at the other corners). At DC points on the schematic the feed's VSD is 0.178 V against a VDSAT of 0.159 V at 6.7 mA at ss_cold and vctrl 1.3 V, and 0.226 V against 0.210 V at 9.8 mA at ff_hot, so the feed keeps 16 to 19 mV above VDSAT there, short of the 50 mV line of the headroom stack.

Loop measurement
   ``reg_loop`` runs the macro for 40 ns from an enable at 2 ns, twice. The second run pulses a kit NMOS (2/0.5 um, gate to 1.2 V through 1 kOhm for 0.5 ns with 100 ps edges) from vring to vss at 16 ns, which sinks 117 to 165 uA at its peak, 63 to 88 fC in all. Up to the pulse the runs are identical, so their difference after it holds only the pulse's response. vring's node takes the injected current J less what the shunt S gives back, so T = -S / (J + S) is the loop gain broken at the shunt's drain, from two measured currents and no model of vring's impedance. The bench reads T from the two currents' transforms from 5 MHz to 1.5 GHz, fits one zero over four poles to it up to 1 GHz, and takes the margins from the fit, whose misfit was 0.5 to 9.7 % in every run below. The direct reading is printed beside it, and it takes the fit's place where the fit misses it by more than 60 % or has a right-half-plane pole in the band, which only a loop that rings past the run's end has shown.

   A pulse rather than a step, because the loop's integrator brings vring's area after a pulse back to zero, so the ring's phase, which the disturbance moves, returns as well. After a step the ring's phase drifts on, and at vctrl 0.5 V, where the ring runs at 26 to 220 MHz inside the band, the step's difference kept a ripple that the fit missed by 13 to 42 % (schematic, commit e7af542). The same points read 3 to 8 % with the pulse.

   The tests prove the method on two loops of known margins with an amplifier node of 300 kOhm and a series zero, like the regulator's, and a 1 GHz current in both runs that stands for the ring (``tests/cases/reg_loop``). The wide loop has 60.63 degrees and 18.86 dB, and the method reads 60.12 and 19.00 directly and 60.09 and 18.71 from the fit. The narrow loop has 41.25 degrees and 9.93 dB, and the method reads 41.17 and 9.92 directly and 42.52 and 9.51 from the fit.

   With ``.options klu`` the step version of the bench at tt and vctrl 0.9 V took 17.1 s of analysis against 20.2 s with the sparse solver (schematic), with the same figures to 0.01 degree and 0.01 dB. A 10 ps time step in place of 5 ps moved the margins by at most 1.1 degrees and 0.15 dB and the rail's figures by 0.01 % at tt and ss_cold on the extracted core, in 153.6 s of analysis against 291.0 s, so the bench runs with 10 ps.

.. list-table:: ``reg_loop``, phase margin (deg), gain margin (dB) and crossover (MHz), extracted core, commit 06f126d
   :header-rows: 1

   * - Corner
     - vctrl 0.5 V
     - vctrl 0.9 V
     - vctrl 1.3 V
   * - tt
     - 55.1, 20.1, 34.6
     - 68.6, 19.0, 37.1
     - 91.7, 22.2, 27.8
   * - ss_cold
     - 52.9, 21.3, 31.1
     - 70.0, 19.2, 34.0
     - 90.1, 23.4, 25.9
   * - ss_hot
     - 59.0, 24.3, 25.2
     - 70.0, 20.8, 29.2
     - 104.4, 23.6, 16.8
   * - ff_cold
     - 53.9, 18.5, 45.1
     - 68.6, 19.3, 40.7
     - 86.8, 20.7, 39.6
   * - ff_hot
     - 64.2, 22.2, 32.7
     - 71.5, 19.7, 37.8
     - 95.2, 24.0, 26.7

.. list-table:: vring from the same runs: mean error over 30 to 40 ns, largest error from 10 ns after enable on (both in % of 8/9 vdd), and the shunt's current (mA)
   :header-rows: 1

   * - Corner
     - vctrl 0 V
     - vctrl 0.5 V
     - vctrl 0.9 V
     - vctrl 1.3 V
   * - tt
     - 0.25, 0.51, 0.30
     - 0.21, 0.44, 0.27
     - 0.43, 1.39, 0.48
     - 0.92, 2.27, 0.91
   * - ss_cold
     - 0.59, 0.72, 0.24
     - 0.56, 0.73, 0.24
     - 0.86, 1.97, 0.48
     - 1.53, 3.31, 1.06
   * - ss_hot
     - 0.32, 0.50, 0.24
     - 0.03, 0.34, 0.17
     - 0.61, 3.07, 0.64
     - 1.42, 3.15, 0.98
   * - ff_cold
     - -0.00, 0.29, 0.29
     - -0.03, 0.28, 0.28
     - 0.09, 0.52, 0.29
     - 0.45, 1.21, 0.63
   * - ff_hot
     - -0.18, 0.64, 0.39
     - -0.69, 0.75, 0.13
     - -0.05, 0.95, 0.52
     - 0.35, 1.43, 0.83

   The mean error at vctrl 1.3 V is mostly the end of the settling, not an offset: at ss_cold vring still fell by 0.2 % between 28 and 39 ns in a schematic run, while the integrator moved aout by the 0.25 V that the shunt's degeneration asks at 1.3 mA.

Power-up
   ``reg_powerup`` ramps the supply from 0 V in 10 us with en low and raises en at 12 us. vring is within -0.31 to +0.18 % of its level when en rises at every corner, and the ring then reaches full swing in 4.75 (ff_cold) to 7.34 ns (ss_hot).

Start-up with the regulator
   ``startup`` gave full swing in 5.90 ns at tt and 7.39 ns at ss_hot, no latch at vctrl 0.9 and 1.3 V, and conv_startup 7.50 ns at ss_hot. With its 12 mismatch samples at every corner on the schematic core the worst swing was 7.26 ns (ss_hot) with no latch. On the schematic core the converter's clock at ss_cold started only after 17.9 ns at vctrl 1.3 V and did not toggle within 20 ns at its 1.0 GHz trim (vctrl 1.01 V), because its first cross-coupled pair stayed latched while the amplifiers' outputs swung only from 0.47 to 1.02 V under a vring of 1.52 V. On the extracted core it started in 4.5 ns at 1.3 V and ``current`` trimmed at 1.09 V there.

Noise of the reference
   A ``.noise`` run at the DC point with en high at tt (schematic, commit e7af542) shows the divider's resistors making thermal noise: vref carries 61 nV/rtHz at 1 kHz, 57 at 100 kHz, 15 at 1 MHz and 1.7 at 10 MHz, and the nine segments give 38.4 of its 39.6 uV from 1 kHz to 100 MHz. On vring the same run gives 42 nV/rtHz at 1 MHz, and the sense divider, whose 9 kOhm at vsense the loop passes up to its crossover, gives 143 of vring's 228 uV over that band.

Sizing attempts
   Every attempt below is one run from enable at vctrl 0.9 V on the schematic, on a scratch copy of the netlist, read as the largest error of vring from 10 ns after enable on.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - tt
        - ss_hot
        - Outcome
      * - First cut of commit 792017f: plain PMOS diode for the feed, 2/0.15 um shunt
        - -5.2 % at 12 to 15 ns, within 0.3 % after 40 ns
        - not run
        - the feed's gate moved on the replica's 80 uA and lagged the ring by 4 to 5 ns
      * - Replica follower and boost, NMOS pair behind source followers, 6/0.15 um shunt
        - +3.0 %
        - not run
        - the followers' shift left the tail at 0.12 V and the shunt's loop weak
      * - Sense divider, zero at 17 MHz, 20/0.15 um shunt
        - +2.3 %
        - +3.7 %
        - the boost held the feed 40 to 50 % high after enable
      * - Bleed on the boost, XMRF at 6 um
        - +1.4 %
        - +3.4 %
        - the shunt was off in standby at ss_hot, vring sagged by 0.85 % and the integrator wound down before enable
      * - Standing sink on the replica, bleed of one bias unit (commit 0bd810f)
        - +1.4 %
        - +3.0 %
        - the running loop read 36 degrees at tt and 0.9 V, and 41 at 0.5 V
      * - Degenerated shunt, zero at 16 MHz, XMRD at 60 um (e7af542)
        - +1.7 %
        - +3.2 %
        - 50 to 96 degrees and at least 14.4 dB everywhere, settling missed at ss
      * - Amplifier current 1.5 times
        - +1.8 %
        - +3.2 %
        - 47.1 degrees at ss_cold and 0.5 V, no gain in settling, not kept
      * - XMRK at 2 um, a weaker boost
        - +1.3 %
        - +2.4 %
        - vring's mean at ss_cold and 1.3 V rose to 1.91 %, not kept
      * - XMRD at 48 um after vtoi moved onto vring (kept, 291de06)
        - +1.3 %
        - +3.0 %
        - with XMRD at 60 um the shunt went off at ff_cold and ff_hot, and at 52 um at ff_cold

Design failures
   Input pair at vring's level. With the pair's gates at 1.5 to 1.7 V and a PMOS mirror load, the tail sits near 0.9 V and the mirror's diode near 1.0 V, so the pair runs with 0.1 V of VDS. Source followers shifted the inputs by 0.84 V and left the tail at 0.09 V. The inputs now come from the two dividers at 1.0 V.

   Loop at a DC point. On commit 0bd810f a DC point with en high carried the running feed current within 1 % at vctrl 0.9 and 1.3 V, but 11 to 18 % more core current (32 % less at ss_cold and 0.5 V) and a converter current 65 % lower to 39 % higher than the running means, so its shunt current was 0.14 to 4.9 times the running one. At tt and 0.9 V double injection at the shunt's gate read 68.8 degrees there, and 43.7 with a bench source that returned the difference so that the shunt carried its running current, where the step in the running circuit read 36. The margins therefore come from a current injected in the running circuit.

   Ring's phase in a step's difference. See the loop measurement above: the step left a ripple at the ring's own frequency below vctrl 0.9 V, and a pulse now takes its place.

   Truncated ringing. With the phase margin near 36 degrees the step response still rang at the end of the 24 ns window, and the direct reading's phase jumped by more than 300 degrees between 80 and 150 MHz. A supply source of 0.02 Ohm in place of 0.5 Ohm changed nothing, so the divider's draw at f/8 was not the cause. The kept loop rings out within the window: with the step version of the bench the shunt's change at the end was 0.75 to 1.12 times the injected step.

   Boost held on. With no bleed the boost's diode node fell back slowly below its threshold, XMRK kept sinking from the feed's gate for several nanoseconds, and the feed stayed 40 to 50 % above its final current for 2 ns at tt and ss_hot. The bleed of one bias unit pulls the node to vss within about 2 ns of the replica's drain recovering.

   Shunt gm at high current. Without degeneration the crossover rose from 48 MHz at 0.5 V to 103 MHz at 1.3 V at tt. XRSH holds it between 20 and 45 MHz over every corner and vctrl.

Planted fault
   ``tests/faults/reg_compensation.patch`` ties XCZ to aout instead of cz, so the loop loses its zero. On a patched copy, ``reg_loop`` at vctrl 0.9 V on the extracted core read 45.5 degrees at tt, 51.0 at ss_cold, 59.2 at ss_hot, 37.0 at ff_cold and 45.3 at ff_hot, with gain margins of 7.7 to 12.0 dB, so the row reg_pm_mid fails at ff_cold while the clean circuit reads 68.9 to 72.0 degrees there. On the schematic core the same slip read 42.8 degrees at tt and 42.3 at ff_hot.

What is still missed
   reg_settle: from 10 ns after enable on, vring still strays up to 3.31 % above its level at ss_cold and 3.07 to 3.15 % at ss_hot, and 2.27 % at tt at vctrl 1.3 V. The ring reaches full swing 6.9 to 7.4 ns after enable at ss, so the 10 ns mark comes about 3 ns after the ring's current step, and the overshoot then decays with the integrator's zero. The feed follows ngate while the ring's current follows vbp, which settles later, and a weaker boost (XMRK at 2 um) lowered the overshoot at 0.9 V to 2.3 % at ss_hot but raised vring's mean at ss_cold and 1.3 V to 1.91 %. A faster zero costs phase at vctrl 0.5 V, where the margin is 53 degrees.

CPU time
   On the extracted core ``reg_loop`` at five corners makes 35 runs of 40 ns (20 without the pulse, one at each vctrl, and 15 with it). With the 10 ps step they took 461 s of analysis (844 s with 5 ps), and the whole ``signoff sim`` of the bench 499 CPU seconds on commit 06f126d. ``reg_powerup`` took 84 s of analysis at five corners, and the regulator's run in ``current`` about 14 s at tt.

Converter on vring and CPU minutes
----------------------------------

The converter's amplifiers, its bias hold, the restoring inverters and the first cross-coupled pair run from vring. The predrivers, the second cross-coupled pair, the clk driver and the divider stay on vdd, so clk still swings rail to rail. The predrivers are the level shift: their inputs ``rail1`` and ``rail2`` swing from 0 to vring, so a predriver PMOS whose input rests high keeps vdd - vring of gate drive.

KLU solver
   ngspice's KLU solver (``.options klu``) now runs every transient deck: the plain decks except the core bench's (``benches/core.sp``), the trim circuit of ``bukit/trim.py``, which the duty, current, pushing, model, noise, ripple and supply_step benches use, and the transient decks of the headroom and pushing_terms benches. The ``.noise`` decks of the noise bench keep ``.options sparse``, because KLU breaks ``.noise``. The default solver of this ngspice is Sparse 1.3, and every log names the solver that it used.

   Each bench was run once at tt, with its samples, on a worktree of commit 3bd641e (extracted core, before the rail split), as ``signoff sim signoff/bukit_clock.toml BENCH --corner tt -j 1``, and once on a copy of it with the KLU line added. The two runs of a bench ran at the same time, so that both saw the same load on the machine. The table gives the sum of the analysis times that ngspice prints (``rusage time``) over the bench's runs.

   .. list-table:: Analysis time at tt on commit 3bd641e, seconds
      :header-rows: 1

      * - Bench
        - Runs
        - Sparse
        - KLU
        - Change
      * - tuning
        - 1
        - 25.5
        - 19.9
        - -21.8 %
      * - startup (with 24 samples)
        - 26
        - 316.1
        - 254.9
        - -19.4 %
      * - ramp (with 4 samples)
        - 5
        - 137.7
        - 108.4
        - -21.3 %
      * - headroom
        - 1
        - 30.6
        - 24.8
        - -19.1 %
      * - pushing
        - 6
        - 74.1
        - 60.9
        - -17.8 %
      * - pushing_terms (its DC sweep on Sparse in both)
        - 6
        - 73.9
        - 63.4
        - -14.2 %
      * - duty (with 12 samples)
        - 23
        - 284.5
        - 231.2
        - -18.7 %
      * - current
        - 1
        - 12.3
        - 10.7
        - -13.0 %
      * - model
        - 9
        - 92.7
        - 76.5
        - -17.4 %
      * - standby
        - 1
        - 8.0
        - 6.6
        - -18.0 %
      * - divider
        - 1
        - 43.7
        - 34.5
        - -21.0 %
      * - count
        - 2
        - 638.8
        - 505.9
        - -20.8 %
      * - ripple
        - 2
        - 147.0
        - 125.9
        - -14.4 %
      * - supply_step
        - 2
        - 49.6
        - 45.0
        - -9.3 %
      * - noise (three transients, two ``.noise`` decks on Sparse)
        - 5
        - 34.8
        - 28.7
        - -17.4 %
      * - core (``signoff/vco_core.toml``, not changed)
        - 1
        - 24.6
        - 18.6
        - -24.2 %
      * - all
        - 92
        - 1993.9
        - 1615.9
        - -19.0 %

   Every printed figure agreed between the two solvers to the last digit or within two units of it, apart from the model bench, whose error at vctrl 0.9 V read 0.442 % against 0.434 % (0.231 against 0.239 % at 1.7 V, 1.140 against 1.132 % at 1.9 V). The count bench read 40 and 78 counts at 0.80008 and 1.5721 GHz with both, the ripple bench 3.29, 2.88 and 4.38 ps, and the supply_step bench 6.03 % with both. At the same ratio the count bench's ten runs in CI take about 43.5 CPU minutes instead of 54.9.

CPU minutes of CI with the regulator
   The CI run of f94a252 took 166.1 CPU minutes of user time, of which 137.1 were ngspice's analysis. With the changes of the table above, the benches' 122.7 minutes become about 99.6, and the faults' 14.5 about 12, so the analysis time falls to about 111.5 minutes.

   The regulator's cost was read from ngspice's ``rusage all`` on one 20 ns trim run at tt on the schematic macro, once with ``ring_reg`` and once with an ideal source for vring (a scratch deck outside the project). Both made 4014 time points. The regulator's 18 MOS devices and 12 resistors raised the Newton iterations by 0.9 % (12304 against 12192) and the time of each by 41 us (287 against 245 us). The extracted macro of 3bd641e spends 683 us on each iteration (28866 iterations for 20 ns at vctrl 1.3 V, 19.7 s with KLU), so the first cut of the regulator adds about 7 % to every ring transient. The regulator of 0bd810f (25 MOS devices and 20 resistors) measured the same way raised the time of an iteration by about 70 us (12272 iterations), about 10 % of the extracted macro's. The machine was shared while these runs were made, so each deck ran five times, interleaved, and the figures are the shortest of each: 3.52 and 2.99 s for the first cut and its ideal rail, 3.80 and 2.93 s for 0bd810f and its ideal rail.

   The estimate of a whole CI run with the regulator in every ring transient is then 29 minutes outside ngspice, about 123 minutes of analysis (10 % over 111.5 for the regulator of 0bd810f), about 1 minute for the 10 ns that the ripple bench and the fixed-VSG ripple run of pushing_terms now wait for vring, less about 3.7 minutes for the supply_compensation fault, which goes with XMCM, plus the 10 to 20 minutes that the plan gives for the regulator's own benches and fault: about 159 to 169 CPU minutes against the ceiling of about 180. Runs of the same work have varied by about 7 % on this machine. A ripple or step bench that has to start its disturbance later, for a vring that settles slowly, costs about 0.45 CPU minutes more over the five corners for every 10 ns of delay, each.

Amplifiers on vring at ss_cold
   With both tails of the self-biased amplifier on vring (the split of 792017f), clk stopped at ss_cold: the duty bench's trim found 1.0 GHz at vctrl 1.0103 V, with vring at 1.49 V, but the amplifier outputs ``side1`` and ``side2`` swung only between about 0.46 and 1.0 V, and the restoring inverters never switched. The bias node settled at 0.67 V, so the NMOS tail had 0.67 V of gate drive and the PMOS tail about 0.84 V, each near its threshold at ss_cold. The thresholds of a PMOS and an NMOS tail on one bias node add up to nearly the whole rail there, and wider tails only add current in proportion. The amplifiers now have a PMOS tail alone, and the NMOS inputs go straight to the enable switch. The PMOS inputs make the decision at the ring's crossing level (0.25 to 0.39 V), so the tail that is kept is the one that sets their current.

   The attempts were run at the trimmed vctrl of each corner with a scratch deck outside the project's benches, on the macro's schematic with the first cut of ring_reg, on the working copy of 792017f. The table gives the clk duty. Where it names an ideal vring, vring came from a source instead of the regulator.

   .. list-table:: clk duty at 1.0 GHz (%)
      :header-rows: 1

      * - Converter
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
        - ff_hot
      * - both tails (792017f)
        - 48.63
        - no clk; 45.93 with an ideal vring of 1.60 V
        - 48.19
        - 48.65
        - 47.29
      * - both tails and both enable switches twice as wide
        -
        - 35.22 and 40.61 with an ideal vring of 1.49 and 1.51 V
        -
        -
        -
      * - PMOS tail removed
        - 46.64
        - 46.94
        - 46.11
        - 46.63
        - 46.07
      * - NMOS tail removed
        - 47.21
        - 47.49
        - 46.96
        - 47.15
        - 47.04
      * - NMOS tail removed, predriver NMOS 4.5 um
        - 48.50
        - 49.01
        - 48.86
        - 48.50
        - 48.25
      * - NMOS tail removed, predriver NMOS 5.25 um
        - 48.91
        - 49.47
        - 49.47
        - 48.87
        - 48.57
      * - NMOS tail removed, predriver NMOS 6 um, kept
        - 49.10
        - 49.70
        - 49.70
        - 48.69
        - 48.84

Predriver threshold
   With its NMOS at 3 um, half the PMOS, a predriver's threshold sits near vdd / 2, above the middle of its input's 0 to vring swing, so clk rises late and falls early. With the NMOS tail removed, clk came out at 46.96 to 47.49 % over the corners. The second cross-coupled pair averages the two rails' edges, but only in part. The predrivers' NMOS is now 6/0.15 um, as wide as the PMOS. A doubled restoring inverter and first pair (6 and 3 um, 1.5 and 0.75 um) moved the nominal duty at tt to 49.86 % and left the mismatch spread as it was (48.42 to 51.02 %, sigma 0.77 points over 12 samples), so it was not kept.

Stages on vdd
   The duty bench prints the mean current of the converter's stages on vdd at the 1.0 GHz trim (``conv_vdd_current``) and the current of a predriver PMOS while its input rests at vring (``predriver_leak``), and the standby bench prints the current of the same stages with en low (``conv_vdd_standby``), where ``rail2`` rests at vring. The first cut of ring_reg holds vring below its reference at ff_hot (1.548 V running and 1.619 V with en low, against 1.689 V at 1.9 V), so the dropout there is 0.28 to 0.35 V instead of the designed 0.21 V. The figures at the designed dropout come from the scratch deck with an ideal vring of 1.689 V.

   .. list-table:: Current of the converter's stages on vdd
      :header-rows: 1

      * - Corner
        - vring, running
        - ``conv_vdd_current``
        - ``predriver_leak``
        - ``conv_vdd_standby``
      * - tt
        - 1.515 V
        - 534.9 uA
        - 0.076 uA
        - 0.033 uA (vring 1.591 V)
      * - ss_cold
        - 1.467 V
        - 461.3 uA
        - 0.001 uA
        -
      * - ss_hot
        - 1.430 V
        - 472.8 uA
        - 0.162 uA
        -
      * - ff_cold
        - 1.566 V
        - 627.4 uA
        - 0.533 uA
        -
      * - ff_hot
        - 1.548 V
        - 652.2 uA
        - 13.58 uA
        - 7.44 uA (vring 1.619 V)
      * - ff_hot, ideal vring of 1.689 V
        - 1.689 V
        -
        - 3.0 uA
        - 3.0 uA

   Each predriver PMOS passes about 3 uA at ff_hot while its input rests high at the designed dropout, about 0.04 % of the locked 8 mA and under 1 % of the en-low current. The level that it holds down moves by millivolts. The predrivers therefore keep their 6/0.15 um PMOS. A longer one would raise its threshold through the reverse short-channel effect, but would load the vring rails with more gate for the same drive.

Duty, start-up and count after the split
   ``signoff sim signoff/bukit_clock.toml BENCH --corner C --schematic`` on the working copy that became b098829, with the first cut of ring_reg, gave the figures below. The schematic core runs faster than the drawn one, so the figures are optimistic for speed.

   .. list-table::
      :header-rows: 1

      * - Row
        - Figures
        - Limit
      * - duty at tt, ss_cold, ss_hot, ff_cold, ff_hot
        - 49.106, 49.745, 49.701, 48.679, 48.829 %
        - 45 to 55 %
      * - duty_mismatch, 12 samples at tt
        - 47.707 to 50.465 % (sigma 0.83 points)
        - 45 to 55 %
      * - ring_duty at the same corners
        - 50.033, 50.079, 50.088, 50.017, 50.050 %
        - 49.5 to 50.5 %
      * - conv_startup at vctrl 0.9 V, ss_cold and ss_hot
        - 6.611 and 7.161 ns (startup 6.438 and 7.027 ns)
        - at most 10 ns
      * - count at vctrl 0.9 and 1.3 V, ss_cold
        - 0 and 0 (38 counts at 0.760 GHz, 76 at 1.525 GHz)
        - at most 1
      * - count at vctrl 0.9 and 1.3 V, ff_hot
        - 1 and 1 (64 counts at 1.272 GHz, 115 at 2.291 GHz)
        - at most 1
      * - ramp_start at tt
        - 0
        - 0

   The mismatch spread of the duty is about twice that of the converter on vdd (48.17 to 49.34 % in the CI run of f94a252). The converter with both tails on vring gave 48.04 to 50.66 % (sigma 0.75) over the same 12 samples at tt, so the spread comes from the split, not from the tail.

Supply noise with the first-cut regulator
   The ripple bench now fits vring's tones as it fits vdd's, with a level, a slope and a bend beside them, and prints vring's tone over vdd's in dB at each tone (``vring_rejection_10mhz`` and so on, at most -20 dB). It refuses a run whose vring moves by more than 1 mV over the 8 ns before the tones, the tone that -20 dB leaves of 10 mV. The supply_step bench refuses a run whose vring moves by more than 10 mV over the 6 ns before the first step, which would shift the settled period by about 0.1 %. With the first cut of ring_reg, vring falls to about 1.51 V at tt 10 ns after enable and climbs back over about 40 ns, so both benches refuse their runs at tt (19.1 mV before the tones, 15.0 mV before the steps), and the ripple bench refuses ss_cold, where the clk period still moved by 1.5 % before the tones.

   The figures below come from a copy of the working copy that became 22d7c8f, taken before the step bench's vring check, in which the tones and the first step start at 60 ns, where vring had settled within 0.6 mV, run with ``signoff sim ... --schematic``. They are schematic figures with the first cut of ring_reg, against the figures of the extracted core before the split (CI run of f94a252).

   .. list-table:: Ripple (ps per 10 mV at 10.7, 37.3 and 131.9 MHz) and steps (%)
      :header-rows: 1

      * - Figure
        - tt, before
        - tt, on vring
        - ss_cold, before
        - ss_cold, on vring
      * - clk
        - 3.29, 2.88, 4.38
        - 21.56, 18.99, 12.05
        - 16.18, 15.35, 15.10
        - 22.98, 19.96, 12.42
      * - ring crossings
        - 0.48, 0.05, 2.89
        - 20.68, 18.28, 12.00
        - 3.75, 1.42, 2.21
        - 21.45, 18.61, 12.21
      * - vring's tone over vdd's
        -
        - -13.24, -15.72, -25.30 dB
        -
        - -12.14, -13.67, -20.67 dB
      * - supply_step, supply_step_ring
        - 6.03, 3.00
        - 8.22, 8.30
        - 12.86, 2.86
        - 9.11, 8.69

   The converter's part (clk less the ring's crossings) fell from 12 to 14 ps to at most 1.5 ps per 10 mV at ss_cold, so the split does what it is meant to. The ring's own term grew instead: vring carries 2.2 mV of a 10 mV tone at 10.7 MHz, and the ring's period after a step moves as much as clk's. This is the regulator's and the core's to close, and signoff/pending lists the rows with these figures.

Supply noise with the regulator of 0bd810f
   After the merge of 0bd810f, whose regulator overshoots to about 1.624 V at tt 8 to 12 ns after enable and comes within 1 mV of its level by about 24 ns, the ripple bench refused its runs at tt and ss_cold (vring moved -6.4 and -8.0 mV over the 8 ns before the tones). The tones now start at 30 ns and the fit ends at 230 ns. The supply_step bench passed its check (vring moved less than 10 mV), so its steps still start at 20 ns. The figures are from ``signoff sim ... --schematic`` on the merge commit 6eead1b, the ripple runs with the tones at 30 ns, and vtoi's PMOS mirror is still on vdd there. The core with the whole of vtoi on vring (2346b6e) was run once in a scratch merge of both branches, and its figures are in the last two columns.

   .. list-table:: Ripple (ps per 10 mV at 10.7, 37.3 and 131.9 MHz) and steps (%)
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - tt, vtoi on vring
        - ss_cold, vtoi on vring
      * - clk
        - 19.65, 19.68, 11.68
        - 21.71, 21.75, 11.70
        - 13.97, 6.92, 1.62
        - 16.50, 10.08, 1.98
      * - ring crossings
        - 19.36, 18.90, 11.70
        - 21.13, 20.26, 11.67
        - 12.45, 6.19, 1.71
        - 14.14, 8.58, 2.13
      * - vring's tone over vdd's
        - -22.1, -13.8, -30.4 dB
        - -18.7, -12.6, -26.7 dB
        - -6.9, -12.5, -21.7 dB
        - -7.3, -10.9, -20.6 dB
      * - supply_step, supply_step_ring
        - 7.82, 7.98
        - 8.41, 8.22
        - 2.09, 1.89
        - 2.36, 2.09

   With vtoi's PMOS mirror on vdd the ring's edges follow vdd although vring keeps only 0.78 mV of the 10.7 MHz tone at tt, so the error comes through the bias chain's mirror. With the whole of vtoi on vring the step rows are met at tt and ss_cold, the 131.9 MHz tone falls to 1.6 to 2.0 ps, and vring itself then keeps 4.3 to 4.5 mV of the 10.7 MHz tone. clk and the ring's crossings differ by at most 2.4 ps per 10 mV at any tone. At ff_cold and ff_hot the clk figures read 22.58, 20.01 and 12.19 ps and 21.39, 19.28 and 10.76 ps, with vring at -26.2, -15.3 and -32.0 dB and -23.4, -14.8 and -30.1 dB, and supply_step read 6.88 % at ff_hot. At ss_hot vring peaks near 1.556 V 12 to 16 ns after enable and comes within 1 mV of its level only by about 32 ns, so the ripple bench refuses the run there (-3.1 mV before the tones). Either the regulator settles sooner or the tones move to 40 ns, about 0.5 CPU minutes more over the corners. The same runs gave the duty 50.03 % at ss_cold and 49.21 % at ff_hot (49.82 % at ss_cold with vtoi on vring), conv_startup 6.64 ns at ss_cold and 7.18 ns at ss_hot, and, with en low at ff_hot, 3.70 uA in the converter's stages on vdd at vring 1.686 V.
