// Frequency counter testbench
`timescale 1ns / 1ps

module freq_counter_tb;

  localparam real REF_PERIOD = 100.0;
  localparam real GATE_NS = 400.0;
  localparam int FRAME_LIMIT = 80;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;
  logic test_en = 1'b0;
  logic clk_div8 = 1'b0;
  wire scan_out;
  wire gate;

  real div_period = 8.0;
  bit div_running = 1'b1;

  int failures = 0;
  int measurements = 0;

  realtime gate_rise_time = 0;
  realtime gate_width = 0;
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

  // Drive the tester reference
  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  // Drive the divided clock, which can stop at either level
  initial begin
    #1.3;
    forever begin
      if (div_running) begin
        #(div_period / 2);
        if (div_running)
          clk_div8 = ~clk_div8;
      end else begin
        wait (div_running);
      end
    end
  end

  // Measure the gate and the edges under it
  always @(posedge gate) begin
    gate_rise_time = $realtime;
    gate_edges = 0;
  end

  always @(negedge gate)
    gate_width = $realtime - gate_rise_time;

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
    if ($realtime > 10.0 && ($isunknown(scan_out) || $isunknown(gate))) begin
      $display("FAIL: unknown output at %0.1f ns", $realtime);
      failures++;
    end

  task automatic fail(input string name, input string message);
    $display("FAIL: %s: %s", name, message);
    failures++;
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
    int low_count;
    int high_count;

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

    // Check the count against the gate and the clock period
    if (expect_valid) begin
      low_count = $floor(GATE_NS / div_period);
      high_count = low_count + 1;
      if (low_count > 255) low_count = 255;
      if (high_count > 255) high_count = 255;
      if (gate_width != GATE_NS)
        fail(name, $sformatf("gate %0.1f ns", gate_width));
      if ((count < low_count) || (count > high_count))
        fail(name, $sformatf("count %0d, expected %0d or %0d", count, low_count, high_count));
      if ((gate_edges <= 255) && (count != gate_edges))
        fail(name, $sformatf("count %0d, %0d edges under the gate", count, gate_edges));
    end

    // Check that the frame is followed by idle
    repeat (3) begin
      @(negedge ref_clk);
      if (scan_out !== 1'b0)
        fail(name, "scan_out not idle after the frame");
    end
    $display("%-28s count %3d  valid %b  stop %b  gate %0.0f ns", name, count, valid, stop,
             gate_width);
  endtask

  // Run one measurement from a rising test_en
  task automatic measure(input string name, input bit expect_valid);
    settle();
    test_en = 1'b0;
    settle();
    test_en = 1'b1;
    check_frame(name, expect_valid);
  endtask

  // Follow every abnormal case with a good measurement and no reset
  task automatic recover(input string name);
    div_period = 8.0;
    div_running = 1'b1;
    repeat (2) @(posedge clk_div8);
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
    $display("freq_counter testbench");

    // Reset
    #1 rst_n = 1'b0;
    #24 rst_n = 1'b1;
    settle();

    // Normal measurements
    measure("125 MHz", 1'b1);
    div_period = 3.077;
    measure("325 MHz", 1'b1);
    div_period = 1.25;
    measure("800 MHz, saturated", 1'b1);
    div_period = 23.0;
    measure("43.5 MHz", 1'b1);
    recover("43.5 MHz");

    // Stopped clock, low and high
    div_running = 1'b0;
    measure("stopped low", 1'b0);
    recover("stopped low");
    @(posedge clk_div8);
    div_running = 1'b0;
    measure("stopped high", 1'b0);
    recover("stopped high");

    // Slow clock, gate missed and gate caught
    div_period = 12500.0;
    settle();
    wait (clk_div8 === 1'b0);
    @(posedge clk_div8);
    #5000;
    measure("80 kHz, gate missed", 1'b0);
    settle();
    wait (clk_div8 === 1'b0);
    @(posedge clk_div8);
    #11900;
    measure("80 kHz, gate caught", 1'b0);
    recover("80 kHz");

    // Clock dropped mid-gate
    settle();
    test_en = 1'b0;
    settle();
    test_en = 1'b1;
    @(posedge gate);
    #200 div_running = 1'b0;
    check_frame("dropped mid-gate", 1'b0);
    recover("dropped mid-gate");

    // Restart with the returned gate stuck high
    settle();
    test_en = 1'b0;
    settle();
    test_en = 1'b1;
    @(posedge gate);
    #200 div_running = 1'b0;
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
    for (int phase = 0; phase < 5; phase++) begin
      for (int delay = 1; delay < 4; delay++) begin
        div_period = 150.0;
        repeat (2) @(posedge clk_div8);
        #(phase * 30.0 + 7.0);
        restart($sformatf("6.7 MHz restart, %0d/%0d", delay, phase), delay, 1);
        recover($sformatf("6.7 MHz restart, %0d/%0d", delay, phase));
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
    if (failures != 0)
      $fatal(1, "freq_counter testbench failed");
    $finish;
  end

  // Stop a hung run
  initial begin
    #5ms;
    $display("failures = %0d", failures + 1);
    $fatal(1, "timeout");
  end

endmodule
