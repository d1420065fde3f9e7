// Frequency counter testbench
`timescale 1ns / 1ps

module freq_counter_tb;

  localparam real REF_PERIOD = 100.0;
  localparam real GATE_NS = 400.0;
  localparam real VDD = 1.8;
  localparam real NOMINAL_HZ = 1.0e9;
  localparam real VCTRL_LIMIT = 20.0;
  localparam int SEARCH_STEPS = 60;
  localparam int FRAME_LIMIT = 80;

  // The model rounds each half period to 1 fs, which can move a count that
  // sits within a few thousandths of an integer. The window is widened by
  // 0.01 count for that reason.
  localparam real COUNT_MARGIN = 0.01;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;
  logic test_en = 1'b0;
  wire scan_out;
  wire gate;

  // clock source
  logic en = 1'b0;
  real vctrl = 0.0;
  real vdd = VDD;
  wire clk;
  wire clk_div8;
  real bias_current;
  real frequency;

  // frequency search
  logic search_en = 1'b0;
  real search_vctrl = 0.0;
  real search_frequency;

  real nominal_vctrl;

  int failures = 0;
  int measurements = 0;

  realtime gate_rise_time = 0;
  realtime gate_width = 0;
  real gate_frequency = 0.0;
  bit frequency_moved = 1'b0;
  int gate_edges = 0;

  // Restart coverage: quiet idle, shifting, synchronising, ARM, GATED, WAIT_RISE, WAIT_FALL
  bit [6:0] restart_seen = '0;
  string restart_names [7] = '{"idle", "shifting", "synchronising", "arm", "gate high",
                               "waiting for rise", "waiting for fall"};

  freq_counter dut (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .test_en(test_en),
    .clk_div8(clk_div8),
    .scan_out(scan_out),
    .gate(gate)
  );

  bukit_clock_model source (
    .en(en),
    .vctrl(vctrl),
    .vdd(vdd),
    .clk(clk),
    .clk_div8(clk_div8),
    .bias_current(bias_current),
    .frequency(frequency)
  );

  // The source takes its frequency at the start of each half period, so a
  // trial vctrl could stall it for milliseconds. A second instance with the
  // same parameters is searched instead, with its en low between searches.
  bukit_clock_model search (
    .en(search_en),
    .vctrl(search_vctrl),
    .vdd(vdd),
    .clk(),
    .clk_div8(),
    .bias_current(),
    .frequency(search_frequency)
  );

  // Drive the tester reference
  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  // Measure the gate, the frequency and the edges under it
  always @(posedge gate) begin
    gate_rise_time = $realtime;
    gate_frequency = frequency;
    frequency_moved = 1'b0;
    gate_edges = 0;
  end

  always @(negedge gate)
    gate_width = $realtime - gate_rise_time;

  always @(frequency)
    if (gate === 1'b1)
      frequency_moved = 1'b1;

  always @(posedge clk_div8)
    if (gate === 1'b1)
      gate_edges++;

  // Record the state in which each start is taken
  always @(posedge ref_clk)
    if (dut.start === 1'b1) begin
      case (dut.state)
        dut.IDLE:      restart_seen[dut.frame != 0] = 1'b1;
        dut.ARM:       restart_seen[3] = 1'b1;
        dut.GATED:     restart_seen[4] = 1'b1;
        dut.WAIT_RISE: restart_seen[5] = 1'b1;
        dut.WAIT_FALL: restart_seen[6] = 1'b1;
        default: ;
      endcase
    end

  // Note a restart pulse that lands on an edge still in the synchroniser
  always @(negedge test_en)
    if (dut.test_en_sync[0] && !dut.test_en_sync[2])
      restart_seen[2] = 1'b1;

  // Flag unknown outputs once reset has been applied
  always @(negedge ref_clk)
    if ($realtime > 10.0 && ($isunknown(scan_out) || $isunknown(gate) || $isunknown(clk_div8)))
    begin
      $display("FAIL: unknown output at %0.1f ns", $realtime);
      failures++;
    end

  task automatic fail(input string name, input string message);
    $display("FAIL: %s: %s", name, message);
    failures++;
  endtask

  function automatic int saturate(input int count);
    return (count > 255) ? 255 : count;
  endfunction

  // Find the vctrl of a target frequency by bisection, in zero time
  task automatic find_vctrl(input real target, output real setting);
    real low;
    real high;
    low = 0.0;
    high = VCTRL_LIMIT;
    search_en = 1'b1;

    // Check that the target is in reach
    search_vctrl = high;
    #0;
    if (search_frequency < target) begin
      fail("search", $sformatf("%0.4g Hz is out of reach below %0.1f V", target, high));
      setting = high;
      search_en = 1'b0;
      return;
    end

    // Halve the interval
    repeat (SEARCH_STEPS) begin
      search_vctrl = (low + high) / 2.0;
      #0;
      if (search_frequency < target)
        low = search_vctrl;
      else
        high = search_vctrl;
    end
    setting = high;
    search_en = 1'b0;
  endtask

  // Step the source's vctrl with the gate low, then let the clock settle
  task automatic set_vctrl(input real setting);
    if (gate !== 1'b0)
      fail("bench", "vctrl stepped with the gate high");
    vctrl = setting;
    en = 1'b1;

    // Wait out the half period begun at the old frequency, then 16 clk periods
    @(clk);
    repeat (2) @(posedge clk_div8);
  endtask

  task automatic tune(input real target);
    real setting;
    find_vctrl(target, setting);
    set_vctrl(setting);
    if ((frequency < target * (1.0 - 1.0e-6)) || (frequency > target * (1.0 + 1.0e-6)))
      fail("search", $sformatf("source at %0.6g Hz, %0.6g Hz searched", frequency, target));
  endtask

  // Stop the source by en with clk_div8 at the given level
  task automatic stop_source(input string name, input logic level);
    if (level)
      @(posedge clk_div8);
    else
      @(negedge clk_div8);
    en = 1'b0;
    #1;
    if (clk_div8 !== level)
      fail(name, $sformatf("clk_div8 stopped at %b", clk_div8));
  endtask

  // Wait for the middle of a period, 20 ns after a rising reference edge
  task automatic settle();
    @(posedge ref_clk);
    #20;
  endtask

  // Read one frame at the middle of each bit
  task automatic read_frame(output bit found, output logic [7:0] count,
                            output logic valid, output logic stop);
    found = 1'b0;
    count = 'x;
    valid = 1'bx;
    stop = 1'bx;
    for (int i = 0; (i < FRAME_LIMIT) && !found; i++) begin
      @(negedge ref_clk);
      found = (scan_out === 1'b1);
    end
    if (!found)
      return;
    for (int i = 0; i < 8; i++) begin
      @(negedge ref_clk);
      count = {count[6:0], scan_out};
    end
    @(negedge ref_clk);
    valid = scan_out;
    @(negedge ref_clk);
    stop = scan_out;
  endtask

  // Check the frame that follows the start now being taken
  task automatic check_frame(input string name, input bit expect_valid);
    bit found;
    logic [7:0] count;
    logic valid;
    logic stop;
    real ideal;
    int low_count;
    int high_count;
    string expected;

    measurements++;
    read_frame(found, count, valid, stop);
    if (!found) begin
      fail(name, "no frame");
      return;
    end
    if (stop !== 1'b0)
      fail(name, "stop bit missing");
    if (valid !== expect_valid)
      fail(name, $sformatf("valid %b, expected %b", valid, expect_valid));

    // Check the count against floor(f x 50 ns) and the edges under the gate
    ideal = gate_frequency * GATE_NS * 1.0e-9 / 8.0;
    low_count = saturate(int'($floor(ideal - COUNT_MARGIN)));
    high_count = saturate(int'($floor(ideal + COUNT_MARGIN)) + 1);
    expected = "no true count";
    if (expect_valid) begin
      expected = $sformatf("expected %0d to %0d", low_count, high_count);
      if (gate_width != GATE_NS)
        fail(name, $sformatf("gate %0.1f ns", gate_width));
      if (frequency_moved)
        fail(name, "frequency moved under the gate");
      if ((count < low_count) || (count > high_count))
        fail(name, $sformatf("count %0d, expected %0d to %0d at %0.6g Hz", count, low_count,
                             high_count, gate_frequency));
      if (count != saturate(gate_edges))
        fail(name, $sformatf("count %0d, %0d edges under the gate", count, gate_edges));
    end

    // Check that the frame is followed by idle
    repeat (3) begin
      @(negedge ref_clk);
      if (scan_out !== 1'b0)
        fail(name, "scan_out not idle after the frame");
    end
    $display("%-40s f %9.3f MHz  count %3d  %-20s edges %3d  valid %b  stop %b  gate %0.0f ns",
             name, gate_frequency * 1.0e-6, count, expected, gate_edges, valid, stop, gate_width);
  endtask

  // Run one measurement from a rising test_en
  task automatic measure(input string name, input bit expect_valid);
    settle();
    test_en = 1'b0;
    settle();
    test_en = 1'b1;
    check_frame(name, expect_valid);
  endtask

  // Tune the source and measure
  task automatic measure_at(input string name, input real target);
    tune(target);
    measure(name, 1'b1);
  endtask

  // Follow every abnormal case with a good measurement and no reset
  task automatic recover(input string name);
    set_vctrl(nominal_vctrl);
    measure({name, ", recovery"}, 1'b1);
  endtask

  // Restart after a delay, with a number of one-period low pulses on test_en
  task automatic restart(input string name, input int delay, input int pulses);
    settle();
    test_en = 1'b0;
    settle();
    test_en = 1'b1;
    repeat (delay) @(posedge ref_clk);
    for (int i = 0; i < pulses; i++) begin
      #(REF_PERIOD / 2) test_en = 1'b0;
      #REF_PERIOD test_en = 1'b1;
      @(posedge ref_clk);
    end
    repeat (3) @(posedge ref_clk);
    check_frame(name, 1'b1);
  endtask

  initial begin
    real slow_vctrl;
    real crawl_vctrl;

    $display("freq_counter testbench on the clock model");

    // Reset
    #1 rst_n = 1'b0;
    #24 rst_n = 1'b1;

    // Start the source at 1 GHz
    find_vctrl(NOMINAL_HZ, nominal_vctrl);
    $display("vctrl for 1 GHz: %0.4f V", nominal_vctrl);
    set_vctrl(nominal_vctrl);
    settle();

    // Normal measurements
    measure("1 GHz", 1'b1);
    measure_at("2.6 GHz", 2.6e9);
    measure_at("348 MHz", 348.0e6);
    recover("348 MHz");

    // Sweep over the corners' range
    for (int step = 0; step <= 8; step++)
      measure_at($sformatf("%0.1f GHz", 0.3 + 0.3 * step), (0.3 + 0.3 * step) * 1.0e9);

    // Counts just below and just above an integer
    measure_at("1 GHz, 0.02 count below 50", 49.98 / 50.0e-9);
    measure_at("1 GHz, 0.02 count above 50", 50.02 / 50.0e-9);
    measure_at("2.7 GHz, 0.02 count below 135", 134.98 / 50.0e-9);
    measure_at("2.7 GHz, 0.02 count above 135", 135.02 / 50.0e-9);

    // Beyond the corners' range vctrl is driven up to above the supply, outside
    // the pins' range. The model extrapolates its law there and serves as a
    // clock source only.
    measure_at("3 GHz", 3.0e9);
    measure_at("4 GHz", 4.0e9);
    measure_at("5.11 GHz, 255 counts", 5.11e9);
    measure_at("5.13 GHz, saturated", 5.13e9);
    measure_at("6.4 GHz, saturated", 6.4e9);
    measure_at("8 GHz, saturated", 8.0e9);
    recover("8 GHz");

    // Stopped clock, low and high
    stop_source("stopped low", 1'b0);
    measure("stopped low", 1'b0);
    recover("stopped low");
    stop_source("stopped high", 1'b1);
    measure("stopped high", 1'b0);
    recover("stopped high");

    // Very slow clock (80 kHz at clk_div8), gate missed and gate caught
    find_vctrl(640.0e3, crawl_vctrl);
    set_vctrl(crawl_vctrl);
    settle();
    wait (clk_div8 === 1'b0);
    @(posedge clk_div8);
    #5000;
    measure("640 kHz, gate missed", 1'b0);
    settle();
    wait (clk_div8 === 1'b0);
    @(posedge clk_div8);
    #11900;
    measure("640 kHz, gate caught", 1'b0);
    recover("640 kHz");

    // Clock dropped mid-gate
    settle();
    test_en = 1'b0;
    settle();
    test_en = 1'b1;
    @(posedge gate);
    #200 en = 1'b0;
    check_frame("dropped mid-gate", 1'b0);
    recover("dropped mid-gate");

    // Restart with the returned gate stuck high
    settle();
    test_en = 1'b0;
    settle();
    test_en = 1'b1;
    @(posedge gate);
    #200 en = 1'b0;
    @(negedge gate);
    repeat (2) @(posedge ref_clk);
    #50 test_en = 1'b0;
    #100 test_en = 1'b1;
    repeat (3) @(posedge ref_clk);
    check_frame("restart, returned gate stuck", 1'b0);
    recover("restart, returned gate stuck");

    // test_en high at reset release
    settle();
    test_en = 1'b1;
    rst_n = 1'b0;
    settle();
    rst_n = 1'b1;
    check_frame("test_en high at reset release", 1'b1);
    recover("test_en high at reset release");

    // Restarts swept over a whole measurement
    for (int delay = 1; delay < 24; delay++) begin
      restart($sformatf("restart after %0d periods", delay), delay, 1);
      recover($sformatf("restart after %0d periods", delay));
    end
    for (int delay = 3; delay < 8; delay++) begin
      restart($sformatf("double restart after %0d", delay), delay, 2);
      recover($sformatf("double restart after %0d", delay));
    end

    // Restarts at a slow clock, where the old gate can still be in flight
    find_vctrl(53.333e6, slow_vctrl);
    for (int phase = 0; phase < 5; phase++) begin
      for (int delay = 1; delay < 4; delay++) begin
        set_vctrl(slow_vctrl);
        #(phase * 30.0 + 7.0);
        restart($sformatf("53 MHz restart, %0d/%0d", delay, phase), delay, 1);
        recover($sformatf("53 MHz restart, %0d/%0d", delay, phase));
      end
    end

    // Check restart coverage
    for (int i = 0; i < 7; i++) begin
      if (restart_seen[i])
        $display("restart in %s: seen", restart_names[i]);
      else
        fail("coverage", {"no restart in ", restart_names[i]});
    end

    $display("measurements = %0d", measurements);
    $display("failures = %0d", failures);

    // End normally with failures, so that the count is read as the figure;
    // make test-logic checks it. Only a hung run stops with an error.
    if (failures != 0)
      $display("freq_counter testbench failed");
    $finish;
  end

  // Stop a hung run
  initial begin
    #5ms;
    $display("measurements = %0d", measurements);
    $display("failures = %0d", failures + 1);
    $fatal(1, "timeout");
  end

endmodule
