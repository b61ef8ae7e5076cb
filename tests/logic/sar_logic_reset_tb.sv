`timescale 1ns / 1ps

module sar_logic_reset_tb;

  localparam real PERIOD = 714.0;
  localparam int FRAME = 14;

  // quarter periods from the release through the first complete frame and one clock more
  localparam int INSTANTS = 4 * FRAME + 2;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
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

  // comparator decisions from a fixed lfsr
  logic [15:0] lfsr = 16'hace1;

  always @(negedge clk) begin
    if (convert === 1'b1) begin
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      comp <= lfsr[0];
    end
  end

  int unknown_outputs = 0;
  int instants = 0;
  logic [28:0] outputs;

  initial begin
    if (!$value$plusargs("mode=%d", mode)) $fatal(1, "no +mode= given");

    #(PERIOD / 8);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;

    // odd instants fall on clock edges, even ones between them
    repeat (INSTANTS) begin
      outputs = {track, convert, bits, dither, code, done};
      for (int i = 0; i < $bits(outputs); i++) if ($isunknown(outputs[i])) unknown_outputs++;
      instants++;
      #(PERIOD / 4);
    end

    $display("instants = %0d", instants);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("end of run");
    $finish(0);
  end

endmodule
