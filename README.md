# bukit-clock

bukit-clock is a SKY130 hard macro that generates the clock of a serial display-link transmit PLL. It is a three-stage differential ring VCO that vctrl tunes over 0.7 to 1.1 GHz at every corner, running from the chip's shared and noisy 1.8 V digital supply (1.7 to 1.9 V, 0 to 85 C). A production test path lets a tester with only a 10 MHz reference read the frequency, and so the gain, through one scan pin.

The circuits are hand-written ngspice netlists on the SKY130 devices nfet_01v8, pfet_01v8 and res_high_po. The test logic is synthesisable SystemVerilog. A replica-biased shunt regulator (ring_reg) holds a quiet rail, vring, at 8/9 of vdd for vtoi, the ring and the first stages of the converter. The core (vtoi and the ring) is drawn by a klayout.db script, checked in KLayout, Magic and netgen, and every bench simulates its extracted netlist. The regulator, the converter and the divider are simulated as schematics. A real-number model in SystemVerilog, fitted to the extracted core at every corner, stands in for the macro in PLL simulations.

## Block diagram

```
 vdd ----> [ring_reg] --vring--> vtoi, the ring, and cmos_conv's amplifiers, bias hold,
              ^                  restoring inverters and first cross-coupled pair
              | ngate
              |
 vctrl --> [vtoi] --vbp--> [delay_cell x3, ring] --p/n--> [cmos_conv] --clk--------> clk
           \______________ vco_core ______________/            |
                                                          [tspc_div8] --clk_div8--> [freq_counter] --> scan_out

 en: ring_reg, vco_core and cmos_conv            ref_clk, rst_n, test_en: freq_counter
```

| Block | File | Function |
|---|---|---|
| ring_reg | spice/ring_reg.spice | vring at 8/9 of vdd: a reference divider filtered to a corner near 190 kHz, a sense divider of vring, an NMOS error amplifier, a degenerated shunt NMOS, a PMOS feed that mirrors a replica of vtoi's current 45 times, a fixed feed, 75 pF of decoupling |
| vtoi | spice/vtoi.spice | source-degenerated NMOS on res_high_po, cascoded PMOS mirror, NMOS mirror, vbp diode and standby keeper, on vring |
| delay_cell | spice/delay_cell.spice | Lee-Kim cell: NMOS input pair, NMOS cross-coupled pair, PMOS current-source loads on vbp, reset device |
| vco_core | spice/vco_core.spice, layout/vco_core.py | vtoi, reset driver and the ring (`vco_ring`): three identical cells with equal loads on every output, drawn, with vdd and vring as separate pins |
| cmos_conv | spice/cmos_conv.spice | two self-biased amplifiers with swapped inputs, two cross-coupled pairs, clk driver, enable; the amplifiers, bias hold, restoring inverters and first pair on vring, the predrivers, second pair and clk driver on vdd |
| tspc_div8 | spice/tspc_div8.spice | three self-starting TSPC divide-by-2 stages |
| bukit_clock | spice/bukit_clock.spice | top level with the estimated wire loads of the core outputs and of clk_div8 |
| freq_counter | rtl/freq_counter.sv, flow/ | gate of four ref_clk periods, 8-bit counter on clk_div8, scan frame; placed and routed by the stock OpenROAD flow |
| bukit_clock_model | model/bukit_clock_model.sv | real-number model: vtoi law, ring law and their composition f(vctrl, vdd) |

The datasheet, doc/datasheet.rst, gives the pins, the operating conditions, the power-up sequence, the test mode, the model's use, the typical curves and the layout.

## Power-up

Hold en low while vdd comes up, and raise it no sooner than 2 us after vdd has reached its final level, so that vring has settled. The `reg_powerup` bench runs this sequence with a 10 us ramp, and in the CI run of b301968 the ring reached full swing 4.75 to 7.34 ns after en rose. With en raised together with vdd, full swing waits for vring's reference, whose filter has a time constant near 0.8 us, and comes far later than the 10 ns of the start-up row. The datasheet's section Integration gives the details.

## Results

The figures below are from the CI run (`bash .ci/run` on a clean clone) of commit b301968, which ran `signoff run` on signoff/bukit_clock.toml and on signoff/vco_core.toml. signoff/vco_core.toml ends in SIGNOFF PASS. signoff/bukit_clock.toml ends in SIGNOFF OPEN, with 37 of its 51 rows passed and 5 of 5 faults caught. Every row of the specification is met. The rows that fail stand in signoff/pending: the ripple, supply-step and vring-rejection rows (see "Supply noise" below), reg_settle, and the five locked rows of the PLL loop, which is not built yet.

View E is the extracted core: the benches simulate the netlist that Magic extracts from the drawn core (capacitance only), with ring_reg, cmos_conv and tspc_div8 as schematics and estimated wire loads on the core's outputs and on clk_div8. signoff prints such rows as met "on the schematic", because those three blocks are not drawn. View T is the same netlist where the specification asks for transistors, and M is the real-number model. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C), ss_hot (1.7 V, 85 C), ff_cold (1.9 V, 0 C) and ff_hot (1.9 V, 85 C), with 12 fixed-seed mismatch samples at tt.

| Row | View | Limit | Typical | Worst over the corners | State |
|---|---|---|---|---|---|
| f_low, frequency at vctrl 0.5 V | E | at most 0.7 GHz | 0.054 GHz | 0.172 GHz at ff_hot | met |
| f_high, frequency at vctrl 1.3 V | E | at least 1.1 GHz | 1.620 GHz | 1.368 GHz at ss_cold | met |
| pushing, 1.7 to 1.9 V at the 1.0 GHz vctrl | E | at most 1.5 %/100mV | 0.031 | 1.020 at ss_hot | met |
| startup, enable to full differential swing | E | at most 10 ns | 5.90 ns | 7.39 ns at ss_hot | met |
| no_latch, vctrl 0.9 and 1.3 V | E | 0 | 0 | 0 | met |
| conv_startup, enable to full-swing clk | E | at most 10 ns | 5.87 ns | 7.50 ns at ss_hot | met |
| duty at 1.0 GHz | E | 45 to 55 % | 49.74 % | 49.29 % at ff_cold | met |
| duty_mismatch, 12 samples | E | 45 to 55 % | | 48.32 to 50.39 % | met |
| count, vctrl 0.9 and 1.3 V | T | at most 1 count | 1 at 0.9 V, 1 at 1.3 V | 1 at tt, ss_cold, ss_hot and ff_cold | met |
| main_typ, whole circuit at tt, vctrl 0.9 V | T | at most 1 count | 1 (41 counts at 0.809 GHz) | | met |
| supply_current at 1.0 GHz | T | at most 8 mA | 5.47 mA | | met |
| model_agreement, f at vctrl 0.9 V | M against E | at most 3 % | 0.93 % | 2.32 % at ss_cold | met |
| logic_bench, freq_counter around the model | RTL and M | 0 failures | 0 | | met |
| logic_reset, unknown outputs after reset | RTL, Icarus | 0 | 0 | | met |
| flow_slack_slow, flow_slack_fast, flow_violations | layout | at least 0 ns, 0 | 0.278 ns, 0.170 ns, 0 | | met |
| phase_noise at 1 MHz, estimate (stretch) | T | at most -85 dBc/Hz | -85.61 | -85.51 at ff_cold | met |
| kvco_variation across 0.8 to 1.0 GHz (stretch) | M | below 30 % | 0.80 % | 1.90 % at ss_cold | met |
| core_f_high, the core alone at vctrl 1.3 V (signoff/vco_core.toml) | E | at least 1.1 GHz | 1.618 GHz | 1.319 GHz at ss_cold | met |
| DRC, LVS and extraction of vco_core | layout | 0 errors, match | | | met, core area 6099.2 um2 (143.24 x 42.58 um), 312 devices extracted |

The rows beyond the specification, from the same run, follow. The regulator's phase-margin rows are locked, and the others are the project's own.

| Row | Limit | Typical | Worst over the corners | State |
|---|---|---|---|---|
| reg_pm_low, reg_pm_mid, reg_pm_high, the regulator's phase margin at vctrl 0.5, 0.9 and 1.3 V | at least 45 deg | 55.1, 68.6, 91.7 deg | 52.9 at ss_cold, 68.6 at tt, 86.8 at ff_cold | met |
| reg_gm, the regulator's gain margin at the same vctrl | at least 10 dB | 20.1, 19.0, 22.2 dB | 18.5 dB at ff_cold, vctrl 0.5 V | met |
| reg_level, vring's mean over the last 10 ns of a 40 ns run from enable against 8/9 of vdd, vctrl 0 to 1.3 V | within 2 % | 0.21 to 0.92 % | 1.53 % at ss_cold, vctrl 1.3 V | met |
| reg_settle, vring's largest error from 10 ns after enable on | at most 2 % | 2.27 % at vctrl 1.3 V | 3.31 % at ss_cold, vctrl 1.3 V | missed |
| reg_shunt, the shunt's mean current while the ring runs | at least 0.02 mA | 0.27 to 0.91 mA | 0.131 mA at ff_hot, vctrl 0.5 V | met |
| feed_excess, shunt current over the ring and converter's current at the 1.0 GHz trim | at most 25 % | 13.3 % | tt only | met |
| reg_own_current, the regulator's own branches at the 1.0 GHz trim | at most 300 uA | 261 uA | tt only | met |
| reg_powerup_level, reg_powerup_start, 2 us after a 10 us supply ramp | within 2 %, at most 10 ns | -0.02 %, 5.87 ns | -0.31 % at ff_hot, 7.34 ns at ss_hot | met |
| startup_8ns, the start-up budget beside the specification's 10 ns | at most 8 ns | 5.90 ns | 7.39 ns at ss_hot | met |
| startup_mismatch, no_latch_mismatch, 12 samples | 10 ns, 0 | | 5.96 ns, 0 | met |
| ramp_start, vctrl ramped from 0 V with en high | 0 | 0 | 0, and 0 in 4 samples | met |
| count_clock_fast, clock under the gate at vctrl 1.3 V | at most 2.67 GHz | 1.616 GHz | 1.961 GHz at ff_hot | met |
| divider_ratio, clk over clk_div8 at vctrl 1.3 V | 7.9 to 8.1 | 8.0002 | 7.980 at ss_cold | met |
| model_agreement_low_supply, model_agreement_high_supply | at most 3 % | 0.43 %, 1.41 % | 2.32 % at ss_cold, 1.59 % at ss_hot | met |
| model_f_high, the model at vctrl 1.3 V | at least 1.1 GHz | 1.617 GHz | 1.362 GHz at ss_cold | met |
| supply_step, supply_step_ring, worst clk and ring period after 100 mV steps | at most 4 % | 2.02 %, 1.76 % | 2.42 %, 2.04 % at ss_cold; no value at ss_hot | missed at ss_hot |
| ripple_10mhz, ripple_37mhz, ripple_130mhz, clk error per 10 mV of ripple | at most 6, 4, 4 ps | no value | 2.56, 5.61, 1.80 ps at ff_cold; no value at the other corners | missed |
| vring_rejection_10mhz, _37mhz, _130mhz, vring's tone over vdd's | at most -20 dB | no value | -22.8, -12.8, -18.9 dB at ff_cold; no value at the other corners | missed |
| standby_current, supply current with en low | none | 727 uA | 575 to 998 uA | measured |
| standby_current_50ua | at most 50 uA | 727 uA | 998 uA at ff_hot | missed (stretch) |
| bias_phase_noise, the bias chain's part at 1 MHz, estimate | at most -90 dBc/Hz | -85.64 | -85.54 at ff_cold | missed (stretch) |
| ring_duty, ring with the live converter | 49.5 to 50.5 % | 50.09 % | 50.11 % at ff_cold | met (stretch) |
| crossing_level, where the ring outputs cross | none | 0.300 V | 0.250 to 0.387 V | measured |
| conv_vdd_current, predriver_leak, conv_vdd_standby, the converter's stages on vdd | none | 520, 0.019, 0.028 uA | 619 uA at ff_hot, 2.63 uA and 3.70 uA at ff_hot | measured |
| headroom_degenerated, headroom_mirror, headroom_load, vctrl 1.3 V | at least 100 mV | 156, 102, 429 mV | 5.2 mV at ss_cold, 19.7 mV at ss_cold, 359 mV at ss_hot | degenerated and mirror missed (stretch) |
| headroom_feed, the regulator's feed, vctrl 1.3 V | at least 50 mV | 4.0 mV | -27.3 mV at ss_hot | missed (stretch) |
| ring_to_vtoi, the first cut's mirror ratio of 42 at the 1.0 GHz trim | 33.6 to 50.4 | 9.38 | 8.72 at ss_cold | missed (stretch) |
| ring_to_vtoi_12, the noise-sized chain's ratio of 12 | 9.6 to 14.4 | 9.38 | 8.72 at ss_cold | missed (stretch) |
| vbp_settle, vbp to 90 % after enable | at most 3 ns | 6.14 ns | 7.23 ns at ss_hot | missed (stretch) |
| pushing_vtoi, bias current against vdd | within 0.3 %/100mV | 1.42 | 1.74 at ff_cold | missed (stretch) |
| pushing_ring, ring at fixed VSG below vring | within 0.9 %/100mV | -0.95 | -1.36 at ss_hot | missed (stretch) |
| pushing_load, pushing_swing, pushing_drive | none | 1.49, -5.40, 2.96 | | measured |

The noise and pushing_terms benches run vtoi, the delay cell and the ring apart, which the flat extracted core does not allow, so they take those blocks from the schematic (without wiring) and their figures are schematic figures. Their trim to 1.0 GHz runs on the extracted core.

The phase-noise figure is an estimate made of two parts added in power. The bias chain's part is .noise of vtoi driving the six ring loads, referred to vctrl and turned into phase noise through the measured gain K as L(fm) = (K v_n)^2 / (2 fm^2). The delay cells' part is .noise of one schematic delay_cell at the trimmed 1.0 GHz operating point, loaded by the next cell, the converter's inputs and the extracted wiring, with its outputs held at the crossing level. It is converted with Hajimiri and Lee's impulse-sensitivity formula for the 1/f^2 region ("A general theory of phase noise in electrical oscillators"), L(fm) = N Gamma_rms^2 S_i / (2 q_max^2 (2 pi fm)^2), with N = 3 stages, q_max = C V_swing and Gamma_rms^2 = 2 / (3 pi s^3), s = slew / (2 pi f0 V_swing), after Hajimiri, Limotyrakis and Lee ("Jitter and phase noise in ring oscillators"). S_i is the differential noise current density into the cell's outputs at 1 MHz, C their differential capacitance from an AC run, and V_swing, the slew at the crossing and f0 come from the trimmed transient. At tt the bias chain gives -85.64 dBc/Hz and the delay cells -107.75 dBc/Hz, so the sum is -85.61 dBc/Hz. The noise log lists every device's share, and the resistor's thermal noise shows there although the kit's res_high_po carries isnoisy=0 on its head and body.

The model (model/bukit_clock_model.sv) is fitted by the model bench at each corner from runs of the extracted core at vctrl 0.6, 0.65, 1.15 and 1.3 V, and at 1.15 V at 1.7 and 1.9 V. It is then run in Icarus with those fitted values and compared with the extracted core at vctrl 0.9 V at 1.7, 1.8 and 1.9 V, which no fit point comes near. The model's defaults are the fit at tt of the core of commit f94a252, before the regulator, and no project run compares them with the delivered core. The datasheet gives the model's laws.

The planted faults are caught in the same run. vtoi_resistor moves f_high to 0.468 GHz at ss_cold, and vtoi_resistor_model moves the model's f at 1.3 V to 0 GHz there, because no run of the ring law oscillates and the model bench then prints 0 GHz. reset_polarity leaves a latched ring at ss_cold (no_latch 1). reg_compensation lowers reg_pm_mid to 37.0 degrees at ff_cold. short_gate makes the logic bench report 228 failures, and core_via breaks the core's LVS.

The scanned count is floor(f x 50 ns) or one more, with f taken from the clk waveform over the gate. At tt the count bench read 41 at 0.809 GHz (vctrl 0.9 V) and 81 at 1.616 GHz (vctrl 1.3 V). The logic bench drives freq_counter from the model's clk_div8 at 0.3 to 2.7 GHz and beyond (up to 8 GHz, where the count saturates at 255), stopped at either level, very slow, dropped mid-gate, with restarts in every state and with test_en high at reset release. The OpenROAD flow (flow/run.py) places and routes freq_counter on sky130hd and times the routed design at the slow corner at 4.0 ns and at the fast corner at 3.0 ns, both with a 5 % derate.

The crossings of the specification's ranges were run outside CI (`make crossings`) on the circuit before the regulator, last on commit 3c8ab5d, and doc/design_notes.rst records them. Every row of the specification held there. They have not been run on the delivered circuit.

The layout picture (doc/vco_core_layout.png) is rendered by `make layout-picture` (layout/render.py) from the GDS that layout/vco_core.py writes.

## Supply noise

The macro shares the chip's noisy digital supply. ring_reg puts vtoi, the ring and the converter's timing stages on vring, whose reference is vdd divided and filtered to a corner near 190 kHz, so vring follows slow moves of vdd at 8/9 and the pushing row judges them, while faster ripple reaches vring only through the regulator's feed and loop. The converter's predrivers take the edges from vring to vdd, so clk still swings rail to rail.

The project holds what a ripple or a step on vdd does to clk in its own rows, on the extracted core at every corner. The `ripple` bench trims the ring to 1.0 GHz and adds three tones of 10 mV each at 10.7, 37.3 and 131.9 MHz on vdd, ahead of the supply's 0.5 ohm source resistance, from 30 ns to 230 ns. A least-squares fit of the clk edge times at the known tones, with a drift term, gives the amplitude of each tone's time-interval error per 10 mV. The same fit of the ring's own differential crossings leaves the converter's delay out, and a fit of vring gives its tone over vdd's. The bench refuses a run whose vring moves by more than 1 mV over the 8 ns before the tones. The `supply_step` bench steps vdd by +100 mV and -100 mV from 1.8 V with 100 ps edges from 20 ns, and reads the worst clk period, and the worst ring period, against the settled one. It refuses a run whose vring moves by more than 10 mV over the 6 ns before the first step. The `pushing_terms` bench runs the ring with vbp at a fixed VSG below vring under the same tones on vring alone, with vdd quiet. The table gives the figures of the CI run of b301968, in ps per 10 mV at 10.7, 37.3 and 131.9 MHz and in % for the steps.

| Corner | clk (limits 6, 4, 4 ps) | ring crossings | vring's tone over vdd's (limit -20 dB) | ring at fixed VSG, 10 mV on vring, clk | supply_step (limit 4 %) | supply_step_ring (limit 4 %) |
|---|---|---|---|---|---|---|
| tt | refused, vring moved 2.03 mV | refused | refused | 17.21, 5.97, 3.79 | 2.02 | 1.76 |
| ss_cold | refused, 3.58 mV | refused | refused | 25.14, 9.12, 6.16 | 2.42 | 2.04 |
| ss_hot | refused, 4.83 mV | refused | refused | 28.62, 9.45, 5.41 | refused, vring moved 10.6 mV | refused |
| ff_cold | 2.56, 5.61, 1.80 | 2.24, 5.04, 1.81 | -22.8, -12.8, -18.9 dB | 8.64, 3.39, 2.53 | 1.95 | 1.77 |
| ff_hot | refused, 1.57 mV | refused | refused | 10.88, 3.81, 2.47 | 1.76 | 1.55 |

What supply noise still does to the clock is stated plainly. After enable, vring overshoots and settles more slowly than the benches wait (the row reg_settle), so the ripple bench has a figure at ff_cold alone and the step bench none at ss_hot. At ff_cold the clk error is 2.6 ps per 10 mV at 10.7 MHz and 1.8 ps at 131.9 MHz, within their limits, and 5.6 ps at 37.3 MHz, where vring keeps -12.8 dB of the tone. That tone lies near the shunt loop's crossover (40.7 MHz at ff_cold and vctrl 0.9 V in the `reg_loop` bench), where the loop has little gain left. clk and the ring's crossings differ there by at most 0.6 ps, so the converter adds little. The steps move a clk period by at most 2.42 % at the four corners that were measured. The PLL's loop, about 2 MHz wide, corrects none of the ripple. No bench takes vdd below 1.7 V, outside the operating range.

## Getting started

You need ngspice 45, Verilator 5, Icarus Verilog 13, GNU make, Python 3.11 with NumPy, KLayout's Python module (`$PYTHON_EXE`), Magic and netgen, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` (sky130A), and the `signoff` command. The project needs `signoff` as a tool: it runs the benches at every corner, checks the drawn core's DRC and LVS, and judges each figure against the locked limits. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. `make plots` also needs matplotlib.

Two commands set up and check a fresh checkout:

```
make main    # builds the co-simulation model and the core layout, and runs the whole circuit at typical (count bench, tt)
make test    # measurement tests in Python and the logic tests in Icarus
```

`make main` prints the scanned count, the frequency taken from the waveform and the count error, and judges the row main_typ. The full sign-off is `signoff run signoff/bukit_clock.toml` and `signoff run signoff/vco_core.toml`. CI runs `bash .ci/run`, which installs what it needs, builds everything, runs both sign-offs, prints `signoff/pending` and runs `make test`. `make flow` runs the OpenROAD flow of freq_counter alone, and `make plots LABEL="..." RUNS=...` draws the datasheet's curves from the run folders of a sign-off run. While you draw, `signoff extract signoff/vco_core.toml vco_core` writes the extracted core to build/extracted/.

## CPU time

Each bench's CPU time is the sum of the analysis times that ngspice prints (`rusage time`) in the logs of its runs over all corners and samples, from the CI run of b301968. That run took 30.4 minutes on 8 cores and 159.3 CPU minutes of user time in all, of which the analysis times in the table make up 131.9. The rest is Magic, netgen and KLayout, the OpenROAD flow, Python and the tests. A second clean-clone run of the same benches, on 4fef72a, which changed documents alone, gave the same figures in 35.5 minutes and 188.7 CPU minutes of user time, 157.2 of them analysis. The count bench took 28 % longer there and the startup bench 1 % less, so the same work varies by up to about 20 % between runs on this machine, and a slow run can pass the ceiling of about 180 CPU minutes.

| Bench | Runs | CPU minutes |
|---|---|---|
| tuning | vctrl 0.5 and 1.3 V at 5 corners | 1.9 |
| startup | vctrl 0.9 and 1.3 V at 5 corners, and 12 samples at both | 6.7 |
| ramp | 5 corners and 4 samples | 4.5 |
| headroom | 5 corners | 1.6 |
| pushing | trim and five supplies at 5 corners | 6.1 |
| pushing_terms | trim, three supplies at fixed vbp, the fixed-VSG ring under ripple and a DC sweep, 5 corners | 8.4 |
| duty | trim at 5 corners and 12 samples | 5.5 |
| current | trim at tt | 0.5 |
| noise | trim, two gain runs and two .noise decks, 5 corners | 3.9 |
| model | nine runs of the extracted core at 5 corners | 6.6 |
| standby | 5 corners | 0.7 |
| divider | 5 corners | 3.5 |
| count | vctrl 0.9 and 1.3 V at 5 corners | 43.4 |
| ripple | trim and 230 ns with three supply tones from 30 ns at 5 corners | 12.5 |
| supply_step | trim and 60 ns with four supply steps at 5 corners | 4.3 |
| reg_loop | 40 ns from enable at four vctrl, and again with a current pulse at three, at 5 corners | 7.2 |
| reg_powerup | a 10 us supply ramp and the start 2 us after it, at 5 corners | 1.2 |
| faults vtoi_resistor, vtoi_resistor_model, reset_polarity, reg_compensation | f_high, model_f_high, no_latch and reg_pm_mid at 5 corners, on a patched copy | 11.5 |
| core (signoff/vco_core.toml) | 5 corners | 1.8 |
| reset, logic, short_gate fault | Icarus, no corner | under 0.1 |

The count bench dominates, because the extracted core holds every finger as its own device (312 devices). The ring runs only from 280 to 760 ns around the 400 ns gate, and the step grows to 1 ns once it stops. Each trim search starts from a fixed guess for its corner, near the vctrl that it found in the CI run of 206cb62, so that most searches end after one run. The trim runs step at 5 ps, the model's runs and reg_loop at 10 ps, and the transient decks but the core bench's use ngspice's KLU solver (doc/design_notes.rst).

## Open items

`signoff/pending` lists every row that is not met, with its reason and the figure of the CI run of b301968. Every row of the specification is met, and so is the specification's stretch row phase_noise.

The project's own rows still missed are these:

- reg_settle (at most 2 % from 10 ns after enable on) reads 3.31 % at ss_cold, 3.15 % at ss_hot and 2.27 % at tt, all at vctrl 1.3 V, after eight recorded sizings of the regulator (doc/design_notes.rst, "Ring regulator").
- The ripple bench refuses its run at tt, ss_cold, ss_hot and ff_hot, and the supply_step bench at ss_hot, because vring is still settling when the disturbance starts. The rows ripple_10mhz, ripple_37mhz, ripple_130mhz, vring_rejection_10mhz, vring_rejection_37mhz, vring_rejection_130mhz, supply_step and supply_step_ring have no value there. At ff_cold, ripple_37mhz misses at 5.61 ps against 4 ps, and vring_rejection_37mhz and vring_rejection_130mhz miss at -12.8 and -18.9 dB against -20 dB. The steps are met at the four corners that were measured.
- The PLL loop around the macro (pll_lock_typ, pll_lock, pll_acquire, pll_model_agreement and cp_buffer_pm, whose limits are locked) is not built yet.

The other rows still listed are stretch rows, which gate nothing:

- bias_phase_noise (-90 dBc/Hz for the bias chain alone) misses at -85.54 dBc/Hz at ff_cold. About half of the NMOS mirror's noise is thermal, which more gate area does not lower, and the sizings tried are in doc/design_notes.rst.
- standby_current_50ua misses at 575 to 998 uA. ring_reg stays biased while en is low, vtoi's cascode bias is always on, and the keeper carries about 9 uA for start-up margin. Moving the keeper cost 16 ns of start-up.
- headroom_degenerated misses at ss_cold and headroom_mirror at ss_cold and ss_hot, because vtoi on vring loses the regulator's dropout from its headroom. headroom_feed misses at every corner, because the feed's VSD is the dropout itself (doc/design_notes.rst, "Core on vring" and "Ring regulator").
- ripple_10mhz_1ps, ripple_37mhz_1ps and ripple_130mhz_1ps, the regulated rail's aim of 1 ps, miss at ff_cold and are not measured at the other corners.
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
