// Frequency counter reset test
`timescale 1ns / 1ps

module freq_counter_reset_tb;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;
  logic test_en = 1'b0;
  logic clk_div8 = 1'b0;
  wire scan_out;
  wire gate;

  bit ref_running = 1'b1;
  bit div_running = 1'b1;
  bit checking = 1'b0;

  int samples = 0;
  int unknowns = 0;
  int not_idle = 0;

  freq_counter dut (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .test_en(test_en),
    .clk_div8(clk_div8),
    .scan_out(scan_out),
    .gate(gate)
  );

  // Drive both clocks, each of which can be stopped
  always #50 if (ref_running) ref_clk = ~ref_clk;
  always #4.1 if (div_running) clk_div8 = ~clk_div8;

  // Sample the outputs every nanosecond once reset has been asserted
  initial begin
    #0.5;
    forever begin
      #1;
      if (checking) begin
        samples++;
        if ($isunknown(scan_out) || $isunknown(gate)) begin
          if (unknowns < 10)
            $display("unknown output at %0.1f ns: scan_out %b gate %b", $realtime, scan_out,
                     gate);
          unknowns++;
        end
        if (!rst_n && (scan_out !== 1'b0 || gate !== 1'b0))
          not_idle++;
      end
    end
  end

  task automatic pulse_reset(input realtime width);
    rst_n = 1'b0;
    #width rst_n = 1'b1;
  endtask

  initial begin
    $display("freq_counter reset test");

    // Assert reset on power-up state
    #5.5 rst_n = 1'b0;
    #0.5 checking = 1'b1;
    #200 rst_n = 1'b1;
    $display("%0.0f ns: reset released, idle", $realtime);
    #500;

    // Reset in the middle of the gate
    test_en = 1'b1;
    wait (gate === 1'b1);
    #150;
    $display("%0.0f ns: reset during the gate", $realtime);
    pulse_reset(120);

    // Release with test_en high, then reset during the frame
    wait (scan_out === 1'b1);
    #230;
    $display("%0.0f ns: reset during the frame", $realtime);
    pulse_reset(70);

    // Reset with both clocks stopped
    #300;
    test_en = 1'b0;
    #300 test_en = 1'b1;
    wait (gate === 1'b1);
    ref_running = 1'b0;
    div_running = 1'b0;
    #40;
    $display("%0.0f ns: reset with the clocks stopped", $realtime);
    pulse_reset(100);
    #40;
    ref_running = 1'b1;
    div_running = 1'b1;

    // Run one more measurement to its end
    test_en = 1'b0;
    #300 test_en = 1'b1;
    #3000;

    $display("samples = %0d", samples);
    $display("not_idle = %0d", not_idle);
    $display("unknowns = %0d", unknowns);
    if (samples < 1000 || unknowns != 0 || not_idle != 0)
      $fatal(1, "freq_counter reset test failed");
    $finish;
  end

  // Stop a hung run
  initial begin
    #100us;
    $display("unknowns = %0d", unknowns + 1);
    $fatal(1, "timeout");
  end

endmodule
