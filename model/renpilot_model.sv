// Fixed-step real-number model of the renpilotfilter biquad and its output buffer.
module renpilot_model #(
  parameter real STEP        = 5e-9,
  parameter real VCM         = 0.6,
  parameter real VDD_NOM     = 1.2,
  parameter real VOUT_OFFSET = 0.0,

  // 1 MHz range
  parameter real GM1_HIGH = 20e-6,
  parameter real GM2_HIGH = 20e-6,
  parameter real GO1_HIGH = 0.1e-6,
  parameter real GO2_HIGH = 0.1e-6,
  parameter real C1_HIGH  = 1.21e-12,
  parameter real CP1_HIGH = 0.06e-12,
  parameter real C2_HIGH  = 4.9e-12,
  parameter real CX1_HIGH = 0.0,      // VOUTF to V1 transcapacitance, OTA1's excess phase
  parameter real CX2_HIGH = 0.0,      // V1 to VOUTF, OTA2's

  // 250 kHz range
  parameter real GM1_LOW = 20e-6,
  parameter real GM2_LOW = 20e-6,
  parameter real GO1_LOW = 0.1e-6,
  parameter real GO2_LOW = 0.1e-6,
  parameter real C1_LOW  = 4.84e-12,
  parameter real CP1_LOW = 0.24e-12,
  parameter real C2_LOW  = 19.6e-12,
  parameter real CX1_LOW = 0.0,
  parameter real CX2_LOW = 0.0,

  parameter real INIT_GM_RATIO = 0.3,
  parameter real A3            = 2.0,  // 1/V^2

  parameter real BUF_GAIN = 0.995,
  parameter real BUF_POLE = 15e6,

  // supply coupling
  parameter real G_VDD1  = 0.0,
  parameter real C_VDD1  = 0.0,
  parameter real G_VDD2  = 0.0,
  parameter real C_VDD2  = 0.0,
  parameter real BUF_VDD = 0.0,

  parameter real NOISE_HIGH = 200e-9,  // V/rtHz at VIN
  parameter real NOISE_LOW  = 200e-9,
  parameter int  NOISE_SEED = 0,       // 0: no noise

  parameter int  TRIM_REF    = 4,
  parameter real TRIM_RATIO0 = 1.0,
  parameter real TRIM_RATIO1 = 1.0,
  parameter real TRIM_RATIO2 = 1.0,
  parameter real TRIM_RATIO3 = 1.0,
  parameter real TRIM_RATIO4 = 1.0,
  parameter real TRIM_RATIO5 = 1.0,
  parameter real TRIM_RATIO6 = 1.0,
  parameter real TRIM_RATIO7 = 1.0
) (
  input  logic       clk,
  input  real        vin,
  input  real        vdd,
  input  logic       range,
  input  logic [2:0] trim,
  input  logic       init,
  output real        vout,
  output real        v1,
  output real        voutf
);

  localparam real PI = 3.14159265358979323846;

  // TRIM
  function automatic real trim_ratio(input logic [2:0] code);
    case (code)
      3'd0:    trim_ratio = TRIM_RATIO0;
      3'd1:    trim_ratio = TRIM_RATIO1;
      3'd2:    trim_ratio = TRIM_RATIO2;
      3'd3:    trim_ratio = TRIM_RATIO3;
      3'd4:    trim_ratio = TRIM_RATIO4;
      3'd5:    trim_ratio = TRIM_RATIO5;
      3'd6:    trim_ratio = TRIM_RATIO6;
      default: trim_ratio = TRIM_RATIO7;
    endcase
  endfunction

  // NOISE
  // The model draws its noise from a xorshift generator and Box-Muller of its own, so that Icarus
  // and Verilator draw the same sequence.
  logic [31:0] noise_state = 32'(NOISE_SEED);

  function automatic logic [31:0] xorshift(input logic [31:0] state);
    logic [31:0] next;
    next = state ^ (state << 13);
    next = next ^ (next >> 17);
    next = next ^ (next << 5);
    xorshift = next;
  endfunction

  function automatic real uniform(input logic [31:0] state);
    uniform = (real'(state >> 1) + 0.5) / 2147483648.0;
  endfunction

  // OTA TRANSFER
  // Past the peak of the cubic, at x = 1/sqrt(3 A3), the current is held at that peak, as a
  // tail-limited OTA would hold it. The cubic's falling slope would otherwise run away.
  function automatic real ota(input real x);
    real limit;
    if (A3 <= 0.0) begin
      ota = x - A3 * x * x * x;
    end else begin
      limit = 1.0 / $sqrt(3.0 * A3);
      if (x > limit) ota = limit - A3 * limit * limit * limit;
      else if (x < -limit) ota = -limit + A3 * limit * limit * limit;
      else ota = x - A3 * x * x * x;
    end
  endfunction

  // STATE
  // x1, x2 and y are V1, VOUTF and VOUT less VCM.
  real x1 = 0.0;
  real x2 = 0.0;
  real y  = VOUT_OFFSET;
  real source_last;                   // VIN with noise at the last step
  real supply_last;                   // VDD - VDD_NOM at the last step
  bit  started = 1'b0;

  assign v1    = VCM + x1;
  assign voutf = VCM + x2;
  assign vout  = VCM + y;

  // ONE STEP
  // The linear part is integrated by the trapezoidal rule, a 2x2 solve each step with the linear
  // Jacobian. The OTAs' departure from linear (cubic and limit) is taken at the present state,
  // explicitly, and the supply current as the mean of two steps. The coupling through C1 and the supply
  // capacitances enters as the charge of each step's input change, so it is exact for any step.
  // On a RANGE change x1 and x2 are kept, because the banks switch at their bottom plates, and the
  // new capacitances apply from that step on.
  always @(posedge clk) begin : advance
    real h, c1, cp1, c2, cx1, cx2, gm1, gm2, go1, go2, scale, density;
    real source, supply, dsource, dsupply;
    real e1, e2, i1, i2, q1, q2;
    real p11, p12, p21, p22, det, r1, r2, x2_last;
    real target_last, target, a;
    real u1, u2, gauss;

    h = STEP;

    // banks and transconductors
    if (range) begin
      c1 = C1_LOW;   cp1 = CP1_LOW;  c2 = C2_LOW;  cx1 = CX1_LOW;  cx2 = CX2_LOW;
      gm1 = GM1_LOW; gm2 = GM2_LOW;  go1 = GO1_LOW; go2 = GO2_LOW;
      density = NOISE_LOW;
    end else begin
      c1 = C1_HIGH;   cp1 = CP1_HIGH; c2 = C2_HIGH; cx1 = CX1_HIGH; cx2 = CX2_HIGH;
      gm1 = GM1_HIGH; gm2 = GM2_HIGH; go1 = GO1_HIGH; go2 = GO2_HIGH;
      density = NOISE_HIGH;
    end
    scale = trim_ratio(trim) / trim_ratio(3'(TRIM_REF));
    if (init) scale = scale * INIT_GM_RATIO;
    gm1 = gm1 * scale;
    gm2 = gm2 * scale;

    // input noise
    gauss = 0.0;
    if (NOISE_SEED != 0) begin
      noise_state = xorshift(noise_state);
      u1 = uniform(noise_state);
      noise_state = xorshift(noise_state);
      u2 = uniform(noise_state);
      gauss = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    end
    source = vin + density * $sqrt(1.0 / (2.0 * h)) * gauss;
    supply = vdd - VDD_NOM;

    if (!started) begin
      // The first edge takes the DC operating point of the inputs it sees (cubic terms left out).
      det = go1 * (gm2 + go2) + gm1 * gm2;
      x1 = ((gm2 + go2) * G_VDD1 - gm1 * G_VDD2) * supply / det;
      x2 = (go1 * G_VDD2 + gm2 * G_VDD1) * supply / det;
      y = VOUT_OFFSET + BUF_GAIN * x2 + BUF_VDD * supply;
      started = 1'b1;
    end else begin
      dsource = source - source_last;
      dsupply = supply - supply_last;
      x2_last = x2;

      // OTA input differences and node currents
      e1 = -x2;       // VCM - VOUTF
      e2 = x1 - x2;   // V1 - VOUTF
      i1 = gm1 * ota(e1) - go1 * x1 + G_VDD1 * 0.5 * (supply + supply_last);
      i2 = gm2 * ota(e2) - go2 * x2 + G_VDD2 * 0.5 * (supply + supply_last);

      // charge from the input and supply steps
      q1 = c1 * dsource + C_VDD1 * dsupply;
      q2 = C_VDD2 * dsupply;

      // (C - h/2 J) dx = h i + q, where C holds the transcapacitances off its diagonal
      p11 = c1 + cp1 + 0.5 * h * go1;
      p12 = cx1 + 0.5 * h * gm1;
      p21 = cx2 - 0.5 * h * gm2;
      p22 = c2 + 0.5 * h * (gm2 + go2);
      r1 = h * i1 + q1;
      r2 = h * i2 + q2;
      det = p11 * p22 - p12 * p21;
      x1 = x1 + (r1 * p22 - p12 * r2) / det;
      x2 = x2 + (p11 * r2 - p21 * r1) / det;

      // buffer: one pole, trapezoidal
      target_last = VOUT_OFFSET + BUF_GAIN * x2_last + BUF_VDD * supply_last;
      target = VOUT_OFFSET + BUF_GAIN * x2 + BUF_VDD * supply;
      a = PI * BUF_POLE * h;
      y = ((1.0 - a) * y + a * (target_last + target)) / (1.0 + a);
    end

    source_last = source;
    supply_last = supply;
  end

endmodule
