Design review
=============

The plan of bukit-clock was reviewed before any circuit was designed, by reading the specification and the plan and working concrete cases through them. A second reading of the plan added cases S1 and S2, the review after the first landing added A1 to A9, and the review after the specification was built added B1 to B9. Each finding below gives its failing case, its severity, the fix that the design now carries, and the test or run that covers it.

A finding is closed only where the run that covers it was made and passed. Open findings are listed in ``signoff/pending`` or are waiting for a block that is not built yet. The R and S rows name the full sign-off run of 2026-12-25 on commit da2ad18. The A rows give the figures of the full run with the drawn core on commit eeca5d0.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 18 6

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - R1
     - A count bench that stops at 1.5 us loses the frame's last bits, which carry the count's last unit.
     - blocks count and main_typ
     - The count bench runs to 2.2 us, past the stop bit near 2.05 us, fails when the start or stop bit is missing, and drops en at 760 ns, about five clk_div8 periods after the gate closes at the slowest corner.
     - count bench at every corner, vctrl 0.9 and 1.3 V
     - closed
   * - R2
     - At ss_cold, 1.7 V and vctrl 1.3 V the degenerated NMOS keeps only 65 mV above VDSAT when its drain is also vbp, and the loads get too little VSG for f_high.
     - likely miss of f_high and supply_current
     - The degenerated NMOS feeds a wide PMOS diode, whose current an NMOS mirror pulls from a separate vbp diode sized like the loads.
     - headroom bench (own rows ``headroom_*``), tuning at ss_cold, supply_current at tt
     - closed on the schematic. Headroom 183, 111 and 420 mV worst, f_high 1.47 GHz at ss_cold, 4.09 mA at tt
   * - R3
     - A cross-coupled pair as wide as the input pair still lets every stage flip, so a latch fault cannot fail no_latch.
     - blocks the planted fault
     - The planted fault is the stage-one reset device driven by en instead of its inverse. The input NMOS sinks about ten times the load current.
     - fault ``reset_polarity``, which patches the schematic and the layout script alike
     - closed. The fault fails no_latch on the extracted core in the full run
   * - R4
     - The loads' output conductance was missing from the pushing budget, and a cancellation tuned at tt can leave more than 1.5 %/100 mV elsewhere.
     - likely miss of pushing
     - Loads at L = 0.35 um, a cascoded PMOS mirror in vtoi, and a P/N ratio chosen with the fixed-vbp bench, which prints the bias, load, swing and drive terms apart at every corner.
     - pushing row and the own rows ``pushing_vtoi``, ``pushing_ring``, ``pushing_load``, ``pushing_swing`` and ``pushing_drive``
     - pushing closed on the schematic at 1.05 %/100mV worst (ff_cold). The bias line (1.24 to 1.78) and the ring line (down to -1.20 at ss_hot) miss their budget lines and offset each other, listed in ``signoff/pending``
   * - R5
     - The ring's outputs cross near 0.3 V, where an NMOS-input amplifier decides late on one edge and gives 37.5/62.5 % duty.
     - likely miss of duty
     - The converter is complementary, with NMOS and PMOS input pairs, and the duty bench prints the crossing level.
     - duty bench at every corner (``duty.crossing_v``)
     - closed on the schematic. Crossing at 0.24 to 0.35 V, duty 48.1 to 50.4 %
   * - R6
     - With clk_div8 slow or stopped the test logic waits for ever and scan_out stays low until rst_n.
     - likely miss of the test mode
     - Bounded waits for each returned edge, a valid bit, a counter cleared on the synchronised rising gate, and restart on any rising test_en.
     - own row ``logic_rtl`` (the RTL bench in Icarus from an ideal clk_div8). The bench around the model is not built.
     - open, ``logic_bench`` in ``signoff/pending``. The RTL bench passes all 104 measurements
   * - R7
     - vbp parked at vdd while disabled must fall about 0.78 V at enable, which takes 3 to 10 ns at ss.
     - likely miss of startup at ss
     - A keeper of about 9 uA holds the bias chain near threshold while en is low.
     - startup bench, own stretch row ``vbp_settle``
     - open. With the noise-sized bias chain, start-up holds at 7.11 ns worst (ss_hot, single benches in doc/design_notes.rst), but vbp settles in 6.1 to 8.3 ns against its 3 ns budget line (``vbp_settle`` in ``signoff/pending``)
   * - R8
     - At ff_hot and vctrl 1.3 V the ring runs past 2.0 GHz, and the divider was never run there.
     - risk
     - The count row runs at vctrl 0.9 and 1.3 V at every corner.
     - count bench at ff_cold and ff_hot, vctrl 1.3 V
     - closed on the schematic. Count error at most 1 with the ring at 2.16 GHz at ff_cold
   * - R9
     - The benches' CPU time left no margin on the 30-minute aim.
     - likely miss of the aim
     - The count bench stops the ring after the load, and trim searches start from a fixed guess with at most four steps. Each bench's CPU time is recorded.
     - the full sign-off run, with its CPU times in the README
     - closed
   * - R10
     - Loads at L = 0.15 um are no current sources, so the ring current drifts far from k times the vtoi current and pushing grows.
     - likely miss of pushing
     - Loads and the vbp diode at L = 0.35 um, which keeps f(1.3 V) at 1.47 GHz at ss_cold, with a designed ring-to-vtoi ratio k = 42. L = 0.5 um left only 1.23 GHz there.
     - own stretch row ``ring_to_vtoi`` at every corner
     - open. 35.1 at tt and 38 to 39 at ff, but 32.4 at ss_cold and 33.5 at ss_hot against at least 33.6 (``ring_to_vtoi`` in ``signoff/pending``)
   * - R11
     - f(1.3 V) at ff_cold can reach 2.3 to 2.8 times that at ss_cold, so clk_div8 can run faster than the logic is timed for.
     - risk to the test path
     - The fast corner is to be timed at 3.0 ns or at the highest clk_div8 period measured by the count bench.
     - count bench at vctrl 1.3 V. The flow is not built.
     - open, ``flow`` in ``signoff/pending``
   * - R12
     - One self-biased amplifier has 26 to 72 ps of rise and fall skew on the ring's real levels.
     - likely miss of duty
     - Two identical amplifiers with swapped inputs drive two cross-coupled pairs, so both edges pass through the same devices.
     - duty and duty_mismatch rows
     - closed on the schematic. Duty 48.1 to 50.4 % over the corners and 47.6 to 49.7 % over 12 samples
   * - R13
     - The live converter loads outp and outn unequally, which skews the ring's crossings.
     - duty budget
     - Each ring output sees one output branch and one bias branch of the converter, and stages one and two carry dummy input pairs.
     - own stretch row ``ring_duty`` at every corner
     - closed on the schematic. Ring duty 50.00 % at every corner
   * - S1
     - With en high and vctrl at 0 V, as at PLL power-up, the reset releases and the ring may settle into in-phase oscillation as vctrl ramps up, which the latch flag does not see.
     - likely miss of startup
     - The cross-coupled pair is half the input pair and damps the in-phase mode. A bench holds vctrl at 0 V for 10 ns, ramps it to 0.9 V, and fails unless the ring ends antiphase at full swing with clk toggling.
     - own rows ``ramp_start`` at every corner and ``ramp_start_mismatch`` over four samples
     - closed on the schematic. Every corner and four samples pass
   * - S2
     - A restart while the gate is high, built as a reload of the gate timer, makes a six-period gate with no clear, so about 75 is scanned with valid set where 50 is correct.
     - wrong count marked valid
     - A restart drives the gate low and waits, within the same bound, for the returned gate to fall before it raises the gate again.
     - own row ``logic_rtl``, with restarts in every state of the sequence
     - closed on the RTL, 0 failures in 104 measurements. The bench around the model is not built.
   * - A1
     - The tuning bench reads a ring slower than about 0.45 GHz as stopped, so f(0.5 V) is printed as 0, and the documents speak of a dead zone.
     - false figure
     - The low end runs 1 us and is measured over the second half of the run. The trim search's comment says that its short runs read slow rings as 0, not that the ring stops.
     - tuning row ``f_low`` at every corner, and tests/test_tuning.py with a slow ring of known frequency
     - closed. f_low is 20 to 178 MHz over the corners, on the extracted core
   * - A2
     - The en-low current was never measured, and the keeper's 5 uA is multiplied by the mirrors into the loads.
     - wrong datasheet figure
     - The ``standby`` bench takes the en-low current from a transient at every corner (own row ``standby_current``). An own stretch row holds it to 50 uA. Two other keepers were tried and are recorded in doc/design_notes.rst. Neither kept the start-up margin. The keeper on pgate was later doubled to about 9 uA to speed the start of the noise-sized chain, which raises the en-low current about 1.7 times.
     - own rows ``standby_current`` and ``standby_current_50ua``
     - measured, stretch row missed (``signoff/pending``)
   * - A3
     - The pending list and the README gave different vbp_settle figures.
     - inconsistent documents
     - Every figure in the README and the pending list comes from one named full run.
     - the README's results
     - closed
   * - A4
     - A circuit fault patched into the schematic alone never reaches the extracted core that the E rows simulate.
     - planted faults would fail CI
     - ``vtoi_resistor`` and ``reset_polarity`` patch the schematic and ``layout/vco_core.py`` alike, and their build step draws the layout again.
     - faults ``vtoi_resistor`` (caught by f_high) and ``reset_polarity`` (caught by no_latch), and ``core_via`` (caught by LVS)
     - closed. All three are caught in the full runs
   * - A5
     - The model's f(1.3 V) is not held, so ``vtoi_resistor`` moves no model figure.
     - planted fault
     - The model bench prints the model's f at vctrl 1.3 V, held by the own row ``model_f_high`` (at least 1.1 GHz), and the fault ``vtoi_resistor_model`` applies the same patch against that row.
     - fault ``vtoi_resistor_model``, own row ``model_f_high``
     - closed
   * - A6
     - LVS merges series resistor segments, while the kit adds a head resistance to each instance, so a segmented resistor simulates higher than its schematic.
     - silent loss of f_high
     - The schematic holds the four drawn segments of 2.09 um as four instances. The extracted netlist has the same four, and f_high and the headroom rows were run again on both.
     - f_high and the headroom rows on the extracted core
     - closed. f_high 1.324 GHz and degenerated-NMOS headroom 182 mV at ss_cold
   * - A7
     - The model's agreement could be met by construction.
     - model row
     - The model bench fits the vtoi law at vctrl 0.6, 0.65, 1.15 and 1.3 V, the ring law from 0.65 V up, and the supply law at 1.15 V from 1.7 and 1.9 V, then compares the model with the extracted core at 0.9 V at 1.7, 1.8 and 1.9 V, which no fit point comes near.
     - ``model_agreement`` and the own rows ``model_agreement_low_supply`` and ``model_agreement_high_supply``
     - closed
   * - A8
     - No row holds the fastest clk_div8 under the 3.0 ns of the fast timing corner.
     - risk to the test path
     - An own row holds the clock under the count bench's gate at vctrl 1.3 V to at most 2.67 GHz at every corner.
     - own row ``count_clock_fast``
     - closed. 1.85 GHz at ff_hot
   * - A9
     - The bias chain's own noise puts the phase noise near -80 dBc/Hz at 1 MHz before the ring adds its own.
     - stretch row
     - The ``noise`` bench prints the bias chain's part and the delay cells' part at every corner. A sizing with the whole bias current in the first branch and one-to-one mirrors met phase_noise at -86.2 dBc/Hz on the drawn core, but it slowed start-up to 8.85 ns at ss_hot and raised CI's CPU time to 221 minutes, so it was not kept (doc/design_notes.rst).
     - stretch rows ``phase_noise`` and own ``bias_phase_noise``
     - phase_noise met (B2). bias_phase_noise missed, in ``signoff/pending``
   * - B1
     - 10 mV of supply ripple moved clk edges by 18 to 30 ps at 10.7, 37.3 and 131.9 MHz, and a 100 mV supply step moved a clk period by 7 to 12 %, while the pushing row read at most 0.57 %/100mV. vbp and ngate carry capacitance to the rail they are not referenced to, so the bias chain's supply term grew with frequency and the static P/N cancellation was lost.
     - own rows
     - ``ripple`` and ``supply_step`` benches with own rows at every corner. The compensation gate XMCM on pmirror and a 120 uA cascode bias keep the loads' share of the ripple near its static value to about 70 MHz. The converter's delay and the static residual of the cancellation at ss_hot and ff_cold remain, and the ring regulator is planned for them.
     - own rows ``ripple_*``, ``supply_step``, ``supply_step_ring``, the fixed-VSG figures ``ring_ripple_*`` and the fault ``supply_compensation``
     - partly closed in the CI run of f94a252. The benches run at every corner and supply_step_ring is met. ripple_10mhz, ripple_37mhz, ripple_130mhz and supply_step are missed at some corners, in ``signoff/pending``
   * - B2
     - phase_noise missed at -80.0 dBc/Hz although a recorded sizing met it.
     - stretch row
     - The noise sizing of vtoi is kept, drawn in fingers of 13 to 20 um, with an NMOS mirror pair of 140/1.75 um and a 9 uA keeper that buy start-up margin.
     - stretch row ``phase_noise``, own rows ``startup_8ns`` and ``bias_phase_noise``
     - closed in the CI run of f94a252. phase_noise -85.82 dBc/Hz worst (ff_cold), start-up 7.73 ns at ss_hot
   * - B3
     - A capacitor that makes vbp follow vdd costs start-up time (about 6 pF and 10 ns for vbp).
     - own rows
     - No capacitor is put on vbp. XMCM (about 1 pF on pmirror) moves with pmirror at enable and cost 0.9 ns at ss_hot on the schematic, which the stronger keeper bought back. Its C dV / I line is in doc/design_notes.rst.
     - ``startup`` and ``startup_8ns`` at ss_hot in the same run as the ripple rows
     - closed in the CI run of f94a252. Start-up 7.73 ns at ss_hot against 8 ns, with the ripple rows in the same run
   * - B4 to B7
     - The ring regulator's level, its droop at enable, its dropout against the NMOS mirror's headroom, and its stability measurement.
     - planned regulator
     - Not built yet. The regulator is the plan's next step.
     -
     - open
   * - B8
     - The extracted core's device count sets CI's CPU time.
     - CI time
     - The large vtoi devices are drawn in wide fingers, and the core bench prints the extracted device count.
     - core bench figure ``devices``, CI's CPU minutes in the README
     - closed in the CI run of f94a252. 320 devices against 463 for the noise sizing in narrow fingers, 166 CPU minutes
   * - B9
     - The user documents described the circuit before the regulator, with its en-low and supply-noise figures, no power-up sequence and a wrong frame latency.
     - misleads users
     - Rewritten from the CI run of b301968.
     - README, datasheet, ``signoff/pending``
     - closed
