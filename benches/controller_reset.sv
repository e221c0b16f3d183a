// Controller reset test

`timescale 1ns / 1ps

module controller_reset;

  localparam real HALF_PERIOD = 31.25;
  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES = 34;
  localparam int OUTPUT_BITS = 93;
  localparam logic [31:0] DECISIONS = 32'hB5C3_9A61;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        COMP = 1'bx;
  logic        CAL = 1'bx;
  logic        SAMPLE, COMPARE, VALID, SWAP, CAL_DONE, CAL_RANGE;
  logic [31:0] DRVP, DRVN;
  logic [11:0] CODE;
  logic [6:0]  TRIM;

  sar_controller controller (.*);

  logic [OUTPUT_BITS - 1:0] outputs;
  logic [OUTPUT_BITS - 1:0] hold_state;
  logic [OUTPUT_BITS - 1:0] seen_unknown = '0;
  logic [OUTPUT_BITS - 1:0] seen_wrong = '0;
  logic [31:0] hold_word;
  logic [3:0] reset_levels = 4'bz01x;
  int unknown_bits = 0;
  int wrong_bits = 0;
  int checks_in_reset = 0;
  int checks_after_release = 0;
  int reset_edges = 0;
  int cycle = -1;

  // Check the correction with the outputs, since reset must clear it
  assign outputs = {controller.correction, CAL_DONE, CAL_RANGE, TRIM, SAMPLE, COMPARE, VALID, SWAP, CODE,
                    DRVP, DRVN};

  // Hold state of cycle 15 in swap state 0, with the drivers in the track pattern
  assign hold_state = {4'd0, 1'b0, 1'b0, 7'd0, 1'b0, 1'b0, 1'b0, 1'b0, 12'd0, hold_word, hold_word};

  always #(HALF_PERIOD) CLK = ~CLK;

  // Name an output bit by its place in outputs
  function automatic string output_name(input int index);
    if (index < 32) return $sformatf("DRVN[%0d]", index);
    if (index < 64) return $sformatf("DRVP[%0d]", index - 32);
    if (index < 76) return $sformatf("CODE[%0d]", index - 64);
    if (index == 76) return "SWAP";
    if (index == 77) return "VALID";
    if (index == 78) return "COMPARE";
    if (index == 79) return "SAMPLE";
    if (index < 87) return $sformatf("TRIM[%0d]", index - 80);
    if (index == 87) return "CAL_RANGE";
    if (index == 88) return "CAL_DONE";
    return $sformatf("correction[%0d]", index - 89);
  endfunction

  // Look at every output bit, and in reset hold it to the hold state
  task automatic check(input string phase, input logic in_reset);
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if ($isunknown(outputs[i]) && !seen_unknown[i]) begin
        seen_unknown[i] = 1'b1;
        unknown_bits++;
        $display("controller_reset: unknown %s at %0.2f ns, %s", output_name(i), $realtime, phase);
      end
      if (in_reset && !$isunknown(outputs[i]) && outputs[i] !== hold_state[i] && !seen_wrong[i]) begin
        seen_wrong[i] = 1'b1;
        wrong_bits++;
        $display("controller_reset: wrong %s at %0.2f ns, %s", output_name(i), $realtime, phase);
      end
    end
  endtask

  // Count reset edges and the cycles after release
  always @(posedge CLK) begin
    if (RST_N === 1'b0)
      reset_edges++;
    else
      cycle++;
  end

  // Check 10 ns after every edge from the first reset edge on
  always @(CLK) begin
    #10;
    if (reset_edges > 0) begin
      if (RST_N === 1'b0) begin
        check($sformatf("reset held, %0d edges in", reset_edges), 1'b1);
        checks_in_reset++;
      end else begin
        check($sformatf("cycle %0d after release", cycle), 1'b0);
        checks_after_release++;
      end
    end
  end

  // Drive COMP and CAL just after each falling edge
  // COMP is unknown, high or low in reset, unknown in the cycles whose decisions are
  // ignored, and a fixed pattern of ones and zeros where a decision is registered.
  // CAL takes the reset levels in turn and is high after release, so the search runs.
  always @(negedge CLK) begin
    #2;
    if (RST_N === 1'b0) begin
      COMP = reset_levels[reset_edges % 4];
      CAL  = reset_levels[(reset_edges + 1) % 4];
    end else if (cycle >= 0 && cycle % 16 >= 4 && cycle % 16 <= 13) begin
      COMP = DECISIONS[cycle % 32];
    end else begin
      COMP = 1'bx;
    end
  end

  // Hold reset from time zero, release it, and run two conversions
  initial begin
    if (!$value$plusargs("hold_word=%h", hold_word)) begin
      $display("controller_reset: no +hold_word=WORD given");
      $finish(0);
    end
    repeat (RESET_CYCLES) @(posedge CLK);
    @(negedge CLK);
    #1;
    RST_N = 1'b1;
    CAL = 1'b1;
    repeat (RUN_CYCLES) @(posedge CLK);
    #20;
    $display("controller_reset: checked %0d output bits at %0d points in reset and %0d after release",
             OUTPUT_BITS, checks_in_reset, checks_after_release);
    $display("controller_reset: counted %0d unknown output bits", unknown_bits);
    $display("controller_reset: counted %0d output bits off the hold state in reset", wrong_bits);
    $display("controller_reset: end of test");
    $finish(0);
  end

endmodule
