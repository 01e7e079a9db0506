// Step response of renpilot_model: VIN steps by 1 mV from DC, VOUT written every step.
`timescale 1ns / 1ps
module tb_response;
  `include "renpilot_params.svh"
  `include "renpilot_model_params.svh"

  localparam real VIN_DC = 0.6;
  localparam real VIN_STEP = 1e-3;
  localparam int  STEP_AT = 8;

  logic       clk = 1'b0;
  real        vin = VIN_DC;
  real        vdd = VDD_NOM;
  logic       range_select = 1'b0;
  logic [2:0] trim_code = 3'(TRIM_REF);
  logic       init_level = 1'b0;
  real        vout, v1, voutf;

  renpilot_model #(`RENPILOT_MODEL_PARAMS, .NOISE_SEED(0)) model (
    .clk(clk), .vin(vin), .vdd(vdd), .range(range_select), .trim(trim_code), .init(init_level),
    .vout(vout), .v1(v1), .voutf(voutf)
  );

  always #(STEP * 0.5e9) clk = ~clk;

  // RECORD
  // Inputs change and VOUT is written on the falling edge, half a step away from the model's update.
  int    steps, count, code, file;
  string path;

  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
    if (!$value$plusargs("steps=%d", steps)) steps = 20000;
    if ($test$plusargs("range=1")) range_select = 1'b1;
    else if (!$test$plusargs("range=0")) $fatal(1, "no +range=0 or +range=1");
    if ($value$plusargs("trim=%d", code)) trim_code = 3'(code);
    init_level = $test$plusargs("init");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);

    for (count = 0; count < steps; count++) begin
      @(negedge clk);
      $fwrite(file, "%.9e %.12e\n", count * STEP, vout);
      if (count == STEP_AT) vin = VIN_DC + VIN_STEP;
    end
    $fwrite(file, "end %0d\n", count);
    $fclose(file);
    $finish;
  end

endmodule
