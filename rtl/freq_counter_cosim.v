// Frequency counter co-simulation wrapper
`timescale 1ns / 1ps

module freq_counter_cosim (
  input  wire [3:0] din,
  output wire [1:0] dout
);

  // Pack the ports into one vector each, since vlnggen reorders ports
  freq_counter counter (
    .ref_clk(din[3]),
    .rst_n(din[2]),
    .test_en(din[1]),
    .clk_div8(din[0]),
    .scan_out(dout[1]),
    .gate(dout[0])
  );

endmodule
