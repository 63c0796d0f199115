`timescale 1ns / 1ps

module adc_logic_tb;

  // CONVERTER TIMING
  // Edges at the logic's threshold within the 200 ns period (PHI1 starts to rise
  // at 5 ns), from the clockgen_timing deck at ss_cold with the extracted stage 1
  // and a +-0.2 V input that alternates each period. A decision is unknown from
  // its strobe for 3 ns, then holds until the next strobe. The slowest decision
  // of that run took 2.27 ns to 90% (flash), and a stage-2 latch left near its
  // threshold by mismatch takes up to 2.6 ns at ss_cold.
  localparam real PERIOD      = 200.0;
  localparam real CLK_RISE    = 5.96;
  localparam real CLK_FALL    = 101.04;
  localparam real STROBE_ODD  = 102.29;   // s1, odd stages and the flash
  localparam real STROBE_EVEN = 202.36;   // s2, half a period later
  localparam real DECISION    = 3.0;

  localparam int RESET_PERIODS = 3;
  localparam int FIRST_PERIOD  = 4;       // sampling phase of sample 0
  localparam int LATENCY       = 5;       // CLK rising edges from sampling phase to DOUT
  localparam int MAX_RECORDS   = 1 << 16;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] h = 'x;
  logic [7:0] l = 'x;
  logic [2:0] flash = 'x;
  logic [9:0] dout;

  logic [28:0] records [0:MAX_RECORDS-1];    // {h, l, flash, code}
  int          count;
  bit          loaded = 1'b0;
  int          failures = 0;

  adc_logic dut (.clk, .rst_n, .h, .l, .flash, .dout);

  // RECORDS
  initial begin
    string path;
    if (!$value$plusargs("records=%s", path) || !$value$plusargs("count=%d", count)) begin
      $display("error: +records=FILE and +count=N are needed");
      $finish;
    end
    if (count < 1 || count > MAX_RECORDS) begin
      $display("error: %0d records", count);
      $finish;
    end
    $readmemh(path, records, 0, count - 1);
    for (int n = 0; n < count; n++)
      if ($isunknown(records[n])) begin
        $display("error: record %0d was not loaded from %s", n, path);
        $finish;
      end
    loaded = 1'b1;
  end

  // CLOCK AND RESET
  initial begin
    #(CLK_RISE);
    forever begin
      clk = 1'b1;
      #(CLK_FALL - CLK_RISE);
      clk = 1'b0;
      #(PERIOD - CLK_FALL + CLK_RISE);
    end
  end

  // released in phase 2, away from both CLK edges, as in the converter
  initial #(RESET_PERIODS * PERIOD + 150.0) rst_n = 1'b1;

  // DECISIONS
  task automatic drive_stage(input int stage);
    real strobe;
    strobe = (stage % 2) ? STROBE_ODD + (stage - 1) * PERIOD / 2 : STROBE_EVEN + (stage - 2) * PERIOD / 2;
    for (int n = 0; n <= count; n++) begin
      #((FIRST_PERIOD + n) * PERIOD + strobe - $realtime);
      h[stage-1] = 1'bx;
      l[stage-1] = 1'bx;
      if (n == count) break;
      #(DECISION);
      h[stage-1] = records[n][21 + stage - 1];
      l[stage-1] = records[n][13 + stage - 1];
    end
  endtask

  task automatic drive_flash();
    real strobe;
    strobe = STROBE_ODD + 4 * PERIOD;
    for (int n = 0; n <= count; n++) begin
      #((FIRST_PERIOD + n) * PERIOD + strobe - $realtime);
      flash = 'x;
      if (n == count) break;
      #(DECISION);
      flash = records[n][12:10];
    end
  endtask

  for (genvar stage = 1; stage <= 8; stage++) begin : stages
    initial begin
      wait (loaded);
      drive_stage(stage);
    end
  end

  initial begin
    wait (loaded);
    drive_flash();
  end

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
