// Amplitude sweep of renpilot_model at one frequency with its input noise on.
`timescale 1ns / 1ps
module tb_range;
  `include "renpilot_params.svh"
  `include "renpilot_model_params.svh"

  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  real  vin = VCM;
  real  vdd = VDD_NOM;
  real  vout, v1, voutf;

  // A parameter file with its noise off still gets noise here, from seed 1.
  renpilot_model #(`RENPILOT_MODEL_PARAMS, .NOISE_SEED(NOISE_SEED != 0 ? NOISE_SEED : 1)) model (
    .clk(clk), .vin(vin), .vdd(vdd), .range(1'b0), .trim(3'(TRIM_REF)), .init(1'b0),
    .vout(vout), .v1(v1), .voutf(voutf)
  );

  always #(STEP * 0.5e9) clk = ~clk;

  // SWEEP
  // Each point settles for settle_steps and is then written for window_steps, which hold exactly
  // `cycles` periods of the tone. Amplitudes are log spaced from amp_min_uv to amp_max_uv (peak).
  int    points, settle_steps, window_steps, cycles, amp_min_uv, amp_max_uv;
  int    point, count, rows, file;
  string path;
  real   amplitude, freq, phase;

  task automatic next_sample();
    phase = phase + 2.0 * PI * freq * STEP;
    if (phase > 2.0 * PI) phase = phase - 2.0 * PI;
    vin = VCM + amplitude * $sin(phase);
  endtask

  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
    if (!$value$plusargs("points=%d", points)) $fatal(1, "no +points");
    if (!$value$plusargs("settle_steps=%d", settle_steps)) $fatal(1, "no +settle_steps");
    if (!$value$plusargs("window_steps=%d", window_steps)) $fatal(1, "no +window_steps");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
    if (!$value$plusargs("amp_min_uv=%d", amp_min_uv)) $fatal(1, "no +amp_min_uv");
    if (!$value$plusargs("amp_max_uv=%d", amp_max_uv)) $fatal(1, "no +amp_max_uv");
    if (points < 2) $fatal(1, "+points must be at least 2");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);

    freq = cycles / (window_steps * STEP);
    phase = 0.0;
    rows = 0;
    for (point = 0; point < points; point++) begin
      amplitude = amp_min_uv * 1e-6 * $pow(real'(amp_max_uv) / amp_min_uv, real'(point) / (points - 1));
      for (count = 0; count < settle_steps; count++) begin
        @(negedge clk);
        next_sample();
      end
      for (count = 0; count < window_steps; count++) begin
        @(negedge clk);
        $fwrite(file, "%.9e %0d %.12e %.12e\n", count * STEP, point, vin, vout);
        rows++;
        next_sample();
      end
    end
    $fwrite(file, "end %0d\n", rows);
    $fclose(file);
    $finish;
  end

endmodule
