// SAR controller

module sar_controller (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        COMP,
  output logic        SAMPLE,
  output logic        COMPARE,
  output logic [31:0] DRVP,
  output logic [31:0] DRVN,
  output logic [9:0]  CODE,
  output logic        VALID,
  output logic        SWAP
);

  // Piece indices within one set
  localparam int HALF_A = 0;
  localparam int HALF_B = 7;
  localparam logic [3:0] UNIT_U = 4'd14;
  localparam logic [3:0] UNIT_D = 4'd15;

  // Start a halves and u at VREF in state 0, b halves and d in state 1
  localparam logic [15:0] START_STATE0 = 16'h407F;

  logic [3:0]  cycle, cycle_next;
  logic        swap, swap_next;
  logic [9:0]  decision, decision_next;

  // Decode the drive pattern of a cycle from the state it starts with
  // Decision j sits in decision[10 - j] and is applied from cycle j + 4.
  function automatic logic [63:0] drive(input logic [3:0] at_cycle, input logic at_swap,
                                        input logic [9:0] at_decision);
    logic [15:0] start, msb_p, msb_n, lower_p, lower_n;
    logic        moving;
    logic [3:0]  vref_unit;

    start     = at_swap ? ~START_STATE0 : START_STATE0;
    moving    = at_cycle >= 4'd5 && at_cycle <= 4'd14;
    vref_unit = at_swap ? UNIT_D : UNIT_U;

    msb_p   = start;
    msb_n   = msb_p;
    lower_p = start;
    lower_n = start;

    if (moving) begin
      // Move the MSB set
      msb_p = {16{~at_decision[9]}};
      msb_n = {16{at_decision[9]}};

      // Move the half pairs of weights 128 to 2
      for (int j = 2; j <= 8; j++) begin
        if (at_cycle >= 4'(j + 4)) begin
          lower_p[HALF_A + j - 2] = ~at_decision[10 - j];
          lower_p[HALF_B + j - 2] = ~at_decision[10 - j];
          lower_n[HALF_A + j - 2] = at_decision[10 - j];
          lower_n[HALF_B + j - 2] = at_decision[10 - j];
        end
      end

      // Drop the VREF unit on the higher side
      if (at_cycle >= 4'd13) begin
        lower_p[vref_unit] = ~at_decision[1];
        lower_n[vref_unit] = at_decision[1];
      end
    end

    // Map the MSB and lower roles onto the copy and lower sets
    drive = at_swap ? {msb_p, lower_p, msb_n, lower_n} : {lower_p, msb_p, lower_n, msb_n};
  endfunction

  // Step the cycle, store the decision, rotate the swap state
  // Reset parks the controller in cycle 15 so that the next edge starts a conversion.
  always_comb begin
    cycle_next    = cycle + 4'd1;
    swap_next     = swap;
    decision_next = decision;
    if (cycle >= 4'd4 && cycle <= 4'd13)
      decision_next[4'd13 - cycle] = COMP;
    if (cycle == 4'd14)
      swap_next = ~swap;
    if (!RST_N) begin
      cycle_next    = 4'd15;
      swap_next     = 1'b0;
      decision_next = '0;
    end
  end

  // Register the state and every output of the next cycle
  // No decode of the counter reaches a port, so no glitch reaches a switch or a driver.
  always_ff @(posedge CLK) begin
    cycle        <= cycle_next;
    swap         <= swap_next;
    decision     <= decision_next;
    SAMPLE       <= cycle_next <= 4'd3;
    COMPARE      <= cycle_next >= 4'd4 && cycle_next <= 4'd13;
    VALID        <= cycle_next == 4'd14;
    {DRVP, DRVN} <= drive(cycle_next, swap_next, decision_next);
  end

  assign CODE = decision;
  assign SWAP = swap;

endmodule
