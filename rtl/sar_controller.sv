// SAR controller

module sar_controller (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        COMP,
  output logic        SAMPLE,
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

  logic [3:0]  cycle;
  logic        swap;
  logic [9:0]  decision;

  logic [15:0] start;
  logic [15:0] msb_p, msb_n;
  logic [15:0] lower_p, lower_n;
  logic        moving;
  logic        msb_decision, unit_decision;
  logic [3:0]  vref_unit;

  // Count cycles, store decisions, rotate the swap state
  // Reset parks the controller in cycle 15 so that the next edge starts a conversion.
  always_ff @(posedge CLK) begin
    if (!RST_N) begin
      cycle    <= 4'd15;
      swap     <= 1'b0;
      decision <= '0;
    end else begin
      cycle <= cycle + 4'd1;
      if (cycle >= 4'd4 && cycle <= 4'd13)
        decision[4'd13 - cycle] <= COMP;
      if (cycle == 4'd14)
        swap <= ~swap;
    end
  end

  // Decode the start pattern
  assign start     = swap ? ~START_STATE0 : START_STATE0;
  assign moving    = cycle >= 4'd5 && cycle <= 4'd14;
  assign vref_unit = swap ? UNIT_D : UNIT_U;

  // Pick out the decisions of weights 256 and 1
  // Icarus handles a constant select inside always_comb poorly, so take them here.
  assign msb_decision  = decision[9];
  assign unit_decision = decision[1];

  // Apply the moves of the decisions made so far
  // Decision j sits in decision[10 - j] and is applied from cycle j + 4.
  always_comb begin
    msb_p   = start;
    msb_n   = start;
    lower_p = start;
    lower_n = start;

    if (moving) begin
      // Move the MSB set
      msb_p = {16{~msb_decision}};
      msb_n = {16{msb_decision}};

      // Move the half pairs of weights 128 to 2
      for (int j = 2; j <= 8; j++) begin
        if (cycle >= 4'(j + 4)) begin
          lower_p[HALF_A + j - 2] = ~decision[10 - j];
          lower_p[HALF_B + j - 2] = ~decision[10 - j];
          lower_n[HALF_A + j - 2] = decision[10 - j];
          lower_n[HALF_B + j - 2] = decision[10 - j];
        end
      end

      // Drop the VREF unit on the higher side
      if (cycle >= 4'd13) begin
        lower_p[vref_unit] = ~unit_decision;
        lower_n[vref_unit] = unit_decision;
      end
    end
  end

  // Map the MSB and lower roles onto the copy and lower sets
  assign DRVP = swap ? {msb_p, lower_p} : {lower_p, msb_p};
  assign DRVN = swap ? {msb_n, lower_n} : {lower_n, msb_n};

  // Decode the status outputs
  assign SAMPLE = cycle <= 4'd3;
  assign VALID  = cycle == 4'd14;
  assign CODE   = decision;
  assign SWAP   = swap;

endmodule
