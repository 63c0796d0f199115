`timescale 1ns / 1ps

module adc_logic_reset_tb;

  localparam real PERIOD   = 200.0;
  localparam real CLK_RISE = 5.96;
  localparam real CLK_FALL = 101.04;

  localparam int UNKNOWN_PERIODS  = 2;    // inputs X under reset
  localparam int TOGGLING_PERIODS = 2;    // inputs random under reset
  localparam int KNOWN_PERIODS    = 8;    // after release

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] h = 'x;
  logic [7:0] l = 'x;
  logic [2:0] flash = 'x;
  logic [9:0] dout;

  bit          checking = 1'b0;
  int unsigned seed = 11;
  int          unknown_outputs = 0;
  int          checks = 0;

  adc_logic dut (.clk, .rst_n, .h, .l, .flash, .dout);

  // CLOCK
  initial begin
    #(CLK_RISE);
    forever begin
      clk = 1'b1;
      #(CLK_FALL - CLK_RISE);
      clk = 1'b0;
      #(PERIOD - CLK_FALL + CLK_RISE);
    end
  end

  // STIMULUS
  // Every input is unknown, then toggles at random, while RST_N is low. The
  // decisions are known again half a period before the release.
  initial begin
    #1.0 checking = 1'b1;
    #(UNKNOWN_PERIODS * PERIOD - 1.0);
    repeat (TOGGLING_PERIODS * 20) begin
      h = $urandom(seed);
      l = $urandom(seed);
      flash = $urandom(seed);
      #(PERIOD / 20 + 0.3);
    end
    h = 8'b0000_0000;
    l = 8'b1111_1111;
    flash = 3'b011;
    #(PERIOD / 2);
    rst_n = 1'b1;
    repeat (KNOWN_PERIODS) begin
      #(PERIOD);
      h = $urandom(seed);
      l = $urandom(seed);
      flash = $urandom(seed);
    end
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // CHECK
  // every DOUT bit at each CLK edge once reset has acted
  always @(clk) begin
    if (checking) begin
      #0.1;
      checks++;
      for (int bit_index = 0; bit_index < 10; bit_index++)
        if (dout[bit_index] === 1'bx || dout[bit_index] === 1'bz) begin
          unknown_outputs++;
          $display("unknown DOUT[%0d] at %0.1f ns, RST_N %b", bit_index, $realtime, rst_n);
        end
    end
  end

endmodule
