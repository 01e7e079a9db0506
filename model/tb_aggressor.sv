// Pilot recovery of renpilot_model with the retimer's supply droop on VDD.
`timescale 1ns / 1ps
module tb_aggressor;
  `include "renpilot_params.svh"
  `include "renpilot_model_params.svh"

  localparam real PI = 3.14159265358979323846;
  localparam real PILOT = 25e-3;        // 50 mVpp
  localparam real PILOT_FREQ = 1e6;
  localparam int  CLOCK_STEPS = 20;     // steps of one 10 MHz retimer cycle at STEP = 5 ns

  // DROOP
  // Every rising edge of the retimer clock draws a current step that droops VDD by CLOCK_DROOP,
  // and a change of its PRBS7 data bit droops it by DATA_DROOP more. Each droop decays with
  // DROOP_TAU. VDD is given each step as its mean over the step, so that the droop's area, which
  // sets what falls in band, does not depend on where the edge sits in the step.
  localparam real CLOCK_DROOP = 20e-3;
  localparam real DATA_DROOP = 10e-3;
  localparam real DROOP_TAU = 5e-9;

  logic clk = 1'b0;
  real  vin = VCM;
  real  vdd = VDD_NOM;
  real  vout, v1, voutf;

  renpilot_model #(`RENPILOT_MODEL_PARAMS, .NOISE_SEED(0)) model (
    .clk(clk), .vin(vin), .vdd(vdd), .range(1'b0), .trim(3'(TRIM_REF)), .init(1'b0),
    .vout(vout), .v1(v1), .voutf(voutf)
  );

  always #(STEP * 0.5e9) clk = ~clk;

  // RECORD
  int         steps, seed, count, file;
  bit         aggressor;
  string      path;
  logic [6:0] prbs;
  logic       bit_last;
  real        droop, decay, mean_factor, phase;

  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
    if (!$value$plusargs("steps=%d", steps)) steps = 60000;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    aggressor = $test$plusargs("aggressor");
    if (7'(seed) == 7'd0) $fatal(1, "PRBS7 seed must not be zero in its low 7 bits");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);

    prbs = 7'(seed);
    bit_last = prbs[6];
    droop = 0.0;
    phase = 0.0;
    decay = $exp(-STEP / DROOP_TAU);
    mean_factor = DROOP_TAU / STEP * (1.0 - decay);

    for (count = 0; count < steps; count++) begin
      @(negedge clk);
      $fwrite(file, "%.9e %.12e %.12e %.12e\n", count * STEP, vout, vin, vdd);

      if (aggressor && count % CLOCK_STEPS == 0) begin
        prbs = {prbs[5:0], prbs[6] ^ prbs[5]};  // x^7 + x^6 + 1
        droop = droop + CLOCK_DROOP + (prbs[0] != bit_last ? DATA_DROOP : 0.0);
        bit_last = prbs[0];
      end
      vdd = VDD_NOM - droop * mean_factor;
      droop = droop * decay;

      phase = phase + 2.0 * PI * PILOT_FREQ * STEP;
      if (phase > 2.0 * PI) phase = phase - 2.0 * PI;
      vin = VCM + PILOT * $sin(phase);
    end
    $fwrite(file, "end %0d\n", count);
    $fclose(file);
    $finish;
  end

endmodule
