// bukit-clock real-number model
`timescale 1ns / 1fs

// The defaults are the model bench's fit at tt in the CI run of commit f94a252,
// and STARTUP_NS is that run's conv_startup at tt.
module bukit_clock_model #(
  // V-to-I converter, an EKV NMOS under source degeneration
  parameter real VT = 0.5974,          // threshold voltage (V)
  parameter real SLOPE = 1.390,         // subthreshold slope factor n
  parameter real I_SPEC = 240e-6,     // specific current 2 n beta Ut^2, seen at the mirror (A), held in the fit
  parameter real R_DEGEN = 1110.1,     // degeneration, seen at the mirror (ohm)
  parameter real BIAS_PUSH = 0.1501,    // relative rise of the bias current per volt of vdd

  // ring
  parameter real CHARGE = 2.577e-13,    // C x Vsw at I_REFERENCE and the nominal supply (C)
  parameter real I_REFERENCE = 100e-6,
  parameter real SWING_EXPONENT = 0.1653,  // d ln Vsw / d ln I at I_REFERENCE
  parameter real SWING_CURVATURE = 0.00881, // half the change of that exponent per unit of ln I
  parameter real SWING_PUSH = 0.1559,    // relative rise of C x Vsw per volt of vdd

  parameter real VDD_NOMINAL = 1.8,
  parameter real TEMP_C = 27.0,
  parameter real STARTUP_NS = 5.91     // enable to the first full-swing clk edge
) (
  input  wire en,
  input  real vctrl,
  input  real vdd,
  output logic clk,
  output logic clk_div8,
  output real bias_current,
  output real frequency
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE_E = 1.602176634e-19;
  localparam int BISECTIONS = 80;

  real thermal_voltage;
  logic [2:0] divider = 3'd0;

  initial thermal_voltage = BOLTZMANN * (TEMP_C + 273.15) / CHARGE_E;

  // EKV gate-source voltage at drain current i
  function automatic real gate_source(input real i);
    gate_source = VT + 2.0 * SLOPE * thermal_voltage * $ln($exp($sqrt(i / I_SPEC)) - 1.0);
  endfunction

  // EKV current with the whole of vctrl on the gate, the bound of the degenerated one
  function automatic real undegenerated(input real v);
    real log_term;
    log_term = $ln(1.0 + $exp((v - VT) / (2.0 * SLOPE * thermal_voltage)));
    undegenerated = I_SPEC * log_term * log_term;
  endfunction

  // vtoi law: solve vctrl = Vgs(I) + R I, then the mirror's rise with vdd
  function automatic real vtoi(input real v, input real supply);
    real low, high, middle;
    high = undegenerated(v);
    low = high * 1e-12;
    for (int step = 0; step < BISECTIONS; step++) begin
      middle = $sqrt(low * high);
      if (gate_source(middle) + R_DEGEN * middle > v)
        high = middle;
      else
        low = middle;
    end
    vtoi = middle * (1.0 + BIAS_PUSH * (supply - VDD_NOMINAL));
  endfunction

  // ring: f = I / (C x Vsw(I, vdd)), ln Vsw growing as x u + k u^2 with u = ln(I / I_REFERENCE)
  function automatic real ring(input real i, input real supply);
    real u, swing_charge;
    u = $ln(i / I_REFERENCE);
    swing_charge = CHARGE * $exp(u * (SWING_EXPONENT + SWING_CURVATURE * u))
                   * (1.0 + SWING_PUSH * (supply - VDD_NOMINAL));
    ring = i / swing_charge;
  endfunction

  // composition f(vctrl, vdd)
  assign bias_current = en ? vtoi(vctrl, vdd) : 0.0;
  assign frequency = en ? ring(bias_current, vdd) : 0.0;

  // Toggle clk at the present frequency. A change of frequency part way through
  // a half period keeps the phase already run, so a step of vctrl acts at once.
  initial clk = 1'b0;

  always begin : oscillator
    real phase, started, rate;
    logic finished;
    wait (en);
    #(STARTUP_NS);
    phase = 0.0;
    while (en) begin
      if (frequency > 0.0) begin
        started = $realtime;
        rate = frequency;
        finished = 1'b0;
        fork : half_period
          begin
            #((1.0 - phase) * 0.5e9 / rate);
            finished = 1'b1;
            disable half_period;
          end
          begin
            @(frequency);
            disable half_period;
          end
        join
        phase = phase + ($realtime - started) * rate / 0.5e9;
        if (finished || phase >= 1.0) begin
          clk = ~clk;
          phase = 0.0;
        end
      end else begin
        clk = 1'b0;
        @(frequency or en);
      end
    end
  end

  // Stop at once when en falls
  always @(negedge en) begin
    disable oscillator;
    clk = 1'b0;
  end

  // Divide by 8 with no reset, as the TSPC divider does
  always @(posedge clk)
    divider <= divider + 3'd1;

  assign clk_div8 = divider[2];

endmodule
