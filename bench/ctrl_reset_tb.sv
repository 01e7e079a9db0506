`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam int INIT_CYCLES   = 400;
  localparam int SETTLE_CYCLES = 256;
  localparam int PERIOD        = 100;     // 10 MHz

  // RST_N is low from time zero, as under the chip's power-on reset.
  logic       CLK       = 1'b0;
  logic       RST_N     = 1'b0;
  logic       RANGE_REQ = 1'bx;
  logic [2:0] TRIM_CODE = 3'bxxx;
  logic       TRIM_LOAD = 1'bx;
  logic       READY;
  logic       RANGE;
  logic [2:0] TRIM;
  logic       INIT;

  renpilot_ctrl #(
    .INIT_CYCLES  (INIT_CYCLES),
    .SETTLE_CYCLES(SETTLE_CYCLES)
  ) dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  int unknown = 0;

  task automatic count_unknown(input string phase);
    if (^READY === 1'bx) begin unknown++; $display("READY unknown: %s, %0d ns", phase, $time); end
    if (^RANGE === 1'bx) begin unknown++; $display("RANGE unknown: %s, %0d ns", phase, $time); end
    if (^TRIM === 1'bx)  begin unknown++; $display("TRIM unknown: %s, %0d ns", phase, $time); end
    if (^INIT === 1'bx)  begin unknown++; $display("INIT unknown: %s, %0d ns", phase, $time); end
  endtask

  task automatic clock(input int cycles, input string phase);
    repeat (cycles) begin
      @(posedge CLK);
      #2 count_unknown(phase);
    end
  endtask

  initial begin
    for (int round = 0; round < 2; round++) begin
      // the second round asserts reset mid-cycle, after a whole start-up
      if (round > 0) begin
        RANGE_REQ = 1'bx;
        TRIM_CODE = 3'bxxx;
        TRIM_LOAD = 1'bx;
        #30 RST_N = 1'b0;
        #1 count_unknown("reset asserted, before a clock edge");
      end

      clock(4, "reset held, inputs unknown");

      RANGE_REQ = 1'(round);
      TRIM_CODE = 3'd1 + 3'(round);
      TRIM_LOAD = 1'b0;
      clock(4, "reset held, inputs known");

      RST_N = 1'b1;
      clock(INIT_CYCLES + SETTLE_CYCLES + 20, "after release");
    end

    $display("reset_unknown = %0d", unknown);
    $finish(0);
  end

endmodule
