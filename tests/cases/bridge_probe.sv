// Passes one decision through and captures it on CLK, to show how the bridges carry an unknown.
`timescale 1ns / 1ps

module bridge_probe (
  input  logic clk,
  input  logic decision,
  output logic captured,
  output logic passed,
  output logic unknown     // set while the decision arrives as x
);

  assign passed = decision;
  assign unknown = (decision === 1'bx);

  initial captured = 1'b0;
  always @(posedge clk) captured <= decision;

endmodule
