// Range switching of renpilot_model under renpilot_ctrl, from a supply ramp, with a pilot tone.
`timescale 1ns / 1ps
module tb_switch;
  `include "renpilot_params.svh"
  `include "renpilot_model_params.svh"

  localparam real PI = 3.14159265358979323846;
  localparam real CLK_PERIOD = 100.0;   // ns, 10 MHz
  localparam real RAMP = 5e-6;
  localparam real PILOT = 25e-3;        // 50 mVpp
  localparam real PILOT_HIGH = 1e6;
  localparam real PILOT_LOW = 250e3;

  logic       step_clk = 1'b0;
  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       RANGE_REQ = 1'b0;
  logic [2:0] TRIM_CODE = 3'(TRIM_REF);
  logic       TRIM_LOAD = 1'b0;
  logic       READY, RANGE, INIT;
  logic [2:0] TRIM;

  real vin = VCM;
  real vdd = 0.0;
  real vout, v1, voutf;

  renpilot_ctrl ctrl (
    .CLK(CLK), .RST_N(RST_N), .RANGE_REQ(RANGE_REQ), .TRIM_CODE(TRIM_CODE), .TRIM_LOAD(TRIM_LOAD),
    .READY(READY), .RANGE(RANGE), .TRIM(TRIM), .INIT(INIT)
  );

  renpilot_model #(`RENPILOT_MODEL_PARAMS, .NOISE_SEED(0)) model (
    .clk(step_clk), .vin(vin), .vdd(vdd), .range(RANGE), .trim(TRIM), .init(INIT),
    .vout(vout), .v1(v1), .voutf(voutf)
  );

  // CLOCKS
  // CLK rises a quarter step before the model's first edge, so that the controller is reset
  // before the model first reads it, in two-state Verilator as in Icarus. Its edges then never
  // meet the model's, and the model never samples the controller's outputs on the edge that
  // changes them.
  always #(STEP * 0.5e9) step_clk = ~step_clk;

  initial begin
    #(STEP * 0.25e9) CLK = 1'b1;
    forever #(CLK_PERIOD / 2) CLK = ~CLK;
  end

  // RESET AND TRIM LOAD
  // RST_N is low from the start, as the chip's power-on reset holds it, and released at the end
  // of the supply ramp.
  initial begin
    #(RAMP * 1e9) RST_N = 1'b1;
    #(10 * CLK_PERIOD) TRIM_LOAD = 1'b1;
    #(4 * CLK_PERIOD) TRIM_LOAD = 1'b0;
  end

  // RECORD AND RANGE REQUESTS
  int    changes, hold_steps, count, change, next_change, file;
  string path;
  real   phase = 0.0;
  real   time_now;

  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
    if (!$value$plusargs("changes=%d", changes)) changes = 6;
    if (!$value$plusargs("hold_steps=%d", hold_steps)) hold_steps = 20000;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);

    next_change = -1;
    change = 0;
    count = 0;
    while (change <= changes) begin
      @(negedge step_clk);
      time_now = count * STEP;
      $fwrite(file, "%.9e %.12e %.12e %.6f %0d %0d %0d %0d\n", time_now, vout, vin, vdd, RANGE_REQ, RANGE,
              READY, INIT);

      // the first request waits for the first READY
      if (next_change < 0 && READY === 1'b1) next_change = count + hold_steps / 2;
      if (count == next_change) begin
        change++;
        if (change <= changes) RANGE_REQ = ~RANGE_REQ;
        next_change = count + hold_steps;
      end

      vdd = time_now < RAMP ? VDD_NOM * time_now / RAMP : VDD_NOM;
      phase = phase + 2.0 * PI * (RANGE_REQ ? PILOT_LOW : PILOT_HIGH) * STEP;
      if (phase > 2.0 * PI) phase = phase - 2.0 * PI;
      vin = VCM + PILOT * $sin(phase);
      count++;
      if (count > 100_000_000) $fatal(1, "no READY");
    end
    $fwrite(file, "end %0d\n", count);
    $fclose(file);
    $finish;
  end

endmodule
