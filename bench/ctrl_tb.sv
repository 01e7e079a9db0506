`timescale 1ns / 1ps

module ctrl_tb;
  `include "renpilot_params.svh"
  `include "renpilot_model_params.svh"

  localparam int INIT_CYCLES     = 400;
  localparam int SETTLE_CYCLES   = 256;
  localparam logic [2:0] TRIM_RESET = 3'd4;
  localparam int PERIOD          = 100;     // 10 MHz
  localparam int SYNC_SLACK      = 6;       // synchroniser and edge detector, in cycles
  localparam int CODE_HOLD       = 4;       // TRIM_CODE held from the rise of TRIM_LOAD
  localparam int RANDOM_REQUESTS = 200;
  localparam int CYCLE_LIMIT     = 200000;
  localparam int SEED            = 20250;

  // model and pilot
  localparam real PI              = 3.14159265358979323846;
  localparam int  RAMP_STEPS      = 200;       // 1 us supply ramp, over before RST_N is released
  localparam real PILOT           = 25e-3;     // 50 mVpp
  localparam real PILOT_HIGH      = 1e6;
  localparam real PILOT_LOW       = 250e3;
  localparam int  PILOT_PERIODS   = 2;
  localparam int  RECHECK_STEPS   = 20000;     // 100 us
  localparam real PILOT_FLOOR     = 5e-3;      // Vpp, a tenth of the pilot
  localparam int  MODEL_STEP_LIMIT = 1_000_000;
  // Pilot change allowed from a READY rise to 100 us later. The correct controller leaves under
  // 0.001 dB with the typical parameters, and a READY 12.8 us early about 0.03 dB.
  localparam real SETTLED_DB      = 1.0;

  logic       CLK       = 1'b0;
  logic       RST_N     = 1'b1;
  logic       RANGE_REQ = 1'b0;
  logic [2:0] TRIM_CODE = 3'd0;
  logic       TRIM_LOAD = 1'b0;
  logic       READY;
  logic       RANGE;
  logic [2:0] TRIM;
  logic       INIT;

  renpilot_ctrl #(
    .INIT_CYCLES  (INIT_CYCLES),
    .SETTLE_CYCLES(SETTLE_CYCLES),
    .TRIM_RESET   (TRIM_RESET)
  ) dut (.*);

  logic step_clk = 1'b0;
  bit   model_on = 1'b1;
  real  vin = VCM;
  real  vdd = 0.0;
  real  vout, v1, voutf;

  renpilot_model #(`RENPILOT_MODEL_PARAMS, .NOISE_SEED(0)) model (
    .clk(step_clk), .vin(vin), .vdd(vdd), .range(RANGE), .trim(TRIM), .init(INIT),
    .vout(vout), .v1(v1), .voutf(voutf)
  );

  always #(PERIOD / 2) CLK = ~CLK;

  // FAILURE COUNT
  int failures = 0;
  bit finished = 1'b0;
  int cycle    = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0d ns, cycle %0d: %s", $time, cycle, what);
  endtask

  task automatic finish_bench;
    if (!finished) begin
      finished = 1'b1;
      $display("failures = %0d", failures);
      $finish(0);
    end
  endtask

  // MONITOR STATE
  // Cycles are counted on the falling edge, half a period after the outputs are registered.
  bit         started = 1'b0;
  bit         in_reset = 1'b0;
  int         release_c = 0;
  int         init_until = 0;          // INIT must stay high before this cycle
  int         settle_until = 0;        // READY must stay low before this cycle
  int         quiet_since = 0;         // last request or reset release
  logic [5:1] request_history = '0;    // RANGE_REQ of the last five cycles
  logic [2:0] latest_code = TRIM_RESET;
  logic [2:0] previous_code = TRIM_RESET;
  bit         load_open = 1'b0;
  int         load_c = 0;
  int         range_request_c = 0;
  int         range_wait = 0;
  int         trim_wait = 0;

  logic       last_ready = 1'b0, last_range = 1'b0, last_init = 1'b1, last_load = 1'b0;
  logic       last_request = 1'b0;
  logic [2:0] last_trim = TRIM_RESET;

  // event records for the directed checks
  int init_rise_c = 0, init_fall_c = 0, ready_rise_c = 0, ready_fall_c = 0;
  int range_change_c = 0, trim_change_c = 0;
  int range_changes = 0, trim_changes = 0, init_falls = 0;

  // A check counts once for every run of cycles in which it is violated.
  bit violated [16];

  task automatic check(input int id, input bit bad, input string what);
    if (bad && !violated[id]) fail(what);
    violated[id] = bad;
  endtask

  function automatic int later(input int a, input int b);
    return a > b ? a : b;
  endfunction

  // MONITOR
  always @(negedge CLK) begin
    cycle++;

    if (!RST_N) begin
      in_reset = 1'b1;
      check(0, READY !== 1'b0 || INIT !== 1'b1 || RANGE !== 1'b0 || TRIM !== TRIM_RESET,
            "outputs away from their reset values while RST_N is low");
      latest_code = TRIM_RESET;
      previous_code = TRIM_RESET;
      load_open = 1'b0;
      range_wait = 0;
      trim_wait = 0;
    end else if (started) begin
      if (in_reset) begin
        in_reset = 1'b0;
        release_c = cycle;
        init_until = cycle + INIT_CYCLES;
        settle_until = 0;
        quiet_since = cycle;
        if (model_on && vdd != VDD_NOM) fail("supply ramp not over at reset release");
      end

      // Icarus 13 gives a wrong $isunknown of a concatenation passed to a task, so a reduction is used.
      check(1, ^{READY, RANGE, TRIM, INIT} === 1'bx, "an output is X or Z after reset");

      // output changes against the rules
      if (RANGE !== last_range) begin
        range_change_c = cycle;
        range_changes++;
        if (cycle < init_until || cycle < settle_until)
          fail("RANGE changed before the running INIT or settling interval ended");
        if ((RANGE === 1'b1 && request_history === '0) || (RANGE === 1'b0 && request_history === '1))
          fail("RANGE changed to a value that RANGE_REQ has not held in the last five cycles");
      end

      if (TRIM !== last_trim) begin
        trim_change_c = cycle;
        trim_changes++;
        if (cycle < init_until || cycle < settle_until)
          fail("TRIM changed before the running INIT or settling interval ended");
        if (!load_open)
          fail("TRIM changed without a TRIM load");
        else if (TRIM !== latest_code && !(TRIM === previous_code && cycle - load_c < SYNC_SLACK))
          fail($sformatf("TRIM took code %0d, the last load was %0d", TRIM, latest_code));
      end

      if (INIT && !last_init) begin
        init_rise_c = cycle;
        if (!load_open) fail("INIT rose without a TRIM load");
      end

      if (!INIT && last_init) begin
        init_fall_c = cycle;
        init_falls++;
      end

      if (READY && !last_ready) ready_rise_c = cycle;
      if (!READY && last_ready) ready_fall_c = cycle;

      // intervals the changes start
      if (TRIM !== last_trim || (INIT && !last_init)) begin
        init_until = cycle + INIT_CYCLES;
        load_open = (TRIM !== latest_code);
      end
      if (RANGE !== last_range || TRIM !== last_trim)
        settle_until = later(settle_until, cycle + SETTLE_CYCLES);
      if (!INIT && last_init)
        settle_until = later(settle_until, cycle + SETTLE_CYCLES);

      check(2, READY && INIT, "READY high while INIT is high");
      check(3, !INIT && cycle < init_until,
            "INIT low within INIT_CYCLES of reset release or a TRIM change");
      check(4, READY && cycle < settle_until,
            "READY high within SETTLE_CYCLES of INIT falling or a RANGE or TRIM change");

      // requests that wait too long
      range_wait = (RANGE !== RANGE_REQ && RANGE_REQ === last_request) ? range_wait + 1 : 0;
      trim_wait = (load_open && TRIM !== latest_code) ? trim_wait + 1 : 0;
      check(5, range_wait > INIT_CYCLES + SYNC_SLACK,
            "a RANGE request was not applied when the running interval ended");
      check(6, trim_wait > INIT_CYCLES + SYNC_SLACK,
            "a TRIM load was not applied when the running interval ended");
      check(7, cycle - quiet_since > 2 * INIT_CYCLES + SETTLE_CYCLES + 2 * SYNC_SLACK && (!READY || INIT),
            "READY low or INIT high long after the last request");

      // requests seen this cycle take effect from the next one
      if (TRIM_LOAD && !last_load) begin
        previous_code = latest_code;
        latest_code = TRIM_CODE;
        load_c = cycle;
        load_open = 1'b1;
        trim_wait = 0;
        quiet_since = cycle;
      end
      if (RANGE_REQ !== last_request) begin
        range_request_c = cycle;
        quiet_since = cycle;
      end
    end

    request_history = {request_history[4:1], RANGE_REQ};
    last_ready = READY;
    last_range = RANGE;
    last_trim = TRIM;
    last_init = INIT;
    last_load = TRIM_LOAD;
    last_request = RANGE_REQ;

    if (cycle > CYCLE_LIMIT) begin
      fail("cycle limit reached before the end of the test");
      finish_bench();
    end
  end

  // ASYNCHRONOUS RESET AND REGISTERED OUTPUTS
  time last_edge = 0;

  always @(posedge CLK) last_edge = $time;

  always @(negedge RST_N) begin
    started = 1'b1;
    #1;
    if (READY !== 1'b0 || INIT !== 1'b1 || RANGE !== 1'b0 || TRIM !== TRIM_RESET)
      fail("outputs not reset at once when RST_N fell");
  end

  always @(READY or RANGE or TRIM or INIT)
    if (started && RST_N === 1'b1 && $time != last_edge)
      fail("an output changed away from a rising CLK edge");

  // PILOT AMPLITUDE
  // Quadrature sums against the pilot's own phase over whole periods, so that the DC level and
  // harmonics at VOUT drop out.
  int  window_left = 0;
  int  window_count = 0;
  real window_sin = 0.0, window_cos = 0.0;
  bit  window_bad = 1'b0;

  function automatic void open_window(input int steps);
    window_left = steps;
    window_count = 0;
    window_sin = 0.0;
    window_cos = 0.0;
    window_bad = 1'b0;
  endfunction

  function automatic void pilot_sample(input real value, input real angle);
    if (window_left > 0) begin
      if (value != value || value - value != 0.0) window_bad = 1'b1;
      else begin
        window_sin = window_sin + value * $sin(angle);
        window_cos = window_cos + value * $cos(angle);
      end
      window_count++;
      window_left--;
    end
  endfunction

  // Vpp of the pilot, or -1 when the window is short or held a NaN
  function automatic real window_vpp(input int steps);
    if (window_bad || window_left != 0 || window_count != steps) return -1.0;
    return 4.0 * $sqrt(window_sin * window_sin + window_cos * window_cos) / steps;
  endfunction

  function automatic real db_change(input real level, input real reference);
    return 20.0 * $log10(level / reference);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic test_pilot_measure;
    real angle, vpp, nan;
    nan = 0.0;
    nan = nan / nan;

    // 50 mVpp at 1 MHz with DC and a second harmonic
    open_window(400);
    for (int k = 0; k < 400; k++) begin
      angle = 2.0 * PI * k / 200;
      pilot_sample(VCM + 25e-3 * $sin(angle + 1.0) + 10e-3 * $sin(2.0 * angle), angle);
    end
    vpp = window_vpp(400);
    if (magnitude(vpp - 50e-3) > 1e-6)
      fail($sformatf("pilot measure: %.6f Vpp for a 50 mVpp sine", vpp));

    // a NaN sample
    open_window(400);
    for (int k = 0; k < 400; k++) pilot_sample(k == 123 ? nan : VCM, 2.0 * PI * k / 200);
    if (window_vpp(400) != -1.0) fail("pilot measure: a window with a NaN sample gave a value");

    // a short window
    open_window(400);
    for (int k = 0; k < 399; k++) pilot_sample(VCM, 2.0 * PI * k / 200);
    if (window_vpp(400) != -1.0) fail("pilot measure: a window one sample short gave a value");

    if (magnitude(db_change(0.1, 0.05) - 6.0206) > 1e-3)
      fail($sformatf("pilot measure: 0.1 V against 0.05 V gave %.4f dB", db_change(0.1, 0.05)));
    window_left = 0;
  endtask

  // MODEL STEPS
  // The step clock rises 1.25 ns into every 5 ns step, so its edges never meet a CLK edge or
  // an input change, and the model never samples the controller's outputs on the edge that
  // changes them. The model runs through the directed cases only. The random requests would
  // add about 1.3 million steps, so it is stopped before them and keeps its state.
  int         model_steps = 0;
  real        phase = 0.0;
  bit         pilot_busy = 1'b0;
  bit         pilot_disturbed = 1'b0;
  logic [8:0] pilot_held;

  task automatic model_step;
    model_steps++;
    check(8, vout != vout || vout - vout != 0.0, "model VOUT is NaN or infinite");
    pilot_sample(vout, phase);
    if (pilot_busy && {RANGE_REQ, TRIM_LOAD, RST_N, READY, RANGE, TRIM, INIT} !== pilot_held)
      pilot_disturbed = 1'b1;

    vdd = model_steps < RAMP_STEPS ? VDD_NOM * model_steps / RAMP_STEPS : VDD_NOM;
    phase = phase + 2.0 * PI * (RANGE_REQ ? PILOT_LOW : PILOT_HIGH) * STEP;
    if (phase > 2.0 * PI) phase = phase - 2.0 * PI;
    vin = VCM + PILOT * $sin(phase);

    if (model_steps >= MODEL_STEP_LIMIT) begin
      fail("model step limit reached before the end of the directed cases");
      model_on = 1'b0;
    end
  endtask

  initial begin
    #(STEP * 0.25e9);
    while (model_on) begin
      step_clk = 1'b1;
      #(STEP * 0.5e9);
      step_clk = 1'b0;
      model_step();
      #(STEP * 0.5e9);
    end
  end

  // SETTLED PILOT AT READY
  // READY must rise on a settled output only, so the pilot at VOUT over the two periods after
  // each rise is measured again 100 us later. wait_ready holds the drivers until it is done.
  int  pilot_checks = 0;
  int  model_ready_rises = 0;
  real pilot_worst_db = 0.0;

  task automatic check_settled_pilot;
    int  start, steps;
    real at_rise, at_recheck, change;
    pilot_busy = 1'b1;
    pilot_disturbed = 1'b0;
    pilot_held = {RANGE_REQ, TRIM_LOAD, RST_N, READY, RANGE, TRIM, INIT};
    model_ready_rises++;
    start = model_steps;
    steps = PILOT_PERIODS * $rtoi(1.0 / ((RANGE_REQ ? PILOT_LOW : PILOT_HIGH) * STEP) + 0.5);

    open_window(steps);
    wait (window_left == 0 || !model_on);
    at_rise = window_vpp(steps);
    wait (model_steps >= start + RECHECK_STEPS || !model_on);
    open_window(steps);
    wait (window_left == 0 || !model_on);
    at_recheck = window_vpp(steps);

    if (pilot_disturbed)
      fail("READY fell or a request came before the settled pilot check ended");
    else if (at_rise == -1.0 || at_recheck == -1.0)
      fail("pilot at VOUT not measured after a READY rise");
    else if (!(at_rise >= PILOT_FLOOR && at_recheck >= PILOT_FLOOR))
      fail($sformatf("pilot at VOUT %.2f mVpp at a READY rise and %.2f mVpp later, below %.0f mVpp",
                     1e3 * at_rise, 1e3 * at_recheck, 1e3 * PILOT_FLOOR));
    else begin
      change = db_change(at_rise, at_recheck);
      if (magnitude(change) > pilot_worst_db) pilot_worst_db = magnitude(change);
      if (magnitude(change) > SETTLED_DB)
        fail($sformatf("pilot at VOUT %.2f mVpp at a READY rise and %.2f mVpp 100 us later, %.2f dB apart",
                       1e3 * at_rise, 1e3 * at_recheck, change));
    end
    pilot_checks++;
    pilot_busy = 1'b0;
  endtask

  always @(posedge READY)
    if (model_on && started && RST_N === 1'b1) check_settled_pilot();

  task automatic stop_model;
    if (pilot_checks == 0 || pilot_checks != model_ready_rises)
      fail($sformatf("%0d settled pilot checks for %0d READY rises with the model running",
                     pilot_checks, model_ready_rises));
    $display("model: %0d steps, %0d settled pilot checks, largest change %.4f dB",
             model_steps, pilot_checks, pilot_worst_db);
    model_on = 1'b0;
  endtask

  // DRIVERS
  // Inputs change 2 ns after a rising edge.
  task automatic idle(input int cycles);
    repeat (cycles) @(posedge CLK);
    #2;
  endtask

  task automatic load_trim(input logic [2:0] code, input int high_cycles);
    TRIM_CODE = code;
    TRIM_LOAD = 1'b1;
    idle(high_cycles);
    TRIM_LOAD = 1'b0;
    if (high_cycles < CODE_HOLD) idle(CODE_HOLD - high_cycles);
    TRIM_CODE = code + 3'd3;    // a late sample takes the wrong code
    idle(2);
  endtask

  task automatic toggle_range;
    RANGE_REQ = ~RANGE_REQ;
  endtask

  task automatic power_up;
    idle(2);
    RST_N = 1'b0;
    idle(10);
    RST_N = 1'b1;
    idle(1);
  endtask

  task automatic wait_ready(input int after, input string what);
    int waited = 0;
    while (ready_rise_c <= after && waited < 2 * INIT_CYCLES + 2 * SETTLE_CYCLES + 4 * SYNC_SLACK) begin
      @(negedge CLK);
      waited++;
    end
    if (ready_rise_c <= after) fail({what, ": READY did not rise"});
    idle(1);
    if (pilot_busy) begin
      wait (!pilot_busy);
      idle(1);
    end
  endtask

  task automatic wait_init_fall(input int after, input string what);
    int waited = 0;
    while (init_fall_c <= after && waited < 2 * INIT_CYCLES + 4 * SYNC_SLACK) begin
      @(negedge CLK);
      waited++;
    end
    if (init_fall_c <= after) fail({what, ": INIT did not fall"});
    idle(1);
  endtask

  // DIRECTED CHECKS
  task automatic expect_between(input string what, input int value, input int low, input int high);
    if (value < low || value > high)
      fail($sformatf("%s: %0d cycles, expected %0d to %0d", what, value, low, high));
  endtask

  task automatic expect_outputs(input string what, input logic range, input logic [2:0] trim);
    if (RANGE !== range || TRIM !== trim || READY !== 1'b1 || INIT !== 1'b0)
      fail($sformatf("%s: RANGE %b TRIM %0d READY %b INIT %b, expected RANGE %b TRIM %0d ready",
                     what, RANGE, TRIM, READY, INIT, range, trim));
  endtask

  task automatic check_power_up;
    int start;
    start = cycle;
    power_up();
    wait_ready(start, "power-up");
    expect_between("INIT after reset release", init_fall_c - release_c, INIT_CYCLES, INIT_CYCLES + SYNC_SLACK);
    expect_between("READY after INIT at power-up", ready_rise_c - init_fall_c, SETTLE_CYCLES, SETTLE_CYCLES + 2);
    expect_outputs("power-up", 1'b0, TRIM_RESET);
  endtask

  task automatic check_trim_load;
    int start;
    start = cycle;
    load_trim(3'd6, 2);
    wait_ready(start, "TRIM load");
    expect_between("TRIM load to TRIM", trim_change_c - load_c, 1, SYNC_SLACK);
    expect_between("TRIM change to INIT rise", init_rise_c - trim_change_c, 0, 0);
    expect_between("INIT after a TRIM load", init_fall_c - trim_change_c, INIT_CYCLES, INIT_CYCLES + 2);
    expect_between("READY after INIT at a TRIM load", ready_rise_c - init_fall_c, SETTLE_CYCLES, SETTLE_CYCLES + 2);
    expect_outputs("TRIM load", 1'b0, 3'd6);
  endtask

  task automatic check_range_change(input logic range);
    int start;
    start = cycle;
    RANGE_REQ = range;
    wait_ready(start, "RANGE change");
    expect_between("RANGE_REQ to RANGE", range_change_c - range_request_c, 1, SYNC_SLACK);
    expect_between("RANGE change to READY fall", ready_fall_c - range_change_c, 0, 0);
    expect_between("READY after a RANGE change", ready_rise_c - range_change_c, SETTLE_CYCLES, SETTLE_CYCLES + 2);
    if (init_rise_c > start) fail("INIT rose at a RANGE change");
    expect_outputs("RANGE change", range, TRIM);
  endtask

  task automatic check_trim_during_power_up;
    int start;
    int changes;
    int falls;
    start = cycle;
    RST_N = 1'b0;
    idle(10);
    RST_N = 1'b1;
    idle(50);
    changes = trim_changes;
    falls = init_falls;
    load_trim(3'd1, 3);
    wait_ready(start, "TRIM load during power-up INIT");
    expect_between("TRIM changes", trim_changes - changes, 1, 1);
    expect_between("INIT at power-up before the load is taken", trim_change_c - release_c,
                   INIT_CYCLES, INIT_CYCLES + SYNC_SLACK);
    expect_between("INIT after the waiting load", init_fall_c - trim_change_c, INIT_CYCLES, INIT_CYCLES + 2);
    expect_between("INIT falls from reset release to READY", init_falls - falls, 1, 1);
    expect_outputs("TRIM load during power-up INIT", RANGE_REQ, 3'd1);
  endtask

  task automatic check_loads_during_init;
    int start;
    int changes;
    start = cycle;
    changes = trim_changes;
    load_trim(3'd2, 2);
    idle(100);
    load_trim(3'd5, 4);
    idle(100);
    load_trim(3'd7, 2);
    wait_ready(start, "TRIM loads during INIT");
    expect_between("TRIM changes for three loads, two during INIT", trim_changes - changes, 2, 2);
    expect_between("INIT after the last load", init_fall_c - trim_change_c, INIT_CYCLES, INIT_CYCLES + 2);
    expect_outputs("TRIM loads during INIT", RANGE_REQ, 3'd7);
  endtask

  task automatic check_range_during_settling;
    int start;
    int changes;
    start = cycle;
    load_trim(3'd3, 2);
    wait_init_fall(start, "RANGE request during settling");
    idle(50);
    toggle_range();
    wait_ready(start, "RANGE request during settling");
    expect_between("RANGE change after INIT fell", range_change_c - init_fall_c, SETTLE_CYCLES, SETTLE_CYCLES + 2);
    expect_between("READY after the waiting RANGE change", ready_rise_c - range_change_c,
                   SETTLE_CYCLES, SETTLE_CYCLES + 2);
    expect_outputs("RANGE request during settling", RANGE_REQ, 3'd3);

    // a request withdrawn before settling ends changes nothing
    start = cycle;
    load_trim(3'd4, 2);
    wait_init_fall(start, "withdrawn RANGE request");
    changes = range_changes;
    idle(20);
    toggle_range();
    idle(30);
    toggle_range();
    wait_ready(start, "withdrawn RANGE request");
    expect_between("RANGE changes for a withdrawn request", range_changes - changes, 0, 0);
    expect_between("READY after INIT with a withdrawn request", ready_rise_c - init_fall_c,
                   SETTLE_CYCLES, SETTLE_CYCLES + 2);
    expect_outputs("withdrawn RANGE request", RANGE_REQ, 3'd4);
  endtask

  task automatic check_close_requests;
    int start;
    for (int offset = -3; offset <= 3; offset++) begin
      start = cycle;
      fork
        begin
          if (offset > 0) idle(offset);
          load_trim(3'(offset + 3), 2);
        end
        begin
          if (offset < 0) idle(-offset);
          toggle_range();
        end
      join
      wait_ready(start, $sformatf("RANGE request and TRIM load %0d cycles apart", offset));
      expect_outputs($sformatf("RANGE request and TRIM load %0d cycles apart", offset),
                     RANGE_REQ, 3'(offset + 3));
    end
  endtask

  task automatic check_reset_during_settling;
    int start;
    start = cycle;
    load_trim(3'd6, 2);
    wait_init_fall(start, "reset during settling");
    idle(10);
    #30 RST_N = 1'b0;
    idle(5);
    RST_N = 1'b1;
    wait_ready(start, "reset during settling");
    expect_between("INIT after reset release", init_fall_c - release_c, INIT_CYCLES, INIT_CYCLES + SYNC_SLACK);
    expect_outputs("reset during settling", RANGE_REQ, TRIM_RESET);
  endtask

  // RANDOM REQUESTS
  task automatic random_requests;
    int seed;
    int kind;
    int gap;
    int delay;
    logic [2:0] code;
    seed = SEED;
    for (int request = 0; request < RANDOM_REQUESTS; request++) begin
      // Icarus 13 aborted with $random inside the fork below, so the draws come first.
      kind = $unsigned($random(seed)) % 5;
      code = 3'($random(seed));
      delay = $unsigned($random(seed)) % 6;
      case (kind)
        0, 1: load_trim(code, 2 + delay % 4);
        2: toggle_range();
        3: fork
             load_trim(code, 2);
             begin
               idle(delay);
               toggle_range();
             end
           join
        default: RANGE_REQ = 1'($random(seed));
      endcase
      case ($unsigned($random(seed)) % 3)
        0: gap = $unsigned($random(seed)) % 12;
        1: gap = $unsigned($random(seed)) % (INIT_CYCLES + SETTLE_CYCLES);
        default: gap = INIT_CYCLES + $unsigned($random(seed)) % (2 * SETTLE_CYCLES);
      endcase
      idle(gap + 1);
    end
    idle(INIT_CYCLES + SETTLE_CYCLES + 4 * SYNC_SLACK);
    expect_outputs("end of the random requests", RANGE_REQ, latest_code);
  endtask

  // SEQUENCE
  initial begin
    test_pilot_measure();
    check_power_up();
    check_trim_load();
    check_range_change(1'b1);
    check_range_change(1'b0);
    check_trim_during_power_up();
    check_loads_during_init();
    check_range_during_settling();
    check_close_requests();
    check_reset_during_settling();
    stop_model();
    random_requests();
    finish_bench();
  end

endmodule
