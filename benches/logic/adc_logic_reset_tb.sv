`timescale 1ns / 1ps

module adc_logic_reset_tb;

  // The converter runs from the start, so decisions arrive under reset too.
  localparam int FIRST_PERIOD = 0;        // sampling phase of sample 0

  `include "adc_logic_inputs.svh"

  // RESET PULSES
  // The first release falls in phase 2, away from both CLK edges, as in the
  // converter. The second pulse comes in mid-operation and is released while
  // the odd decisions of its period are changing.
  localparam real FIRST_RELEASE  = 3 * PERIOD + 150.0;
  localparam int  SECOND_PERIOD  = FIRST_PERIOD + 100;
  localparam real SECOND_ASSERT  = SECOND_PERIOD * PERIOD + 150.0;
  localparam real SECOND_RELEASE = (SECOND_PERIOD + 2) * PERIOD + (ODD_CHANGE + ODD_SETTLE) / 2;

  int checks = 0;
  int unknown_outputs = 0;
  int reset_nonzero = 0;
  int reset_codes = 0;
  int reset_mismatches = 0;

  initial begin
    #(FIRST_RELEASE) rst_n = 1'b1;
    #(SECOND_ASSERT - $realtime) rst_n = 1'b0;
    #(SECOND_RELEASE - $realtime) rst_n = 1'b1;
  end

  // EVERY CLK EDGE
  // every DOUT bit once reset has acted, and zero throughout reset
  always @(clk) begin
    if ($realtime > 1.0) begin
      #0.1;
      checks++;
      for (int bit_index = 0; bit_index < 10; bit_index++)
        if (dout[bit_index] === 1'bx || dout[bit_index] === 1'bz) begin
          unknown_outputs++;
          $display("unknown DOUT[%0d] at %0.1f ns, RST_N %b", bit_index, $realtime, rst_n);
        end
      if (rst_n === 1'b0 && dout !== 10'd0) begin
        reset_nonzero++;
        $display("DOUT %b under reset at %0.1f ns", dout, $realtime);
      end
    end
  end

  // CODES
  // A code is compared once every decision of its sample was captured after
  // the last release and before the next reset.
  function automatic bit clear_of_reset(input int n);
    real first_capture, last_read;
    first_capture = (FIRST_PERIOD + n + 1) * PERIOD + CLK_RISE;
    last_read = (FIRST_PERIOD + n + LATENCY + 1) * PERIOD + CLK_RISE - 1.0;
    if (first_capture > FIRST_RELEASE && last_read < SECOND_ASSERT) return 1'b1;
    return first_capture > SECOND_RELEASE;
  endfunction

  initial begin
    logic [9:0] early, late;
    wait (loaded);
    if (SECOND_RELEASE + 20 * PERIOD > (FIRST_PERIOD + count) * PERIOD) begin
      $display("error: %0d records end before the second release", count);
      $finish;
    end
    for (int n = 0; n < count; n++) begin
      if (!clear_of_reset(n)) continue;
      #((FIRST_PERIOD + n + LATENCY) * PERIOD + CLK_RISE + 1.0 - $realtime);
      early = dout;
      #(PERIOD - 2.0);
      late = dout;
      reset_codes++;
      if (early !== records[n][9:0] || late !== records[n][9:0]) begin
        reset_mismatches++;
        $display("mismatch at sample %0d: expected %0d, got %0d then %0d", n, records[n][9:0], early, late);
      end
    end
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_nonzero = %0d", reset_nonzero);
    $display("reset_codes = %0d", reset_codes);
    $display("reset_mismatches = %0d", reset_mismatches);
    $finish;
  end

endmodule
