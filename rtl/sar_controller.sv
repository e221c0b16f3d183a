// SAR controller

module sar_controller (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        COMP,
  input  logic        CAL,
  output logic        SAMPLE,
  output logic        COMPARE,
  output logic [31:0] DRVP,
  output logic [31:0] DRVN,
  output logic [11:0] CODE,
  output logic        VALID,
  output logic        SWAP,
  output logic [6:0]  TRIM,
  output logic        CAL_DONE,
  output logic        CAL_RANGE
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

  // Calibration, the sequence that hagstone/calibration.py follows bit for bit
  // CAL is read at the start of each conversion while the controller is idle, that is from reset
  // until CAL is first seen high. The calibration then takes 231 + 8192 conversions, 8.4 ms at
  // 1 MS/s, and VALID stays low for all of them. CAL is not read again until the next reset.
  // A conversion's state is the swap state it was sampled in, SWAP while its VALID would be high.
  //
  // Search, 7 steps of 33 conversions. Step k sets bit 6 - k of the offset-binary word
  // TRIM + 64, starting from 0, converts 33 times with it, and keeps the bit when at least 17 of
  // the 33 first decisions (decision 1, the code's top bit) are 1. The first step's word is 0.
  //
  // Sweep, 8192 conversions. Sweep conversion n runs with TRIM = floor(n / 64) - 64, so the word
  // steps from -64 to +63 and each word serves 32 conversions in each swap state.
  // D is the sum of the 10-bit codes of state 1 less those of state 0 over the sweep.
  //
  // End, with the last sweep conversion. The correction is floor((D + 512) / 1024) quarter LSB,
  // D / 1024 rounded to nearest with halves rounded up, clamped to -4 to +4. TRIM returns to the
  // searched word and CAL_DONE rises. CAL_RANGE rises with it where the correction was clamped or
  // the searched word is -64 or +63.
  //
  // CODE is four times the 10-bit decision code, less the correction in state 1, limited to 0 to
  // 4095. It loads in cycle 14 and holds until the next cycle 14. Reset clears TRIM, D, the
  // correction, CODE and both flags, so the correction is cleared until a calibration ends.
  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] SEARCH = 2'd1;
  localparam logic [1:0] SWEEP = 2'd2;
  localparam logic [1:0] DONE = 2'd3;
  localparam logic [5:0] STEP_LAST = 6'd32;
  localparam logic [5:0] MAJORITY = 6'd17;
  localparam logic [12:0] SWEEP_LAST = 13'd8191;
  localparam logic [6:0] WORD_START = 7'b1000000;
  localparam logic signed [12:0] LIMIT = 13'sd4;

  logic [1:0]         phase, phase_next;
  logic [12:0]        count, count_next;
  logic [5:0]         votes, votes_next, ones;
  logic [2:0]         index, index_next;
  logic [6:0]         word, word_next, step_word;
  logic [6:0]         trim_next;
  logic signed [22:0] difference, difference_next, raw;
  logic signed [12:0] rounded;
  logic signed [3:0]  correction, correction_next;
  logic               done_next, range_next, clamped;
  logic [11:0]        code_next;

  // Take the correction off a code of state 1, within the 12-bit range
  function automatic logic [11:0] corrected(input logic [9:0] at_decision, input logic at_swap,
                                            input logic signed [3:0] at_correction);
    logic signed [13:0] value;
    value = $signed({2'b00, at_decision, 2'b00});
    if (at_swap)
      value = value - {{10{at_correction[3]}}, at_correction};
    if (value < 14'sd0)
      corrected = 12'd0;
    else if (value > 14'sd4095)
      corrected = 12'd4095;
    else
      corrected = value[11:0];
  endfunction

  // Step the search and the sweep once a conversion, in cycle 14
  always_comb begin
    phase_next      = phase;
    count_next      = count;
    votes_next      = votes;
    index_next      = index;
    word_next       = word;
    trim_next       = TRIM;
    difference_next = difference;
    correction_next = correction;
    done_next       = CAL_DONE;
    range_next      = CAL_RANGE;
    code_next       = CODE;
    ones            = votes + {5'd0, decision[9]};
    step_word       = word;
    raw             = $signed({13'd0, decision});
    rounded         = '0;
    clamped         = 1'b0;

    // Start on CAL at the start of a conversion
    if (cycle == 4'd15 && phase == IDLE && CAL)
      phase_next = SEARCH;

    // Count the first decisions, then keep or clear the step's bit
    if (cycle == 4'd14 && phase == SEARCH) begin
      if (count[5:0] == STEP_LAST) begin
        if (ones < MAJORITY)
          step_word[index] = 1'b0;
        votes_next = '0;
        count_next = '0;
        if (index == 3'd0) begin
          phase_next = SWEEP;
          word_next  = step_word;
          trim_next  = 7'b1000000;
        end else begin
          step_word[index - 3'd1] = 1'b1;
          index_next = index - 3'd1;
          word_next  = step_word;
          trim_next  = {~step_word[6], step_word[5:0]};
        end
      end else begin
        votes_next = ones;
        count_next = count + 13'd1;
      end
    end

    // Sum the codes by state, step the trim, and end with the correction
    if (cycle == 4'd14 && phase == SWEEP) begin
      difference_next = swap ? difference + raw : difference - raw;
      if (count == SWEEP_LAST) begin
        rounded = 13'((difference_next + 23'sd512) >>> 10);
        if (rounded > LIMIT) begin
          correction_next = 4'sd4;
          clamped         = 1'b1;
        end else if (rounded < -LIMIT) begin
          correction_next = -4'sd4;
          clamped         = 1'b1;
        end else begin
          correction_next = rounded[3:0];
        end
        phase_next = DONE;
        trim_next  = {~word[6], word[5:0]};
        done_next  = 1'b1;
        range_next = clamped || word == 7'd0 || word == 7'd127;
      end else begin
        count_next = count + 13'd1;
        trim_next  = {~count_next[12], count_next[11:6]};
      end
    end

    // Load the code with decision 10
    // Decode both values of decision 10 ahead, since COMP arrives late in cycle 13.
    if (cycle == 4'd13)
      code_next = COMP ? corrected({decision[9:1], 1'b1}, swap, correction)
                       : corrected({decision[9:1], 1'b0}, swap, correction);

    if (!RST_N) begin
      phase_next      = IDLE;
      count_next      = '0;
      votes_next      = '0;
      index_next      = 3'd6;
      word_next       = WORD_START;
      trim_next       = '0;
      difference_next = '0;
      correction_next = '0;
      done_next       = 1'b0;
      range_next      = 1'b0;
      code_next       = '0;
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
    VALID        <= cycle_next == 4'd14 && (phase_next == IDLE || phase_next == DONE);
    {DRVP, DRVN} <= drive(cycle_next, swap_next, decision_next);
  end

  // Register the calibration and the code
  always_ff @(posedge CLK) begin
    phase      <= phase_next;
    count      <= count_next;
    votes      <= votes_next;
    index      <= index_next;
    word       <= word_next;
    difference <= difference_next;
    correction <= correction_next;
    TRIM       <= trim_next;
    CAL_DONE   <= done_next;
    CAL_RANGE  <= range_next;
    CODE       <= code_next;
  end

  assign SWAP = swap;

endmodule
