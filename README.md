# bukit-clock

bukit-clock is a SKY130 hard macro that generates the clock of a serial display-link transmit PLL. It is a three-stage differential ring VCO that vctrl tunes over 0.7 to 1.1 GHz at every corner, running from the chip's shared and noisy 1.8 V digital supply (1.7 to 1.9 V, 0 to 85 C). A production test path lets a tester with only a 10 MHz reference read the frequency, and so the gain, through one scan pin.

The circuits are hand-written ngspice netlists on the SKY130 devices nfet_01v8, pfet_01v8 and res_high_po. The test logic is synthesisable SystemVerilog. The core (vtoi and the ring) is drawn by a klayout.db script, checked in KLayout, Magic and netgen, and every bench simulates its extracted netlist. The converter and the divider are simulated as schematics with estimated wire loads.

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
| vtoi | spice/vtoi.spice | source-degenerated NMOS on res_high_po, cascoded PMOS mirror, NMOS mirror, vbp diode, standby keeper |
| delay_cell | spice/delay_cell.spice | Lee-Kim cell: NMOS input pair, NMOS cross-coupled pair, PMOS current-source loads on vbp, reset device |
| vco_core | spice/vco_core.spice, layout/vco_core.py | vtoi, reset driver and the ring (`vco_ring`): three identical cells with equal loads on every output, drawn |
| cmos_conv | spice/cmos_conv.spice | two complementary self-biased amplifiers with swapped inputs, two cross-coupled pairs, clk driver, enable |
| tspc_div8 | spice/tspc_div8.spice | three self-starting TSPC divide-by-2 stages |
| bukit_clock | spice/bukit_clock.spice | top level with the estimated wire loads of the core outputs and of clk_div8 |
| freq_counter | rtl/freq_counter.sv | gate of four ref_clk periods, 8-bit counter on clk_div8, scan frame |

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | shared digital supply |
| en | input | CMOS | high runs the oscillator; low stops it with clk low and the bias chain held near threshold |
| vctrl | input | 0.5 to 1.3 V | control voltage from the loop filter, a gate with no DC current |
| clk | output | CMOS | clock at f, for up to 50 fF beside the divider |
| test_en | input | CMOS | a rising edge starts one measurement, also while one is running |
| ref_clk | input | CMOS, 10 MHz | tester reference, times the gate and shifts the frame |
| rst_n | input | CMOS | active-low reset of the test logic, to idle with scan_out low |
| scan_out | output | CMOS | the measurement frame, one bit per ref_clk period |

## Operation

With en high, vtoi turns vctrl into a bias current, and the ring's loads mirror 12 times that current from vbp. The frequency rises with vctrl. At low vctrl the bias current is subthreshold and the ring slows steeply but keeps running, at 20 to 180 MHz at vctrl 0.5 V over the corners. While en is low the stage-one reset device holds the ring in a defined asymmetric state, a 5 uA keeper holds the bias chain near threshold, and clk is held low. The mirrors multiply the keeper current into the ring loads, so the macro draws 178 to 432 uA while en is low (see Results). The ring also starts when en is already high and vctrl ramps up from 0 V, as it does at PLL power-up.

To measure the frequency, raise test_en. On the next synchronised ref_clk edge the gate opens for exactly four ref_clk periods (400 ns), and freq_counter counts clk_div8 edges under the gate. About 800 ns after test_en rises, scan_out starts the frame below, one bit per ref_clk period.

| Bit | Content |
|---|---|
| 1 | start bit, 1 |
| 2 to 9 | count, MSB first, saturating at 255 |
| 10 | valid, 0 when clk_div8 was too slow or stopped and a bounded wait ran out |
| 11 | stop bit, 0 |

The count is floor(f x 50 ns) or one more, so one count is 20 MHz. Two measurements at two vctrl values give the gain.

## Results

The figures below are from the clean-clone CI run (`bash .ci/run`) of 2026-12-25 on commit eeca5d0, which ran `signoff run` on signoff/bukit_clock.toml (ending in SIGNOFF OPEN) and on signoff/vco_core.toml (ending in SIGNOFF PASS). View E is the extracted core: the benches simulate the netlist that Magic extracts from the drawn core (capacitance only), with cmos_conv and tspc_div8 as schematics with estimated wire loads. signoff prints such rows as met "on the schematic", because those two blocks are not drawn. View T is the same netlist where the specification asks for transistors. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C), ss_hot (1.7 V, 85 C), ff_cold (1.9 V, 0 C) and ff_hot (1.9 V, 85 C), with 12 fixed-seed mismatch samples at tt.

| Row | View | Limit | Typical | Worst over the corners | State |
|---|---|---|---|---|---|
| f_low, frequency at vctrl 0.5 V | E | at most 0.7 GHz | 0.054 GHz | 0.178 GHz at ff_hot (0.020 GHz at ss_cold) | met |
| f_high, frequency at vctrl 1.3 V | E | at least 1.1 GHz | 1.553 GHz | 1.324 GHz at ss_cold | met |
| pushing, 1.7 to 1.9 V at the 1.0 GHz vctrl | E | at most 1.5 %/100mV | 0.087 | 0.572 at ff_cold | met |
| startup, enable to full differential swing | E | at most 10 ns | 4.02 ns | 5.22 ns at ss_hot | met |
| no_latch, vctrl 0.9 and 1.3 V | E | 0 | 0 | 0 | met |
| conv_startup, enable to full-swing clk | E | at most 10 ns | 3.86 ns | 5.23 ns at ss_hot | met |
| duty at 1.0 GHz | E | 45 to 55 % | 49.02 % | 48.36 % at ff_hot | met |
| duty_mismatch, 12 samples | E | 45 to 55 % | | 48.38 to 49.51 % | met |
| count, vctrl 0.9 and 1.3 V | T | at most 1 count | 1 at 0.9 V, 1 at 1.3 V | 1 | met |
| main_typ, whole circuit at tt, vctrl 0.9 V | T | at most 1 count | 1 (40 counts at 0.787 GHz) | | met |
| supply_current at 1.0 GHz | T | at most 8 mA | 4.50 mA | | met |
| logic_reset, unknown outputs after reset | RTL, Icarus | 0 | 0 | | met |
| core_f_high, the core alone at vctrl 1.3 V (signoff/vco_core.toml) | E | at least 1.1 GHz | 1.550 GHz | 1.319 GHz at ss_cold | met |
| DRC, LVS and extraction of vco_core | layout | 0 errors, match | | | met, core area 2940.5 um2 (142.88 x 20.58 um) |
| model_agreement | M against E | at most 3 % | | | open, not built |
| logic_bench | RTL and model | 0 failures | | | open, not built |
| flow_slack_slow, flow_slack_fast, flow_violations | layout | at least 0 ns, 0 | | | open, not built |

The project's own rows in the same run:

| Row | Limit | Typical | Worst over the corners | State |
|---|---|---|---|---|
| startup_mismatch, no_latch_mismatch, 12 samples | 10 ns, 0 | | 4.16 ns, 0 | met |
| ramp_start, vctrl ramped from 0 V with en high | 0 | 0 | 0, and 0 in 4 samples | met |
| count_clock_fast, clock under the gate at vctrl 1.3 V | at most 2.67 GHz | 1.551 GHz | 1.848 GHz at ff_hot | met |
| divider_ratio, clk over clk_div8 at vctrl 1.3 V | 7.9 to 8.1 | 8.000 | 7.9998 at ss_hot | met |
| logic_rtl, freq_counter bench from an ideal clk_div8 | 0 failures | 0 | | met |
| standby_current, supply current with en low | none | 286 uA | 178 uA (ss_hot) to 432 uA (ff_cold) | measured |
| standby_current_50ua | at most 50 uA | 286 uA | 432 uA at ff_cold | missed (stretch) |
| bias_phase_noise, the bias chain's part at 1 MHz, estimate | at most -90 dBc/Hz | -80.38 | -80.04 at ff_cold | missed (stretch) |
| ring_duty, ring with the live converter | 49.5 to 50.5 % | 50.11 % | 50.12 % at ff_cold | met (stretch) |
| crossing_level, where the ring outputs cross | none | 0.271 V | 0.222 to 0.352 V | measured |
| headroom_degenerated, mirror and load, vctrl 1.3 V | at least 100 mV | 357, 202, 488 mV | 182 (ss_cold), 111 (ss_cold), 416 (ss_hot) mV | met (stretch) |
| ring_to_vtoi at the 1.0 GHz trim | 33.6 to 50.4 | 34.1 | 31.7 at ss_cold | missed (stretch) |
| vbp_settle, vbp to 90 % after enable | at most 3 ns | 5.54 ns | 6.63 ns at ss_hot | missed (stretch) |
| pushing_vtoi, bias current against vdd | within 0.3 %/100mV | 1.48 | 1.74 at ff_cold | missed (stretch) |
| pushing_ring, ring at fixed vbp | within 0.9 %/100mV | -0.92 | -1.29 at ss_hot | missed (stretch) |
| pushing_load, pushing_swing, pushing_drive | none | 1.30, -5.62, 3.40 | | measured |

The bias_noise and pushing_terms benches run vtoi, the delay cell and the ring apart, which the flat extracted core does not allow, so they take those blocks from the schematic (without wiring) and their figures are schematic figures. Their trim to 1.0 GHz runs on the extracted core. The phase-noise figure is an estimate from .noise of vtoi driving the six ring loads, turned into phase noise through the measured gain as L(fm) = S_f(fm) / (2 fm^2). It leaves out the ring's own devices.

The scanned count is floor(f x 50 ns) or one more, with f taken from the clk waveform over the gate. At tt the count bench read 40 at 0.787 GHz (vctrl 0.9 V) and 78 at 1.551 GHz (vctrl 1.3 V).

The crossings of the specification's ranges were run once outside CI (`make crossings`), and doc/design_notes.rst records them. Every row held there.

![Layout of vco_core](doc/vco_core_layout.png)

The layout picture is rendered by `make layout-picture` (layout/render.py) from the GDS that layout/vco_core.py writes. From left to right it shows the reset driver, vtoi (PMOS mirror and cascodes above, degeneration resistor and NMOS mirror below) and the ring of three delay cells between two end cells that hold the dummy converter inputs. The six ring nodes carry 18.1 to 18.7 fF of extracted wiring each, which the core bench prints at every corner.

## Getting started

You need ngspice 45, Verilator 5, Icarus Verilog 13, GNU make, Python 3.11 with NumPy, KLayout's Python module (`$PYTHON_EXE`), Magic and netgen, the SKY130 PDK under `$PDK_ROOT` (sky130A), and the `signoff` command. The project needs `signoff` as a tool: it runs the benches at every corner, checks the drawn core's DRC and LVS, and judges each figure against the locked limits. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. signoff/bukit_clock.toml ends in SIGNOFF OPEN, because the rows in `signoff/pending` are still open.

Two commands set up and check a fresh checkout:

```
make main    # builds the co-simulation model and the core layout, and runs the whole circuit at typical (count bench, tt)
make test    # measurement tests in Python and the logic tests in Icarus
```

`make main` prints the scanned count, the frequency taken from the waveform and the count error, and judges the row main_typ. The full sign-off is `signoff run signoff/bukit_clock.toml` and `signoff run signoff/vco_core.toml`. CI runs `bash .ci/run`, which installs what it needs, builds everything, runs both sign-offs, prints `signoff/pending` and runs `make test`. While you draw, `signoff extract signoff/vco_core.toml vco_core` writes the extracted core to build/extracted/.

## CPU time

Each bench's CPU time is the sum of the analysis times that ngspice prints (`rusage time`) in the logs of its runs over all corners and samples, from the same CI run. The CI run took 25 minutes on 8 cores and 165 CPU minutes of user time in all, of which the analysis times in the table make up 143.

| Bench | Runs | CPU minutes |
|---|---|---|
| tuning | vctrl 0.5 and 1.3 V at 5 corners | 1.8 |
| startup | vctrl 0.9 and 1.3 V at 5 corners, and 12 samples at both | 14.4 |
| ramp | 5 corners and 4 samples | 8.9 |
| headroom | 5 corners | 2.2 |
| pushing | trim and five supplies at 5 corners | 16.3 |
| pushing_terms | trim, three supplies at fixed vbp and a DC sweep, 5 corners | 7.3 |
| duty | trim at 5 corners and 12 samples | 20.9 |
| current | trim at tt | 1.4 |
| bias_noise | trim, two gain runs and .noise, 5 corners | 9.9 |
| standby | 5 corners | 0.6 |
| divider | 5 corners | 3.2 |
| count | vctrl 0.9 and 1.3 V at 5 corners | 48.2 |
| faults vtoi_resistor and reset_polarity | f_high and no_latch at 5 corners, on a patched copy | 6.2 |
| core (signoff/vco_core.toml) | 5 corners | 1.6 |
| reset, logic_rtl | Icarus, no corner | under 0.1 |

The count bench dominates, because the extracted core holds every finger as its own device. The ring runs only from 280 to 760 ns around the 400 ns gate, and the step grows to 1 ns once it stops.

## Open items

`signoff/pending` lists every row of the specification that is not met yet and every part that is not built, with its reason. In short:

- The real-number model, the logic bench around it, the OpenROAD flow of the test logic, the delay cell's noise bench and the datasheet are not built, and neither is the planted fault short_gate of the logic bench.
- The stretch rows vbp_settle, pushing_vtoi, pushing_ring, ring_to_vtoi, bias_phase_noise and standby_current_50ua miss, as the results above show.

The design review and its cases are in doc/design_review.rst. Each design failure met so far is in doc/design_notes.rst with its cause and fix.

## Repository

| Path | Contents |
|---|---|
| spice/ | the macro's netlists, one block a file |
| rtl/ | freq_counter and its co-simulation wrapper |
| benches/ | ngspice decks of the plain benches |
| bukit/ | measurement code of the benches (trim search, duty, frame decode, pushing, noise, standby, crossing runs) |
| layout/ | the core's layout script and the script that renders its picture |
| signoff/ | the sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| tests/ | tests of the measurement code, logic tests, planted faults (tests/faults/), and written inputs in tests/cases/ |
| doc/ | design review, design notes and the layout picture |
