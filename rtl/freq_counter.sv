// Frequency counter test logic
`timescale 1ns / 1ps

module freq_counter (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic test_en,
  input  logic clk_div8,
  output logic scan_out,
  output logic gate
);

  localparam logic [3:0] GATE_PERIODS = 4'd4;
  localparam logic [3:0] WAIT_LIMIT = 4'd15;
  localparam int FRAME_BITS = 11;

  typedef enum logic [2:0] {
    IDLE,
    ARM,
    GATED,
    WAIT_RISE,
    WAIT_FALL
  } state_t;

  // ref_clk domain
  logic [2:0] test_en_sync;
  logic [1:0] return_sync;
  state_t state;
  logic [3:0] timer;
  logic valid;
  logic [FRAME_BITS-1:0] frame;

  // clk_div8 domain
  logic [2:0] gate_sync;
  logic [7:0] count;

  logic start;
  logic returned;

  assign start = test_en_sync[1] & ~test_en_sync[2];
  assign returned = return_sync[1];
  assign scan_out = frame[FRAME_BITS-1];

  // Synchronise test_en and the returned gate
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      test_en_sync <= '0;
      return_sync <= '0;
    end else begin
      test_en_sync <= {test_en_sync[1:0], test_en};
      return_sync <= {return_sync[0], gate_sync[2]};
    end

  // Sequence the gate and load the frame
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      gate <= 1'b0;
      valid <= 1'b0;
      frame <= '0;
    end else if (start) begin
      frame <= '0;
      timer <= '0;
      valid <= 1'b1;

      // Restart with a measurement in flight through ARM, which holds the
      // gate low for at least two periods and until the returned gate is low.
      // Reloading the gate timer instead would merge two gates into one count.
      if ((state == IDLE) && !returned) begin
        state <= GATED;
        gate <= 1'b1;
      end else begin
        state <= ARM;
        gate <= 1'b0;
      end
    end else begin
      frame <= {frame[FRAME_BITS-2:0], 1'b0};
      timer <= timer + 1'b1;

      case (state)
        ARM:
          if ((!returned && (timer != 0)) || (timer == WAIT_LIMIT)) begin
            state <= GATED;
            gate <= 1'b1;
            timer <= '0;
            if (returned)
              valid <= 1'b0;
          end

        GATED:
          if (timer == GATE_PERIODS - 4'd1) begin
            state <= WAIT_RISE;
            gate <= 1'b0;
            timer <= '0;
          end

        WAIT_RISE:
          if (returned || (timer == WAIT_LIMIT)) begin
            state <= WAIT_FALL;
            timer <= '0;
            if (!returned)
              valid <= 1'b0;
          end

        WAIT_FALL:
          if (!returned || (timer == WAIT_LIMIT)) begin
            state <= IDLE;
            timer <= '0;
            frame <= {1'b1, count, valid & ~returned, 1'b0};
          end

        default: begin
          state <= IDLE;
          timer <= '0;
          gate <= 1'b0;
        end
      endcase
    end

  // Count clk_div8 edges under the synchronised gate
  always_ff @(posedge clk_div8 or negedge rst_n)
    if (!rst_n) begin
      gate_sync <= '0;
      count <= '0;
    end else begin
      gate_sync <= {gate_sync[1:0], gate};
      if (gate_sync[1] && !gate_sync[2])
        count <= 8'd1;
      else if (gate_sync[1] && (count != 8'hff))
        count <= count + 1'b1;
    end

endmodule
