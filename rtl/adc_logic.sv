// Capture, alignment and redundancy correction of the nineteen pipeline decisions.
`timescale 1ns / 1ps

module adc_logic (
  input  logic       clk,      // PHI1 buffered, both edges used
  input  logic       rst_n,
  input  logic [7:0] h,        // upper comparator of each stage, bit 0 is stage 1
  input  logic [7:0] l,        // lower comparator of each stage
  input  logic [2:0] flash,    // thermometer of the flash, {+Vref/2, 0, -Vref/2}
  output logic [9:0] dout
);

  // DECISION DECODE
  // +1 when h is set, 0 when only l is set, -1 otherwise; d = decision + 1
  function automatic logic [1:0] digit(input logic hi, input logic lo);
    return hi ? 2'd2 : (lo ? 2'd1 : 2'd0);
  endfunction

  // EVEN STAGES ON THE FALLING EDGE
  logic [1:0] even_now [1:4];    // index j holds stage 2j

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int j = 1; j <= 4; j++) even_now[j] <= 2'd0;
    end else begin
      for (int j = 1; j <= 4; j++) even_now[j] <= digit(h[2*j-1], l[2*j-1]);
    end
  end

  // ALIGNMENT ON THE RISING EDGE
  // Stage 2j+1 is read j periods after stage 1 and stage 2j half a period
  // before stage 2j+1, so each lane is as deep as the stages behind it.
  logic [1:0] odd_pipe  [0:3][0:3];    // [j][depth] for stage 2j+1
  logic [1:0] even_pipe [1:3][0:2];    // [j][depth] for stage 2j
  logic [1:0] d [1:8];
  logic [9:0] code;

  always_comb begin
    for (int j = 0; j <= 3; j++) d[2*j+1] = odd_pipe[j][3-j];
    for (int j = 1; j <= 3; j++) d[2*j] = even_pipe[j][3-j];
    d[8] = even_now[4];
  end

  // CORRECTION
  // Digits overlap by one bit; the sum of all nineteen decisions spans 0 to 1023.
  always_comb begin
    code = 10'(flash[0]) + 10'(flash[1]) + 10'(flash[2]);
    for (int k = 1; k <= 8; k++) code = code + (10'(d[k]) << (9 - k));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int j = 0; j <= 3; j++)
        for (int k = 0; k <= 3; k++) odd_pipe[j][k] <= 2'd0;
      for (int j = 1; j <= 3; j++)
        for (int k = 0; k <= 2; k++) even_pipe[j][k] <= 2'd0;
      dout <= 10'd0;
    end else begin
      for (int j = 0; j <= 3; j++) begin
        odd_pipe[j][0] <= digit(h[2*j], l[2*j]);
        for (int k = 1; k <= 3; k++) odd_pipe[j][k] <= odd_pipe[j][k-1];
      end
      for (int j = 1; j <= 3; j++) begin
        even_pipe[j][0] <= even_now[j];
        for (int k = 1; k <= 2; k++) even_pipe[j][k] <= even_pipe[j][k-1];
      end
      dout <= code;
    end
  end

endmodule
