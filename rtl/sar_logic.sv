`timescale 1ns / 1ps

module sar_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode,
    input  logic        comp,
    output logic        track,
    output logic        convert,
    output logic [9:0]  bits,
    output logic [2:0]  dither,
    output logic [12:0] code,
    output logic        done
);

  localparam logic [3:0] LAST_STEP = 4'd13;
  localparam logic [3:0] FIRST_DECISION = 4'd3;
  localparam logic [3:0] LAST_DECISION = 4'd12;
  localparam logic [9:0] MID_CODE = 10'd512;

  logic [3:0] step;
  logic [1:0] pass;
  logic       extended;
  logic [9:0] first_code;

  logic [3:0] bit_index;
  logic [9:0] trial;
  logic [9:0] decided;
  logic       kept;
  logic       last_pass;
  logic [3:0] next_step;
  logic [1:0] next_pass;

  // comp high means the DAC sits above the input, so the trial bit is dropped
  assign bit_index = LAST_DECISION - step;
  assign trial = 10'd1 << bit_index;
  assign decided = comp ? (bits & ~trial) : bits;

  assign kept = (decided >= first_code);
  assign last_pass = !extended || pass == 2'd3;

  always_comb begin
    next_step = (step == LAST_STEP) ? 4'd0 : step + 4'd1;
    next_pass = pass;
    if (step == LAST_STEP) next_pass = last_pass ? 2'd0 : pass + 2'd1;
  end

  // frame and pass counters
  // reset keeps the sampler in hold, where its bootstrap capacitors charge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= 4'd0;
      pass <= 2'd0;
      extended <= 1'b0;
      track <= 1'b0;
      convert <= 1'b0;
    end else begin
      step <= next_step;
      pass <= next_pass;
      if (step == 4'd0 && pass == 2'd0) extended <= mode;
      track <= (next_pass == 2'd0) && (next_step < FIRST_DECISION);
      convert <= (next_step >= FIRST_DECISION) && (next_step <= LAST_DECISION);
    end
  end

  // successive approximation
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bits <= MID_CODE;
    end else if (step >= FIRST_DECISION && step <= LAST_DECISION) begin
      bits <= decided | (trial >> 1);
    end else if (step == LAST_STEP) begin
      bits <= MID_CODE;
    end
  end

  // dither search over the held sample
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dither <= 3'b000;
      first_code <= 10'd0;
    end else if (step == LAST_DECISION) begin
      if (pass == 2'd0) first_code <= decided;
      else dither[3-pass] <= kept;
    end else if (step == LAST_STEP) begin
      if (last_pass) dither <= 3'b000;
      else dither[2-pass] <= 1'b1;
    end
  end

  // result register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= 13'd0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (step == LAST_DECISION && last_pass) begin
        done <= 1'b1;
        if (extended) code <= {first_code, dither[2:1], kept};
        else code <= {3'b000, decided};
      end
    end
  end

endmodule
