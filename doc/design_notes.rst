Design notes
============

These notes record how the first-cut sizes of bukit-clock were reached. The first part gives the figures of the project's own stretch rows at tt and the sizing that they led to. The second part keeps each design failure met on the way, with its cause and its fix. Every figure here is from the schematic with estimated wire loads, because the core is not drawn yet.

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

