`timescale 1ns / 1ps

module sar_logic_tb;

  localparam real PERIOD = 714.0;
  localparam int FRAME = 14;
  localparam int TRACK_END = 2;

  // an input far from the held one, applied outside track so that a wrong sample shows
  localparam real AWAY = 300.3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic mode = 1'b0;
  logic comp = 1'b0;
  logic track;
  logic convert;
  logic [9:0] bits;
  logic [2:0] dither;
  logic [12:0] code;
  logic done;

  sar_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // dac and comparator
  real bit_weight[10];
  real dither_weight[3];
  real threshold = 0.0;
  real applied = 0.0;
  real held = 0.0;
  bit have_dac = 1'b0;

  // the sums run in the order of the model, so that both round alike
  function automatic logic above(input logic [9:0] state, input logic [2:0] shift);
    real level;
    // separate calls, since icarus 13 finds a concatenation of arguments unknown
    if ($isunknown(state) || $isunknown(shift)) return 1'bx;
    level = 0.0;
    for (int k = 2; k >= 0; k--) if (shift[k]) level = level + dither_weight[k];
    for (int i = 9; i >= 0; i--) if (state[i]) level = level + bit_weight[i];
    return level > held + threshold;
  endfunction

  always @(negedge clk) begin
    if (track === 1'b1) held = applied;
    if (convert === 1'b1) comp <= above(bits, dither);
  end

  // counts
  int checks = 0;
  int failures = 0;
  int samples = 0;
  int done_pulses = 0;

  always @(negedge clk) if (done === 1'b1) done_pulses++;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      $display("mismatch: %s", what);
    end
  endtask

  task automatic run_sample(input logic sample_mode, input real input_lsb, input int expected,
                            input int switch_clock, input logic switch_mode);
    int length;
    int late;
    logic [12:0] result;
    length = sample_mode ? 4 * FRAME : FRAME;
    late = 0;
    result = 'x;
    mode = sample_mode;
    applied = input_lsb;

    for (int clock = 0; clock < length; clock++) begin
      @(posedge clk);
      #(PERIOD / 4);
      if (clock == TRACK_END) applied = input_lsb + AWAY;
      if (clock == switch_clock) mode = switch_mode;
      @(negedge clk);
      if (done !== (clock == length - 2)) late++;
      if (clock == length - 2) result = code;
    end

    samples++;
    check(late == 0, $sformatf("sample %0d mode %0d input %.6f: done wrong in %0d of %0d clocks",
                               samples, sample_mode, input_lsb, late, length));
    check(result === expected, $sformatf("sample %0d mode %0d input %.6f: code %0d, model %0d",
                                         samples, sample_mode, input_lsb, result, expected));
  endtask

  task automatic run_abort(input logic sample_mode, input real input_lsb, input int clocks);
    int early;
    int tracking;
    early = 0;
    tracking = 0;
    mode = sample_mode;
    applied = input_lsb;

    for (int clock = 0; clock < clocks; clock++) begin
      @(posedge clk);
      #(PERIOD / 4);
      if (clock == TRACK_END) applied = input_lsb + AWAY;
      @(negedge clk);
      if (done !== 1'b0) early++;
    end

    // reset in the middle of a frame, released in a low clock phase
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    repeat (2) begin
      @(negedge clk);
      if (done !== 1'b0) early++;
      if (track !== 1'b0) tracking++;
    end
    #(PERIOD / 4);
    rst_n = 1'b1;

    check(early == 0, $sformatf("reset after %0d clocks of mode %0d: done in %0d clocks",
                                clocks, sample_mode, early));
    check(tracking == 0, $sformatf("reset after %0d clocks of mode %0d: track in %0d clocks",
                                   clocks, sample_mode, tracking));
  endtask

  // vectors
  int file;
  int count;
  int first_tracking = 0;
  string path;
  string word;
  string rest;
  real weight;
  int field_mode;
  int field_expected;
  int field_clock;
  int field_switch;
  real field_input;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors= file given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    repeat (3) begin
      @(negedge clk);
      if (track !== 1'b0) first_tracking++;
    end
    check(first_tracking == 0, $sformatf("first reset: track in %0d clocks", first_tracking));
    #(PERIOD / 4);
    rst_n = 1'b1;

    while ($fscanf(file, "%s", word) == 1) begin
      if (word.substr(0, 0) == "#") begin
        count = $fgets(rest, file);
      end else if (word == "dac") begin
        for (int i = 9; i >= 0; i--) begin
          if ($fscanf(file, "%f", weight) != 1) $fatal(1, "short dac line");
          bit_weight[i] = weight;
        end
        for (int k = 2; k >= 0; k--) begin
          if ($fscanf(file, "%f", weight) != 1) $fatal(1, "short dac line");
          dither_weight[k] = weight;
        end
        if ($fscanf(file, "%f", threshold) != 1) $fatal(1, "short dac line");
        have_dac = 1'b1;
      end else if (word == "sample") begin
        count = $fscanf(file, "%d %f %d %d %d", field_mode, field_input, field_expected,
                        field_clock, field_switch);
        if (count != 5) $fatal(1, "short sample line");
        if (!have_dac) $fatal(1, "sample before any dac line");
        run_sample(field_mode[0], field_input, field_expected, field_clock, field_switch[0]);
      end else if (word == "abort") begin
        count = $fscanf(file, "%d %f %d", field_mode, field_input, field_clock);
        if (count != 3) $fatal(1, "short abort line");
        if (!have_dac) $fatal(1, "abort before any dac line");
        run_abort(field_mode[0], field_input, field_clock);
      end else begin
        $fatal(1, "unknown vector line %s", word);
      end
    end
    if (!$feof(file)) $fatal(1, "unreadable vector file %s", path);
    $fclose(file);

    check(done_pulses == samples, $sformatf("%0d done pulses for %0d samples", done_pulses, samples));

    $display("samples = %0d", samples);
    $display("done_pulses = %0d", done_pulses);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end of run");
    $finish(0);
  end

endmodule
