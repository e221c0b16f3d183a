// Calibration bench around a trimmed converter model

`timescale 1ns / 1ps

module trimmed_converter (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        SAMPLE,
  input  logic        COMPARE,
  input  logic        SWAP,
  input  logic [31:0] DRVP,
  input  logic [31:0] DRVN,
  input  logic [6:0]  TRIM,
  input  longint      vin,
  output logic        COMP
);

  // Set by the bench, in counts of 1/4096 LSB
  // Keep the weights and moved charge in 32-bit ints, which Icarus runs about twice as fast.
  int          weight_p [0:31];
  int          weight_n [0:31];
  longint      offset = 0;
  longint      planted = 0;
  longint      step = 0;
  longint      noise_scale = 0;
  logic [31:0] lift_mask = 32'h0;
  logic [31:0] seed = 32'h1;

  logic [31:0] state = 32'h1;
  longint      held_vin, seen, moved_p, moved_n;
  logic [31:0] last_p, last_n;
  logic        held_valid = 1'b0;

  // Record input and drivers while tracking
  // The plates were sampled with the lift pieces low, so their rise counts as a move after sampling.
  always @(posedge CLK) begin
    if (SAMPLE === 1'b1) begin
      held_vin   = vin;
      last_p     = DRVP & ~lift_mask;
      last_n     = DRVN & ~lift_mask;
      moved_p    = 0;
      moved_n    = 0;
      held_valid = 1'b1;
    end
  end

  // Sum the charge that one side's changed drivers move
  // Visit only the changed bits, since Icarus runs loops slowly.
  function automatic int moved(input logic [31:0] drive, input logic [31:0] last, input int side);
    logic [31:0] changed, lowest;
    int          sum;
    int          k;
    changed = drive ^ last;
    sum = 0;
    while (changed != 32'd0) begin
      lowest = changed & (~changed + 32'd1);
      k = $clog2(lowest);
      if (drive[k])
        sum += side == 0 ? weight_p[k] : weight_n[k];
      else
        sum -= side == 0 ? weight_p[k] : weight_n[k];
      changed = changed ^ lowest;
    end
    return sum;
  endfunction

  // Step the noise generator, xorshift32
  function automatic logic [31:0] next_state(input logic [31:0] value);
    value = value ^ (value << 13);
    value = value ^ (value >> 17);
    value = value ^ (value << 5);
    return value;
  endfunction

  // Sum the state's four bytes about their mean
  function automatic longint noise(input logic [31:0] value);
    return (longint'(value[7:0]) + longint'(value[15:8]) + longint'(value[23:16]) + longint'(value[31:24])
            - 510) * noise_scale;
  endfunction

  // Reseed in reset, and fire the comparator on the falling edge while it is enabled
  // A positive TRIM raises the difference that the comparator needs to decide 1.
  always @(negedge CLK) begin
    if (RST_N === 1'b0) begin
      state = seed;
    end else if (COMPARE === 1'b1 && SAMPLE === 1'b0 && held_valid && !$isunknown({DRVP, DRVN, last_p, last_n})
                 && !$isunknown(TRIM) && !$isunknown(SWAP)) begin
      state = next_state(state);
      moved_p += moved(DRVP, last_p, 0);
      moved_n += moved(DRVN, last_n, 1);
      last_p = DRVP;
      last_n = DRVN;
      seen = held_vin + moved_p - moved_n + offset + (SWAP ? planted : 64'sd0) + noise(state)
             - longint'($signed(TRIM)) * step;
      COMP <= seen > 0;
    end else if (COMPARE !== 1'b0) begin
      COMP <= 1'bx;
    end
  end

endmodule

module calibration_bench;

  localparam real HALF_PERIOD = 31.25;
  localparam int MAX_LINES = 65536;
  localparam int MAX_SCENARIOS = 8;
  localparam int RESET_CYCLES = 3;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        CAL = 1'b0;
  logic        COMP;
  logic        SAMPLE, COMPARE, VALID, SWAP, CAL_DONE, CAL_RANGE;
  logic [31:0] DRVP, DRVN;
  logic [11:0] CODE;
  logic [6:0]  TRIM;
  longint      vin = 0;

  sar_controller controller (.*);
  trimmed_converter converter (.CLK, .RST_N, .SAMPLE, .COMPARE, .SWAP, .DRVP, .DRVN, .TRIM, .vin, .COMP);

  // Stimulus from the command bench, a line a conversion
  logic [8 * 32 - 1:0] scenario_name [0:MAX_SCENARIOS - 1];
  longint scenario_offset [0:MAX_SCENARIOS - 1];
  longint scenario_planted [0:MAX_SCENARIOS - 1];
  longint scenario_seed [0:MAX_SCENARIOS - 1];
  int     scenario_end [0:MAX_SCENARIOS - 1];
  longint line_vin [0:MAX_LINES - 1];
  longint line_difference [0:MAX_LINES - 1];
  int     line_cal [0:MAX_LINES - 1];
  int     line_trim [0:MAX_LINES - 1];
  int     line_swap [0:MAX_LINES - 1];
  int     line_valid [0:MAX_LINES - 1];
  int     line_code [0:MAX_LINES - 1];
  int     line_done [0:MAX_LINES - 1];
  int     line_range [0:MAX_LINES - 1];
  int     line_correction [0:MAX_LINES - 1];
  int     line_reset [0:MAX_LINES - 1];
  int     line_hold [0:MAX_LINES - 1];
  int     line_seed [0:MAX_LINES - 1];
  logic [31:0] track_word [0:1];
  int     scenarios, lines;

  // Reference timing and tallies
  logic [3:0] expected_cycle = 4'd15;
  logic       in_reset = 1'b1;
  logic       running = 1'b0;
  logic       reset_now = 1'b0;
  logic       done_seen = 1'b0;
  int         line = 0;
  int         line_end = 0;
  int         scenario = 0;
  int         last_code = 0;
  int         misses = 0;
  int         cycles_checked = 0;
  int         conversions_checked = 0;
  int         valid_checked = 0;
  int         resets_done = 0;

  always #(HALF_PERIOD) CLK = ~CLK;

  // Count and print a miss
  task automatic miss(input string what);
    misses++;
    $display("calibration_bench: miss at %0.2f ns, scenario %0s, line %0d, cycle %0d: %s",
             $realtime, scenario_name[scenario], line, expected_cycle, what);
  endtask

  // Print the tallies and stop
  task automatic finish_bench;
    $display("calibration_bench: checked %0d conversions, %0d valid codes and %0d cycles",
             conversions_checked, valid_checked, cycles_checked);
    $display("calibration_bench: checked %0d resets", resets_done);
    $display("calibration_bench: counted %0d misses", misses);
    $display("calibration_bench: end of bench");
    $finish(0);
  endtask

  // Skip a comment line
  // Read it into a vector, since Icarus refuses a string here.
  task automatic skip_line(input int file);
    logic [8 * 256 - 1:0] text;
    void'($fgets(text, file));
  endtask

  // Read the stimulus file
  task automatic load(input string path);
    int file, count, first, size;
    longint value_p, value_n;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("calibration_bench: cannot open %s", path);
      $finish(0);
    end

    skip_line(file);
    skip_line(file);
    count = $fscanf(file, "%h %d %d\n", converter.lift_mask, converter.step, converter.noise_scale);
    skip_line(file);
    count += $fscanf(file, "%h %h\n", track_word[0], track_word[1]);
    skip_line(file);
    for (int k = 0; k < 32; k++) begin
      count += $fscanf(file, "%d %d\n", value_p, value_n);
      converter.weight_p[k] = value_p;
      converter.weight_n[k] = value_n;
    end
    skip_line(file);
    count += $fscanf(file, "%d\n", scenarios);
    if (count != 3 + 2 + 2 * 32 + 1 || scenarios < 1 || scenarios > MAX_SCENARIOS) begin
      $display("calibration_bench: cannot read the head of %s", path);
      $finish(0);
    end

    lines = 0;
    for (int s = 0; s < scenarios; s++) begin
      skip_line(file);
      count = $fscanf(file, "%s %d %d %d %d\n", scenario_name[s], scenario_offset[s], scenario_planted[s],
                      scenario_seed[s], size);
      skip_line(file);
      if (count != 5 || lines + size > MAX_LINES) begin
        $display("calibration_bench: cannot read scenario %0d of %s", s, path);
        $finish(0);
      end
      first = lines;
      for (int i = first; i < first + size; i++) begin
        count = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d %d %d\n", line_vin[i], line_cal[i],
                        line_trim[i], line_swap[i], line_valid[i], line_code[i], line_done[i], line_range[i],
                        line_difference[i], line_correction[i], line_reset[i], line_hold[i], line_seed[i]);
        if (count != 13) begin
          $display("calibration_bench: cannot read line %0d of %s", i, path);
          $finish(0);
        end
      end
      lines += size;
      scenario_end[s] = lines;
    end
    $fclose(file);
    $display("calibration_bench: loaded %0d scenarios and %0d lines from %s", scenarios, lines, path);
  endtask

  // Follow the controller's cycle
  always @(posedge CLK) begin
    if (RST_N === 1'b0) begin
      expected_cycle <= 4'd15;
      in_reset       <= 1'b1;
    end else begin
      expected_cycle <= expected_cycle + 4'd1;
      in_reset       <= 1'b0;
    end
  end

  // Hold every output and the calibration state to the reset state
  task automatic check_reset;
    if (SAMPLE !== 1'b0 || COMPARE !== 1'b0 || VALID !== 1'b0)
      miss($sformatf("in reset SAMPLE %b, COMPARE %b, VALID %b", SAMPLE, COMPARE, VALID));
    if (TRIM !== 7'd0 || CAL_DONE !== 1'b0 || CAL_RANGE !== 1'b0)
      miss($sformatf("in reset TRIM %b, CAL_DONE %b, CAL_RANGE %b", TRIM, CAL_DONE, CAL_RANGE));
    if (CODE !== 12'd0 || controller.difference !== 23'd0 || controller.correction !== 4'd0)
      miss($sformatf("in reset CODE %0d, difference %0d, correction %0d", CODE, controller.difference,
                     controller.correction));
  endtask

  // Check the outputs in the middle of every cycle against the line of this conversion
  // TRIM, the flags, SWAP and the difference change at the edge into cycle 15, when the line moves on.
  always @(negedge CLK) begin
    if (running && in_reset) begin
      check_reset();
      cycles_checked++;
    end else if (running && line < line_end) begin
      cycles_checked++;
      if (SAMPLE !== (expected_cycle <= 4'd3))
        miss($sformatf("SAMPLE %b", SAMPLE));
      if (COMPARE !== (expected_cycle >= 4'd4 && expected_cycle <= 4'd13))
        miss($sformatf("COMPARE %b", COMPARE));
      if (VALID !== (expected_cycle == 4'd14 && line_valid[line] == 1))
        miss($sformatf("VALID %b", VALID));
      if (SWAP !== 1'(line_swap[line]))
        miss($sformatf("SWAP %b, expected %0d", SWAP, line_swap[line]));
      if ($isunknown(TRIM) || longint'($signed(TRIM)) != line_trim[line])
        miss($sformatf("TRIM %0d, expected %0d", $signed(TRIM), line_trim[line]));
      if (CAL_DONE !== 1'(line_done[line]) || CAL_RANGE !== 1'(line_range[line]))
        miss($sformatf("CAL_DONE %b and CAL_RANGE %b, expected %0d and %0d", CAL_DONE, CAL_RANGE,
                       line_done[line], line_range[line]));
      if ($isunknown(controller.difference) || longint'(controller.difference) != line_difference[line])
        miss($sformatf("difference %0d, expected %0d", controller.difference, line_difference[line]));
      if ($isunknown(controller.correction) || int'(controller.correction) != line_correction[line])
        miss($sformatf("correction %0d, expected %0d", controller.correction, line_correction[line]));
      if (expected_cycle == 4'd15 && CAL_DONE === 1'b1 && !done_seen) begin
        done_seen = 1'b1;
        $display("calibration_bench: line %0d calibrated to trim %0d, difference %0d, correction %0d, range %0d",
                 line, $signed(TRIM), controller.difference, controller.correction, CAL_RANGE);
      end
      if (expected_cycle != 4'd14 && CODE !== 12'(last_code))
        miss($sformatf("CODE %0d, expected the last code %0d held", CODE, last_code));

      // Hold the code to the script's, then move to the next line
      if (expected_cycle == 4'd14) begin
        if (CODE !== 12'(line_code[line]))
          miss($sformatf("CODE %0d, expected %0d for input %0d (swap %0d)", CODE, line_code[line],
                         line_vin[line], line_swap[line]));
        last_code = line_code[line];
        conversions_checked++;
        if (line_valid[line] == 1)
          valid_checked++;
        if (line_reset[line] == 14)
          reset_now = 1'b1;
        line++;
        if (line < line_end) begin
          vin = line_vin[line];
          CAL = 1'(line_cal[line]);
        end
      end else if (line_reset[line] == int'(expected_cycle) && expected_cycle != 4'd15) begin
        // Abort the conversion with a reset in this cycle
        reset_now = 1'b1;
        line++;
      end
    end
  end

  // Step to just after a falling edge, once the checks have run
  task automatic next_cycle;
    @(negedge CLK);
    #1;
  endtask

  // Hold reset for some cycles with a new noise seed, then start the line that follows
  task automatic reset_for(input int hold, input longint new_seed);
    converter.seed = new_seed[31:0];
    RST_N = 1'b0;
    repeat (hold) next_cycle();
    last_code = 0;
    done_seen = 1'b0;
    if (line < line_end) begin
      vin = line_vin[line];
      CAL = 1'(line_cal[line]);
    end
    RST_N = 1'b1;
  endtask

  string path;
  int reset_line;

  initial begin
    if (!$value$plusargs("stimulus=%s", path)) begin
      $display("calibration_bench: no +stimulus=FILE given");
      $finish(0);
    end
    load(path);

    for (scenario = 0; scenario < scenarios; scenario++) begin
      // Set the converter and start the scenario from reset
      line_end = scenario_end[scenario];
      converter.offset = scenario_offset[scenario];
      converter.planted = scenario_planted[scenario];
      $display("calibration_bench: scenario %0s started with offset %0d, planted %0d, seed %0d",
               scenario_name[scenario], scenario_offset[scenario], scenario_planted[scenario],
               scenario_seed[scenario]);
      running = 1'b1;
      reset_for(RESET_CYCLES, scenario_seed[scenario]);

      // Run the lines, resetting where a line asks
      while (line < line_end) begin
        next_cycle();
        if (reset_now) begin
          reset_now = 1'b0;
          reset_line = line - 1;
          $display("calibration_bench: reset at line %0d, cycle %0d, for %0d cycles", reset_line,
                   line_reset[reset_line], line_hold[reset_line]);
          resets_done++;
          reset_for(line_hold[reset_line], line_seed[reset_line]);
        end
      end
      running = 1'b0;
      $display("calibration_bench: scenario %0s done, %0d misses so far", scenario_name[scenario], misses);
    end
    finish_bench();
  end

endmodule
