// Controller bench around a converter model

`timescale 1ns / 1ps

module converter_model (
  input  logic        CLK,
  input  logic        SAMPLE,
  input  logic        COMPARE,
  input  logic [31:0] DRVP,
  input  logic [31:0] DRVN,
  input  real         vin,
  output logic        COMP
);

  // Set by the bench's load task
  real vref = 1.0;
  real vcm = 0.5;
  real parasitic_p = 0.0;
  real parasitic_n = 0.0;
  real piece_p [0:31];
  real piece_n [0:31];

  real         held_vin;
  logic [31:0] held_p, held_n;
  logic        held_valid = 1'b0;
  real         plate_p, plate_n;

  // Hold the lift pieces at VSS in track, as the core's gated drivers do
  logic [31:0] lift_mask = 32'h0;
  initial void'($value$plusargs("lift_mask=%h", lift_mask));

  // Record input and drivers while tracking
  // This runs before the edge's own updates, so the last record is the one just before the switches open.
  // The plates were sampled with the lift pieces low, so their rise counts as a move after sampling.
  always @(posedge CLK) begin
    if (SAMPLE === 1'b1) begin
      held_vin   = vin;
      held_p     = DRVP & ~lift_mask;
      held_n     = DRVN & ~lift_mask;
      held_valid = 1'b1;
    end
  end

  // Sum the charge moved on one side since sampling
  function automatic real moved_charge(input logic [31:0] drive, input logic [31:0] held, input int side);
    real sum;
    sum = 0.0;
    for (int k = 0; k < 32; k++)
      sum += (side == 0 ? piece_p[k] : piece_n[k]) * (real'(drive[k]) - real'(held[k]));
    return sum;
  endfunction

  // Sum one side's top-plate capacitance
  function automatic real total(input int side);
    real sum;
    sum = side == 0 ? parasitic_p : parasitic_n;
    for (int k = 0; k < 32; k++)
      sum += side == 0 ? piece_p[k] : piece_n[k];
    return sum;
  endfunction

  // Fire the comparator on the falling edge while it is enabled
  // Held in reset, the comparator leaves the latch with its last decision.
  always @(negedge CLK) begin
    if (COMPARE === 1'b1 && SAMPLE === 1'b0 && held_valid && !$isunknown({DRVP, DRVN, held_p, held_n})) begin
      plate_p = vcm + held_vin / 2.0 + vref * moved_charge(DRVP, held_p, 0) / total(0);
      plate_n = vcm - held_vin / 2.0 + vref * moved_charge(DRVN, held_n, 1) / total(1);
      COMP <= plate_p - plate_n > 0.0;
    end else if (COMPARE !== 1'b0) begin
      COMP <= 1'bx;
    end
  end

endmodule

module controller_bench;

  localparam real HALF_PERIOD = 31.25;
  localparam int MAX_LINES = 1024;
  localparam int BIT_CYCLES = 11;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        CAL = 1'b0;
  logic        COMP;
  logic        SAMPLE, COMPARE, VALID, SWAP, CAL_DONE, CAL_RANGE;
  logic [31:0] DRVP, DRVN;
  logic [11:0] CODE;
  logic [6:0]  TRIM;
  real         vin = 0.0;

  sar_controller controller (.*);
  converter_model converter (.CLK, .SAMPLE, .COMPARE, .DRVP, .DRVN, .vin, .COMP);

  // Stimulus from the command bench
  // The words of cycles 4 to 14 of each line follow the model's decisions for its code.
  logic [31:0] track_word [0:1];
  logic [31:0] line_drvp [0:1][0:MAX_LINES - 1][0:BIT_CYCLES - 1];
  logic [31:0] line_drvn [0:1][0:MAX_LINES - 1][0:BIT_CYCLES - 1];
  real         line_vin [0:MAX_LINES - 1];
  int          line_code [0:1][0:MAX_LINES - 1];
  int          lines, main_lines, resets;
  int          line = 0;

  // Reference timing and tallies
  logic [3:0]  expected_cycle;
  logic        expected_swap;
  logic        known = 1'b0;
  int          misses = 0;
  int          cycles_checked = 0;
  int          track_words_checked = 0;
  int          bit_words_checked = 0;
  int          checked [0:1];
  int          resets_done = 0;

  always #(HALF_PERIOD) CLK = ~CLK;

  // Count and print a miss
  task automatic miss(input string what);
    misses++;
    $display("controller_bench: miss at %0.2f ns, cycle %0d, swap %0d: %s",
             $realtime, expected_cycle, expected_swap, what);
  endtask

  // Print the tallies and stop
  task automatic finish_bench;
    $display("controller_bench: checked %0d conversions in swap state 0", checked[0]);
    $display("controller_bench: checked %0d conversions in swap state 1", checked[1]);
    $display("controller_bench: checked %0d resets in the middle of a conversion", resets_done);
    $display("controller_bench: checked %0d cycles", cycles_checked);
    $display("controller_bench: checked %0d driver word pairs in track and %0d in bit cycles",
             track_words_checked, bit_words_checked);
    $display("controller_bench: counted %0d misses", misses);
    $display("controller_bench: end of bench");
    $finish(0);
  endtask

  // Skip a comment line
  // Read it into a vector, since Icarus 12 refuses a string here.
  task automatic skip_line(input int file);
    logic [8 * 256 - 1:0] text;
    void'($fgets(text, file));
  endtask

  // Read the stimulus file
  task automatic load(input string path);
    int file, count, code_0, code_1;
    real value_p, value_n;
    logic [31:0] value;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("controller_bench: cannot open %s", path);
      $finish(0);
    end

    skip_line(file);
    skip_line(file);
    count = $fscanf(file, "%f %f %f\n", converter.vref, converter.parasitic_p, converter.parasitic_n);
    skip_line(file);
    count += $fscanf(file, "%h %h\n", track_word[0], track_word[1]);
    skip_line(file);
    for (int k = 0; k < 32; k++) begin
      count += $fscanf(file, "%f %f\n", value_p, value_n);
      converter.piece_p[k] = value_p;
      converter.piece_n[k] = value_n;
    end
    skip_line(file);
    count += $fscanf(file, "%d %d %d\n", main_lines, resets, lines);
    if (count != 3 + 2 + 2 * 32 + 3 || lines > MAX_LINES || main_lines > lines) begin
      $display("controller_bench: cannot read the head of %s", path);
      $finish(0);
    end

    skip_line(file);
    for (int i = 0; i < lines; i++) begin
      count = $fscanf(file, "%f %d %d", value_p, code_0, code_1);
      line_vin[i] = value_p;
      line_code[0][i] = code_0;
      line_code[1][i] = code_1;

      // Read DRVP then DRVN of cycles 4 to 14, state 0 first
      for (int state = 0; state < 2; state++) begin
        for (int k = 0; k < BIT_CYCLES; k++) begin
          count += $fscanf(file, "%h", value);
          line_drvp[state][i][k] = value;
        end
        for (int k = 0; k < BIT_CYCLES; k++) begin
          count += $fscanf(file, "%h", value);
          line_drvn[state][i][k] = value;
        end
      end
      if (count != 3 + 4 * BIT_CYCLES) begin
        $display("controller_bench: cannot read input line %0d of %s", i, path);
        $finish(0);
      end
    end
    $fclose(file);
    $display("controller_bench: loaded 32 pieces a side and %0d inputs from %s", lines, path);
  endtask

  // Follow the controller's cycle and swap state
  always @(posedge CLK) begin
    if (RST_N === 1'b0) begin
      expected_cycle <= 4'd15;
      expected_swap  <= 1'b0;
      known          <= 1'b1;
    end else if (known) begin
      expected_cycle <= expected_cycle + 4'd1;
      if (expected_cycle == 4'd14)
        expected_swap <= ~expected_swap;
    end
  end

  // Check the outputs in the middle of every cycle
  always @(negedge CLK) begin
    if (known) begin
      cycles_checked++;
      if (SAMPLE !== (expected_cycle <= 4'd3))
        miss($sformatf("SAMPLE %b", SAMPLE));
      if (COMPARE !== (expected_cycle >= 4'd4 && expected_cycle <= 4'd13))
        miss($sformatf("COMPARE %b", COMPARE));
      if (VALID !== (expected_cycle == 4'd14))
        miss($sformatf("VALID %b", VALID));
      if (SWAP !== expected_swap)
        miss($sformatf("SWAP %b", SWAP));

      // Hold the calibration outputs at reset, since CAL stays low
      if (TRIM !== 7'd0 || CAL_DONE !== 1'b0 || CAL_RANGE !== 1'b0)
        miss($sformatf("TRIM %b, CAL_DONE %b, CAL_RANGE %b with CAL low", TRIM, CAL_DONE, CAL_RANGE));

      // Check the track pattern from the rotate cycle to the last track cycle
      if (expected_cycle == 4'd15 || expected_cycle <= 4'd3) begin
        if (DRVP !== track_word[expected_swap])
          miss($sformatf("DRVP %h, expected track word %h", DRVP, track_word[expected_swap]));
        if (DRVN !== track_word[expected_swap])
          miss($sformatf("DRVN %h, expected track word %h", DRVN, track_word[expected_swap]));
        track_words_checked++;
      end

      // Check the model's words of this line's code in every bit cycle
      if (expected_cycle >= 4'd4 && expected_cycle <= 4'd14) begin
        if (line >= lines) begin
          miss("the stimulus ran out");
          finish_bench();
        end
        if (DRVP !== line_drvp[expected_swap][line][expected_cycle - 4'd4])
          miss($sformatf("DRVP %h, expected %h for input %.6f V (line %0d)",
                         DRVP, line_drvp[expected_swap][line][expected_cycle - 4'd4], line_vin[line], line));
        if (DRVN !== line_drvn[expected_swap][line][expected_cycle - 4'd4])
          miss($sformatf("DRVN %h, expected %h for input %.6f V (line %0d)",
                         DRVN, line_drvn[expected_swap][line][expected_cycle - 4'd4], line_vin[line], line));
        bit_words_checked++;
      end

      // Hold each code to the model's and load the next input
      // With no calibration the 12-bit code is the decision code followed by two zero bits.
      if (expected_cycle == 4'd14) begin
        if (line >= lines) begin
          miss("the stimulus ran out");
          finish_bench();
        end
        if (CODE !== {10'(line_code[expected_swap][line]), 2'b00})
          miss($sformatf("CODE %0d, expected %0d x 4 for input %.6f V (line %0d)",
                         CODE, line_code[expected_swap][line], line_vin[line], line));
        checked[expected_swap]++;
        line++;
        if (line < lines)
          vin = line_vin[line];
      end
    end
  end

  // Step to just after a falling edge, once the checks have run
  task automatic next_cycle;
    @(negedge CLK);
    #1;
  endtask

  // Wait for the next checked conversion
  task automatic wait_conversion;
    int target;
    target = checked[0] + checked[1] + 1;
    while (checked[0] + checked[1] < target)
      next_cycle();
  endtask

  string path;
  int hold;

  initial begin
    if (!$value$plusargs("stimulus=%s", path)) begin
      $display("controller_bench: no +stimulus=FILE given");
      $finish(0);
    end
    load(path);
    vin = line_vin[0];
    checked[0] = 0;
    checked[1] = 0;

    // Hold reset from time zero, then run the main conversions
    repeat (4) next_cycle();
    RST_N = 1'b1;
    while (checked[0] + checked[1] < main_lines)
      next_cycle();
    $display("controller_bench: %0d conversions done, %0d misses so far", main_lines, misses);

    // Reset in every cycle of both swap states
    // Each release is followed by at least one whole conversion, which must be right.
    for (int event_index = 0; event_index < resets; event_index++) begin
      wait_conversion();
      while (!(expected_cycle == 4'(event_index % 16) && expected_swap == 1'((event_index / 16) % 2)))
        next_cycle();
      hold = 1 + event_index % 3;
      RST_N = 1'b0;
      repeat (hold) next_cycle();
      RST_N = 1'b1;
      resets_done++;
    end
    wait_conversion();
    wait_conversion();
    $display("controller_bench: %0d resets done, %0d misses so far", resets_done, misses);

    finish_bench();
  end

endmodule
