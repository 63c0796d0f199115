  // CONVERTER TIMING
  // Edges within the 200 ns period (PHI1 starts to rise at 5 ns), defined on the
  // command line from the logic timing file. CLK is ss_cold's, and each decision
  // group runs from its latest settle to its earliest change over the corners,
  // so the decisions are known for less time than at any one corner. Even
  // decisions are given in the period after their odd neighbours, so
  // EVEN_CHANGE lies above 200 ns.
  localparam real PERIOD      = 200.0;
  localparam real CLK_RISE    = `CLK_RISE;
  localparam real CLK_FALL    = `CLK_FALL;
  localparam real ODD_CHANGE  = `ODD_CHANGE;      // odd stages and the flash
  localparam real ODD_SETTLE  = `ODD_SETTLE;
  localparam real EVEN_CHANGE = `EVEN_CHANGE;
  localparam real EVEN_SETTLE = `EVEN_SETTLE;

  // A decision is driven only this close to the edge that must capture it and
  // is unknown the rest of the period, so a register clocked on the other
  // edge reads X although the real decision would still hold there.
  localparam real WINDOW = 2.0;

  localparam int LATENCY      = 5;        // CLK rising edges from sampling phase to DOUT
  localparam int PRIOR        = 5;        // samples before the first record, as record 0
  localparam int MAX_RECORDS  = 1 << 16;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] h = 'x;
  logic [7:0] l = 'x;
  logic [2:0] flash = 'x;
  logic [9:0] dout;

  logic [28:0] records [0:MAX_RECORDS-1];    // {h, l, flash, code}
  int          count;
  bit          loaded = 1'b0;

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

  // DECISIONS
  // Stage 9 is the flash. Odd stages and the flash are captured on the next
  // rising CLK edge after their strobe, even stages on the next falling edge.
  function automatic real earlier(input real a, input real b);
    return a < b ? a : b;
  endfunction

  function automatic real later(input real a, input real b);
    return a > b ? a : b;
  endfunction

  task automatic set_decision(input int stage, input int n, input bit known);
    if (stage == 9) begin
      flash = known ? records[n][12:10] : 'x;
    end else begin
      h[stage-1] = known ? records[n][21 + stage - 1] : 1'bx;
      l[stage-1] = known ? records[n][13 + stage - 1] : 1'bx;
    end
  endtask

  // The pipeline is filled with known decisions ahead of the first record, as
  // the converter's would be, so a code is unknown only through the logic.
  task automatic drive(input int stage);
    real base, change, settle, capture, start, stop;
    for (int n = -PRIOR; n < count; n++) begin
      base = (FIRST_PERIOD + n + (stage - 1) / 2) * PERIOD;
      if (stage % 2) begin
        change = base + ODD_CHANGE;
        settle = base + ODD_SETTLE;
        capture = base + PERIOD + CLK_RISE;
      end else begin
        change = base + EVEN_CHANGE;
        settle = base + EVEN_SETTLE;
        capture = base + PERIOD + CLK_FALL;
      end
      start = later(settle, capture - WINDOW);
      stop = earlier(change + PERIOD, capture + WINDOW);

      // timing that leaves no window keeps the decision unknown at its edge
      if (start >= 0.0 && start < stop) begin
        #(start - $realtime);
        set_decision(stage, n < 0 ? 0 : n, 1'b1);
        #(stop - $realtime);
        set_decision(stage, n < 0 ? 0 : n, 1'b0);
      end
    end
  endtask

  for (genvar stage = 1; stage <= 9; stage++) begin : stages
    initial begin
      wait (loaded);
      drive(stage);
    end
  end
