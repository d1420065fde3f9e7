# bukit-clock

bukit-clock is a SKY130 hard macro that generates the clock of a serial display-link transmit PLL. It is a three-stage differential ring VCO that vctrl tunes over 0.7 to 1.1 GHz at every corner, running from the chip's shared and noisy 1.8 V digital supply (1.7 to 1.9 V, 0 to 85 C). A production test path lets a tester with only a 10 MHz reference read the frequency, and so the gain, through one scan pin.

The circuits are hand-written ngspice netlists on the SKY130 devices nfet_01v8, pfet_01v8 and res_high_po. The test logic is synthesisable SystemVerilog. The core (vtoi and the ring) is drawn by a klayout.db script, checked in KLayout, Magic and netgen, and every bench simulates its extracted netlist. The converter and the divider are simulated as schematics with estimated wire loads. A real-number model in SystemVerilog, fitted to the extracted core at every corner, stands in for the macro in PLL simulations.

## Block diagram

```
             en                                         ref_clk  rst_n  test_en
             |                                              |      |      |
 vctrl --> [vtoi] --vbp--> [delay_cell x3, ring] --p/n--> [cmos_conv] --clk--------> clk
           \______________ vco_core ______________/            |
                                                          [tspc_div8] --clk_div8--> [freq_counter] --> scan_out
```

| Block | File | Function |
|---|---|---|
| vtoi | spice/vtoi.spice | source-degenerated NMOS on res_high_po, cascoded PMOS mirror, NMOS mirror, vbp diode, supply compensation gate, standby keeper |
| delay_cell | spice/delay_cell.spice | Lee-Kim cell: NMOS input pair, NMOS cross-coupled pair, PMOS current-source loads on vbp, reset device |
| vco_core | spice/vco_core.spice, layout/vco_core.py | vtoi, reset driver and the ring (`vco_ring`): three identical cells with equal loads on every output, drawn |
| cmos_conv | spice/cmos_conv.spice | two complementary self-biased amplifiers with swapped inputs, two cross-coupled pairs, clk driver, enable |
| tspc_div8 | spice/tspc_div8.spice | three self-starting TSPC divide-by-2 stages |
| bukit_clock | spice/bukit_clock.spice | top level with the estimated wire loads of the core outputs and of clk_div8 |
| freq_counter | rtl/freq_counter.sv, flow/ | gate of four ref_clk periods, 8-bit counter on clk_div8, scan frame; placed and routed by the stock OpenROAD flow |
| bukit_clock_model | model/bukit_clock_model.sv | real-number model: vtoi law, ring law and their composition f(vctrl, vdd) |

The datasheet, doc/datasheet.rst, gives the pins, the operating conditions, the test mode, the model's use, the typical curves and the layout.

## Results

The figures below are from the CI run (`bash .ci/run` on a clean clone) of commit f94a252, which ran `signoff run` on signoff/bukit_clock.toml and on signoff/vco_core.toml. signoff/vco_core.toml ends in SIGNOFF PASS. signoff/bukit_clock.toml ends in SIGNOFF OPEN, because the project's own supply-noise rows ripple_10mhz, ripple_37mhz, ripple_130mhz and supply_step are missed at some corners and stand in signoff/pending (see "Supply noise" below); every row of the specification is met. View E is the extracted core: the benches simulate the netlist that Magic extracts from the drawn core (capacitance only), with cmos_conv and tspc_div8 as schematics with estimated wire loads. signoff prints such rows as met "on the schematic", because those two blocks are not drawn. View T is the same netlist where the specification asks for transistors, and M is the real-number model. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C), ss_hot (1.7 V, 85 C), ff_cold (1.9 V, 0 C) and ff_hot (1.9 V, 85 C), with 12 fixed-seed mismatch samples at tt.

| Row | View | Limit | Typical | Worst over the corners | State |
|---|---|---|---|---|---|
| f_low, frequency at vctrl 0.5 V | E | at most 0.7 GHz | 0.056 GHz | 0.191 GHz at ff_hot | met |
| f_high, frequency at vctrl 1.3 V | E | at least 1.1 GHz | 1.574 GHz | 1.347 GHz at ss_cold | met |
| pushing, 1.7 to 1.9 V at the 1.0 GHz vctrl | E | at most 1.5 %/100mV | 0.052 | 0.623 at ss_hot | met |
| startup, enable to full differential swing | E | at most 10 ns | 6.11 ns | 7.73 ns at ss_hot | met |
| no_latch, vctrl 0.9 and 1.3 V | E | 0 | 0 | 0 | met |
| conv_startup, enable to full-swing clk | E | at most 10 ns | 5.91 ns | 7.74 ns at ss_hot | met |
| duty at 1.0 GHz | E | 45 to 55 % | 48.99 % | 48.32 % at ff_hot | met |
| duty_mismatch, 12 samples | E | 45 to 55 % | | 48.17 to 49.34 % | met |
| count, vctrl 0.9 and 1.3 V | T | at most 1 count | 0 at 0.9 V, 0 at 1.3 V | 1 at ss_cold | met |
| main_typ, whole circuit at tt, vctrl 0.9 V | T | at most 1 count | 0 (40 counts at 0.800 GHz) | | met |
| supply_current at 1.0 GHz | T | at most 8 mA | 5.06 mA | | met |
| model_agreement, f at vctrl 0.9 V | M against E | at most 3 % | 0.43 % | 1.52 % at ff_hot | met |
| logic_bench, freq_counter around the model | RTL and M | 0 failures | 0 | | met |
| logic_reset, unknown outputs after reset | RTL, Icarus | 0 | 0 | | met |
| flow_slack_slow, flow_slack_fast, flow_violations | layout | at least 0 ns, 0 | 0.278 ns, 0.170 ns, 0 | | met |
| phase_noise at 1 MHz, estimate (stretch) | T | at most -85 dBc/Hz | -86.05 | -85.82 at ff_cold | met |
| kvco_variation across 0.8 to 1.0 GHz (stretch) | M | below 30 % | 1.98 % | 2.17 % at ss_cold | met |
| core_f_high, the core alone at vctrl 1.3 V (signoff/vco_core.toml) | E | at least 1.1 GHz | 1.571 GHz | 1.342 GHz at ss_cold | met |
| DRC, LVS and extraction of vco_core | layout | 0 errors, match | | | met, core area 7263.3 um2 (170.58 x 42.58 um), 320 devices extracted |

The project's own rows in the same run:

| Row | Limit | Typical | Worst over the corners | State |
|---|---|---|---|---|
| startup_8ns, the start-up budget beside the specification's 10 ns | at most 8 ns | 6.11 ns | 7.73 ns at ss_hot | met |
| startup_mismatch, no_latch_mismatch, 12 samples | 10 ns, 0 | | 6.24 ns, 0 | met |
| ramp_start, vctrl ramped from 0 V with en high | 0 | 0 | 0, and 0 in 4 samples | met |
| count_clock_fast, clock under the gate at vctrl 1.3 V | at most 2.67 GHz | 1.572 GHz | 1.881 GHz at ff_hot | met |
| divider_ratio, clk over clk_div8 at vctrl 1.3 V | 7.9 to 8.1 | 8.0000 | 8.0001 at ss_hot | met |
| model_agreement_low_supply, model_agreement_high_supply | at most 3 % | 0.24 %, 1.13 % | 1.42 % at ss_cold, 1.52 % at ff_hot | met |
| model_f_high, the model at vctrl 1.3 V | at least 1.1 GHz | 1.571 GHz | 1.344 GHz at ss_cold | met |
| standby_current, supply current with en low | none | 299 uA | 202 to 433 uA | measured |
| standby_current_50ua | at most 50 uA | 299 uA | 433 uA at ff_cold | missed (stretch) |
| bias_phase_noise, the bias chain's part at 1 MHz, estimate | at most -90 dBc/Hz | -86.08 | -85.85 at ff_cold | missed (stretch) |
| ring_duty, ring with the live converter | 49.5 to 50.5 % | 50.10 % | 50.12 % at ff_cold | met (stretch) |
| crossing_level, where the ring outputs cross | none | 0.272 V | 0.225 to 0.354 V | measured |
| headroom_degenerated, mirror and load, vctrl 1.3 V | at least 100 mV | 353, 202, 484 mV | 177 mV at ss_cold, 112 mV at ss_cold, 411 mV at ss_hot | met (stretch) |
| ring_to_vtoi, the first cut's mirror ratio of 42 at the 1.0 GHz trim | 33.6 to 50.4 | 9.81 | 9.12 at ss_cold | missed (stretch) |
| ring_to_vtoi_12, the noise-sized chain's ratio of 12 | 9.6 to 14.4 | 9.81 | 9.12 at ss_cold | missed (stretch) |
| vbp_settle, vbp to 90 % after enable | at most 3 ns | 7.37 ns | 8.91 ns at ss_hot | missed (stretch) |
| pushing_vtoi, bias current against vdd | within 0.3 %/100mV | 1.41 | 1.78 at ff_cold | missed (stretch) |
| pushing_ring, ring at fixed vbp | within 0.9 %/100mV | -0.92 | -1.28 at ss_hot | missed (stretch) |
| pushing_load, pushing_swing, pushing_drive | none | 1.30, -5.62, 3.40 | | measured |

The noise and pushing_terms benches run vtoi, the delay cell and the ring apart, which the flat extracted core does not allow, so they take those blocks from the schematic (without wiring) and their figures are schematic figures. Their trim to 1.0 GHz runs on the extracted core.

The phase-noise figure is an estimate made of two parts added in power. The bias chain's part is .noise of vtoi driving the six ring loads, referred to vctrl and turned into phase noise through the measured gain K as L(fm) = (K v_n)^2 / (2 fm^2). The delay cells' part is .noise of one schematic delay_cell at the trimmed 1.0 GHz operating point, loaded by the next cell, the converter's inputs and the extracted wiring, with its outputs held at the crossing level. It is converted with Hajimiri and Lee's impulse-sensitivity formula for the 1/f^2 region ("A general theory of phase noise in electrical oscillators"), L(fm) = N Gamma_rms^2 S_i / (2 q_max^2 (2 pi fm)^2), with N = 3 stages, q_max = C V_swing and Gamma_rms^2 = 2 / (3 pi s^3), s = slew / (2 pi f0 V_swing), after Hajimiri, Limotyrakis and Lee ("Jitter and phase noise in ring oscillators"). S_i is the differential noise current density into the cell's outputs at 1 MHz, C their differential capacitance from an AC run, and V_swing, the slew at the crossing and f0 come from the trimmed transient. At tt the bias chain gives -86.08 dBc/Hz and the delay cells -108.06 dBc/Hz, so the sum is -86.05 dBc/Hz. The noise log lists every device's share, and the resistor's thermal noise shows there although the kit's res_high_po carries isnoisy=0 on its head and body.

The model (model/bukit_clock_model.sv) is fitted by the model bench at each corner from runs of the extracted core at vctrl 0.6, 0.65, 1.15 and 1.3 V, and at 1.15 V at 1.7 and 1.9 V. It is then run in Icarus and compared with the extracted core at vctrl 0.9 V at 1.7, 1.8 and 1.9 V, which no fit point comes near. The datasheet gives its laws. The planted fault vtoi_resistor moves both f_high and the model's f at 1.3 V below 1.1 GHz.

The scanned count is floor(f x 50 ns) or one more, with f taken from the clk waveform over the gate. At tt the count bench read 40 at 0.800 GHz (vctrl 0.9 V) and 78 at 1.572 GHz (vctrl 1.3 V). The logic bench drives freq_counter from the model's clk_div8 at 0.3 to 2.7 GHz and beyond (up to 8 GHz, where the count saturates at 255), stopped at either level, very slow, dropped mid-gate, with restarts in every state and with test_en high at reset release. The OpenROAD flow (flow/run.py) places and routes freq_counter on sky130hd and times the routed design at the slow corner at 4.0 ns and at the fast corner at 3.0 ns, both with a 5 % derate.

The crossings of the specification's ranges were run outside CI (`make crossings`, last on commit 3c8ab5d, whose circuit is the present one), and doc/design_notes.rst records them. Every row of the specification held there.

The layout picture (doc/vco_core_layout.png) is rendered by `make layout-picture` (layout/render.py) from the GDS that layout/vco_core.py writes.

## Supply noise

The macro shares the chip's noisy digital supply, so the project holds what a ripple or a step on vdd does to clk in own rows, on the extracted core at every corner. The `ripple` bench trims the ring to 1.0 GHz and adds three tones of 10 mV each at 10.7, 37.3 and 131.9 MHz on vdd, ahead of the supply's 0.5 ohm source resistance, for 200 ns. A least-squares fit of the clk edge times at the known tones, with a drift term, gives the amplitude of each tone's time-interval error per 10 mV. The same fit of the ring's own differential crossings leaves the converter's delay out. The `supply_step` bench steps vdd by +100 mV and -100 mV from 1.8 V with 100 ps edges and reads the worst clk period, and the worst ring period, against the settled one. The `pushing_terms` bench runs the ring with vbp at a fixed VSG under the same tones. The table gives the figures of the CI run of f94a252, in ps per 10 mV at 10.7, 37.3 and 131.9 MHz and in % for the steps.

| Corner | clk (limits 6, 4, 4 ps) | ring crossings | ring at fixed VSG, clk | supply_step (limit 4 %) | supply_step_ring (limit 4 %) |
|---|---|---|---|---|---|
| tt | 3.29, 2.88, 4.38 | 0.48, 0.05, 2.89 | 14.19, 5.28, 3.68 | 6.03 | 3.00 |
| ss_cold | 16.18, 15.35, 15.10 | 3.75, 1.42, 2.21 | 26.61, 16.38, 15.25 | 12.86 | 2.86 |
| ss_hot | 11.31, 5.07, 7.26 | 10.44, 3.18, 4.51 | 23.28, 8.11, 5.17 | 6.37 | 3.07 |
| ff_cold | 9.74, 3.60, 1.85 | 9.51, 3.16, 1.63 | 7.39, 2.94, 2.21 | 5.31 | 1.85 |
| ff_hot | 3.70, 0.96, 4.03 | 3.65, 1.32, 3.53 | 9.41, 3.27, 2.09 | 4.05 | 2.56 |

vtoi carries a compensation gate, XMCM, an NMOS gate of about 1 pF from pmirror (the output side of the PMOS mirror) to vss, and its cascode bias runs at about 120 uA. vbp and ngate carry capacitance to the rail they are not referenced to, so a fast rise of vdd used to lift the loads' VSG above its static share, and the static P/N cancellation of the pushing row was lost above a few MHz. XMCM takes the charge that vbp needs out of the current that reaches the NMOS mirror, which keeps the bias chain's supply term near its static value to about 70 MHz. Before it, the same benches read 18.4, 17.8 and 13.2 ps at tt and up to 29.8, 28.9 and 22.4 ps at ss_cold, and the steps moved a clk period by 7.1 to 11.9 % (doc/design_notes.rst, "Supply noise: starting point"). doc/ripple.png plots the three cases. It is drawn by `make ripple-plot` (bukit/ripple_plot.py) from the ripple runs of dbb90cf and the ripple and pushing_terms runs of the CI run of f94a252.

What supply noise still does to the clock is stated plainly. The converter's delay falls as vdd rises, by about 3 ps per 10 mV at tt and about 15 ps at ss_cold, flat in frequency, and it sets the clk figure at ss_cold at every tone and the first clk period after a step at every corner. At ss_hot and ff_cold the static residual of the P/N cancellation (the pushing row's 0.6 %/100mV) leaves about 10 ps per 10 mV at 10.7 MHz, at the ring's crossings too. The PLL's loop, about 2 MHz wide, corrects neither. The ring regulator that the plan gives as the next step is meant to take both. A droop of vdd below 1.7 V, outside the operating range, can cost one clk cycle at ss_cold, because the converter then stops for one ring period.

## Getting started

You need ngspice 45, Verilator 5, Icarus Verilog 13, GNU make, Python 3.11 with NumPy, KLayout's Python module (`$PYTHON_EXE`), Magic and netgen, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` (sky130A), and the `signoff` command. The project needs `signoff` as a tool: it runs the benches at every corner, checks the drawn core's DRC and LVS, and judges each figure against the locked limits. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. `make plots` also needs matplotlib.

Two commands set up and check a fresh checkout:

```
make main    # builds the co-simulation model and the core layout, and runs the whole circuit at typical (count bench, tt)
make test    # measurement tests in Python and the logic tests in Icarus
```

`make main` prints the scanned count, the frequency taken from the waveform and the count error, and judges the row main_typ. The full sign-off is `signoff run signoff/bukit_clock.toml` and `signoff run signoff/vco_core.toml`. CI runs `bash .ci/run`, which installs what it needs, builds everything, runs both sign-offs, prints `signoff/pending` and runs `make test`. `make flow` runs the OpenROAD flow of freq_counter alone, and `make plots LABEL="..." RUNS=...` draws the datasheet's curves from the run folders of a sign-off run. `make ripple-plot LABEL="..." BEFORE=... RUNS=...` draws doc/ripple.png from ripple runs made before the supply compensation and from a sign-off run. While you draw, `signoff extract signoff/vco_core.toml vco_core` writes the extracted core to build/extracted/.

## CPU time

Each bench's CPU time is the sum of the analysis times that ngspice prints (`rusage time`) in the logs of its runs over all corners and samples, from the CI run of f94a252. That run took 31.9 minutes on 8 cores and 166.1 CPU minutes of user time in all, of which the analysis times in the table make up 137.1. The rest is Magic, netgen and KLayout, the OpenROAD flow, Python and the tests. Two later clean-clone runs of the same benches, on c42935b and 1647ab4, took 162.6 and 174.7 CPU minutes, so the same work varies by about 7 % between runs on this machine, and the ceiling of about 180 CPU minutes has little margin.

| Bench | Runs | CPU minutes |
|---|---|---|
| tuning | vctrl 0.5 and 1.3 V at 5 corners | 2.1 |
| startup | vctrl 0.9 and 1.3 V at 5 corners, and 12 samples at both | 6.7 |
| ramp | 5 corners and 4 samples | 4.1 |
| headroom | 5 corners | 2.4 |
| pushing | trim and five supplies at 5 corners | 6.9 |
| pushing_terms | trim, three supplies at fixed vbp, the fixed-VSG ring under ripple and a DC sweep, 5 corners | 6.1 |
| duty | trim at 5 corners and 12 samples | 5.8 |
| current | trim at tt | 0.2 |
| noise | trim, two gain runs and two .noise decks, 5 corners | 3.3 |
| model | nine runs of the extracted core at 5 corners | 7.7 |
| standby | 5 corners | 0.7 |
| divider | 5 corners | 3.6 |
| count | vctrl 0.9 and 1.3 V at 5 corners | 54.9 |
| ripple | trim and 220 ns with three supply tones at 5 corners | 12.1 |
| supply_step | trim and 60 ns with four supply steps at 5 corners | 4.1 |
| faults vtoi_resistor, vtoi_resistor_model, reset_polarity, supply_compensation | f_high, model_f_high, no_latch and supply_step_ring at 5 corners, on a patched copy | 14.5 |
| core (signoff/vco_core.toml) | 5 corners | 2.0 |
| reset, logic, short_gate fault | Icarus, no corner | under 0.1 |

The count bench dominates, because the extracted core holds every finger as its own device (320 devices). The ring runs only from 280 to 760 ns around the 400 ns gate, and the step grows to 1 ns once it stops. Each trim search starts from a fixed guess for its corner, near the vctrl that it found in the CI run of 206cb62, so that most searches end after one run. The trim runs step at 5 ps and the model's runs at 10 ps (doc/design_notes.rst).

## Open items

`signoff/pending` lists every row that is not met, with its reason and best figure. Every row of the specification is met, and so is the specification's stretch row phase_noise.

The project's own supply-noise rows are missed at some corners after three recorded widths of the compensation gate on the drawn core and five schematic attempts (doc/design_notes.rst, "Supply rejection" and "Supply compensation on the drawn core"). ripple_10mhz (at most 6 ps per 10 mV) reads 16.2 ps at ss_cold, 11.3 ps at ss_hot, 9.7 ps at ff_cold. ripple_37mhz (at most 4 ps) reads 15.3 ps at ss_cold, 5.1 ps at ss_hot. ripple_130mhz (at most 4 ps) reads 15.1 ps at ss_cold, 7.3 ps at ss_hot, 4.4 ps at tt, 4.03 ps at ff_hot. supply_step (at most 4 %) reads 12.9 % at ss_cold, 6.4 % at ss_hot, 6.0 % at tt, 5.3 % at ff_cold, 4.05 % at ff_hot. The converter's delay sets ss_cold and the first period after a step, and the static residual of the P/N cancellation sets 10.7 MHz at ss_hot and ff_cold. The ring's own periods after a step hold supply_step_ring at every corner. The ring regulator is the next step for what is left.

The other rows still listed are stretch rows, which gate nothing:

- bias_phase_noise (-90 dBc/Hz for the bias chain alone) misses at -85.85 dBc/Hz at ff_cold. About half of the NMOS mirror's noise is thermal, which more gate area does not lower, and the sizings tried are in doc/design_notes.rst.
- standby_current_50ua misses at 202 to 433 uA. The keeper was doubled for start-up margin and the cascode bias of the supply compensation is always on. Moving the keeper cost 16 ns of start-up.
- vbp_settle, pushing_vtoi, pushing_ring, ring_to_vtoi and ring_to_vtoi_12 are budget lines of the plan's start-up, pushing and mirror budgets. They miss while the start-up, pushing and tuning rows hold. ring_to_vtoi keeps the first cut's ratio of 42, which the one-to-one mirrors of the noise sizing no longer aim at.
- The converter, the divider and the assembled macro (cmos_conv, tspc_div8 and bukit_clock_macro, whose locked limits are in signoff/) are not drawn yet, and stand in signoff/pending as cells not built.

The design review and its cases are in doc/design_review.rst. Each design failure met so far is in doc/design_notes.rst with its cause and fix.

## Repository

| Path | Contents |
|---|---|
| spice/ | the macro's netlists, one block a file |
| rtl/ | freq_counter and its co-simulation wrapper |
| benches/ | ngspice decks of the plain benches |
| bukit/ | measurement code of the benches (trim search, duty, frame decode, pushing, noise, standby, model fit, supply ripple and steps, crossing runs) and the datasheet's plots |
| model/ | the real-number model |
| flow/ | the OpenROAD flow of freq_counter: configuration, constraints, repair and timing scripts, and its driver |
| layout/ | the core's layout script and the script that renders its picture |
| signoff/ | the sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| tests/ | tests of the measurement code, logic tests, planted faults (tests/faults/), and written inputs in tests/cases/ |
| doc/ | datasheet, design review, design notes, the datasheet's curves and the layout picture |
