`timescale 1ns / 1ps

module adc_logic_tb;

  localparam int FIRST_PERIOD = 4;        // sampling phase of sample 0

  `include "adc_logic_inputs.svh"

  int failures = 0;

  // released in phase 2, away from both CLK edges, as in the converter
  initial #(3 * PERIOD + 150.0) rst_n = 1'b1;

  // CHECK
  // DOUT is read just after the CLK edge that loads a code and again just before
  // the next one, so a code that is late or changes within the period fails.
  initial begin
    logic [9:0] early, late;
    wait (loaded);
    for (int n = 0; n < count; n++) begin
      #((FIRST_PERIOD + n + LATENCY) * PERIOD + CLK_RISE + 1.0 - $realtime);
      early = dout;
      #(PERIOD - 2.0);
      late = dout;
      if (early !== records[n][9:0] || late !== records[n][9:0]) begin
        failures++;
        $display("mismatch at sample %0d: expected %0d, got %0d then %0d", n, records[n][9:0], early, late);
      end
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
