// ==============================================================================
// logic_bench.sv            State machine against the model, self-checking
// ==============================================================================

`timescale 1ns / 1ps

// Every check prints what it expected and what it got, and a failing one
// adds to `failures`.

module tb_logic_bench;

  `include "model_harness.svh"

  int failures = 0;
  int checks = 0;

  task automatic check(input bit good, input string what, input string expected, input string got);
    checks++;
    if (!good) failures++;
    $display("* %s %s: expected %s, got %s", good ? "pass" : "FAIL", what, expected, got);
  endtask

  // ----------------------------------------------------------------------------
  // Cycles
  // ----------------------------------------------------------------------------

  // One node cycle; returns at the sample time
  task automatic node_cycle(input logic write, input logic enable, input int row, input logic [15:0] word);
    A = row[6:0];
    D = word;
    WE = write;
    EN = enable;
    @(posedge CLK);
    #(SAMPLE_NS);
  endtask

  // Raises WAKE and counts the edges up to and with the one that raises
  // READY; 0 when READY stays low. Returns at the sample time of that edge.
  // Each replica read cycle on the way is checked on DOUT.
  int replica_reads, replica_shown;

  task automatic wake_up(output int cycles);
    logic [15:0] pattern;
    bit          reading;
    VDD = model.vdd_corner;
    next_edge();
    WAKE = 1'b1;
    cycles = 0;
    replica_reads = 0;
    replica_shown = 0;
    for (int edge_count = 1; edge_count <= READY_CYCLES + 8; edge_count++) begin
      @(posedge CLK);
      #(INPUT_NS);
      reading = CAL && !CAL_WE;
      pattern = CAL_D ? 16'h5555 : 16'hAAAA;
      #(SAMPLE_NS - INPUT_NS);
      if (reading) begin
        replica_reads++;
        if (DOUT === pattern) replica_shown++;
      end
      if (READY) begin
        cycles = edge_count;
        break;
      end
    end
  endtask

  task automatic sleep();
    WAKE = 1'b0;
    EN = 1'b0;
    repeat (4) next_edge();
    VDD = VRET;
    next_edge();
  endtask

  function automatic string word(input logic [15:0] value);
    return $sformatf("0x%h", value);
  endfunction

  // ----------------------------------------------------------------------------
  // Window cases from the case file
  // ----------------------------------------------------------------------------

  // A window is "lo-hi" or "-"; lo > hi stands for no passing code
  task automatic parse_window(input string text, output int lo, output int hi, output bit good);
    lo = 1;
    hi = 0;
    good = 1'b0;
    if (text == "-") good = 1'b1;
    else if (text.len() == 3 && text.substr(1, 1) == "-"
             && $sscanf(text.substr(0, 0), "%d", lo) == 1 && $sscanf(text.substr(2, 2), "%d", hi) == 1)
      good = lo >= 0 && hi <= 7 && lo <= hi;
  endtask

  task automatic window_case(input string name, input int lo_a, input int hi_a, input int code_a,
                             input int lo_b, input int hi_b, input int code_b, input int error);
    int         cycles;
    logic [7:0] want_a, want_b, got_a, got_b;
    sleep();
    set_window(0, lo_a, hi_a);
    set_window(1, lo_b, hi_b);
    wake_up(cycles);
    check(cycles > 0 && cycles <= READY_CYCLES, {name, ", READY within 32 cycles"}, "1 to 32",
          $sformatf("%0d", cycles));
    want_a = lo_a > hi_a ? 8'h00 : window_mask(lo_a, hi_a);
    want_b = lo_b > hi_b ? 8'h00 : window_mask(lo_b, hi_b);
    got_a = model.passing_set(0);
    got_b = model.passing_set(1);
    check(got_a === want_a, {name, ", passing set of generator A"}, $sformatf("%b", want_a), $sformatf("%b", got_a));
    check(got_b === want_b, {name, ", passing set of generator B"}, $sformatf("%b", want_b), $sformatf("%b", got_b));
    check(CODE_A === code_a[2:0], {name, ", CODE_A"}, $sformatf("%0d", code_a), $sformatf("%0d", CODE_A));
    check(CODE_B === code_b[2:0], {name, ", CODE_B"}, $sformatf("%0d", code_b), $sformatf("%0d", CODE_B));
    check(CAL_ERR === error[0], {name, ", CAL_ERR"}, $sformatf("%0d", error), $sformatf("%b", CAL_ERR));
  endtask

  task automatic window_cases(input string path);
    int    handle, code_a, code_b, error, lo_a, hi_a, lo_b, hi_b, count, fields;
    bit    good_a, good_b;
    string line, name, window_a, window_b, extra;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "logic_bench: cannot open case file '%s'", path);
    count = 0;
    while (!$feof(handle)) begin
      if ($fgets(line, handle) == 0) continue;
      if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
      fields = $sscanf(line, "%s %s %d %s %d %d %s", name, window_a, code_a, window_b, code_b, error, extra);
      parse_window(window_a, lo_a, hi_a, good_a);
      parse_window(window_b, lo_b, hi_b, good_b);
      if (fields != 6 || !good_a || !good_b
          || code_a < 0 || code_a > 7 || code_b < 0 || code_b > 7 || error < 0 || error > 1)
        $fatal(1, "logic_bench: garbled case line '%s' in %s", line, path);
      window_case(name, lo_a, hi_a, code_a, lo_b, hi_b, code_b, error);
      count++;
    end
    $fclose(handle);
    if (count == 0) $fatal(1, "logic_bench: %s holds no case", path);
    for (int column = 0; column < 16; column++) model.trip_offset[column] = 0.0;
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  initial begin
    string path;
    int    cycles;

    if (!$value$plusargs("cases=%s", path)) $fatal(1, "logic_bench: no +cases=FILE");
    start_in_retention();
    check(DOUT === 16'h0000, "retention, DOUT clamped low", "0x0000", word(DOUT));

    // Wake-up, with every code passing at the corner
    wake_up(cycles);
    check(cycles > 0 && cycles <= READY_CYCLES, "first wake-up, READY within 32 cycles", "1 to 32",
          $sformatf("%0d", cycles));
    check(CAL_ERR === 1'b0, "first wake-up, CAL_ERR", "0", $sformatf("%b", CAL_ERR));
    check(replica_reads >= 16 && replica_shown == replica_reads,
          "calibration, DOUT shows each replica read (two patterns at eight codes at least)",
          "every one of 16 or more", $sformatf("%0d of %0d", replica_shown, replica_reads));

    // Read, write and idle
    node_cycle(1'b1, 1'b1, 5, 16'h1234);
    node_cycle(1'b1, 1'b1, 6, 16'hBEEF);
    node_cycle(1'b0, 1'b1, 5, 16'h0000);
    check(DOUT === 16'h1234, "read of row 5, DOUT 350 ns after the edge", "0x1234", word(DOUT));
    node_cycle(1'b1, 1'b1, 7, 16'h00FF);
    check(DOUT === 16'h1234, "write cycle, DOUT holds the last read", "0x1234", word(DOUT));
    node_cycle(1'b0, 1'b0, 6, 16'h0000);
    check(DOUT === 16'h1234, "idle cycle, DOUT holds the last read", "0x1234", word(DOUT));
    node_cycle(1'b0, 1'b1, 6, 16'h0000);
    check(DOUT === 16'hBEEF, "read of row 6", "0xbeef", word(DOUT));
    node_cycle(1'b0, 1'b1, 7, 16'h0000);
    check(DOUT === 16'h00FF, "read of row 7", "0x00ff", word(DOUT));

    // Drain: the read in the cycle where WAKE falls holds until the switch
    // opens two edges later
    node_cycle(1'b0, 1'b1, 5, 16'h0000);
    WAKE = 1'b0;
    EN = 1'b0;
    #(PERIOD_NS);
    check(READY === 1'b0 && PWR_ON === 1'b1, "drain, first cycle: READY low, array powered", "0 1",
          $sformatf("%b %b", READY, PWR_ON));
    check(DOUT === 16'h1234, "drain, first cycle, DOUT holds the last read", "0x1234", word(DOUT));
    #(PERIOD_NS);
    check(DOUT === 16'h1234, "drain, second cycle, DOUT holds the last read", "0x1234", word(DOUT));
    #(PERIOD_NS);
    check(PWR_ON === 1'b0 && PWR_ON_WEAK === 1'b0, "retention, both switches open", "0 0",
          $sformatf("%b %b", PWR_ON, PWR_ON_WEAK));
    check(DOUT === 16'h0000, "retention, DOUT clamped low", "0x0000", word(DOUT));
    VDD = VRET;
    next_edge();

    // WAKE falling in mid-calibration
    VDD = model.vdd_corner;
    next_edge();
    WAKE = 1'b1;
    repeat (12) next_edge();
    check(CAL === 1'b1 && READY === 1'b0, "twelve cycles into a wake-up, calibrating", "CAL 1 READY 0",
          $sformatf("CAL %b READY %b", CAL, READY));
    WAKE = 1'b0;
    repeat (4) next_edge();
    check(!PWR_ON && !PWR_ON_WEAK && !CAL && !READY && CODE_A == 0 && CODE_B == 0,
          "WAKE fell in mid-calibration: switches open, CAL and READY low, reset codes",
          "0 0 0 0 0 0", $sformatf("%b %b %b %b %0d %0d", PWR_ON, PWR_ON_WEAK, CAL, READY, CODE_A, CODE_B));
    VDD = VRET;
    next_edge();
    wake_up(cycles);
    check(cycles > 0 && cycles <= READY_CYCLES && CODE_A == 3 && CODE_B == 3,
          "wake-up after the abort", "READY within 32, codes 3 3",
          $sformatf("%0d cycles, codes %0d %0d", cycles, CODE_A, CODE_B));

    // Reset in mid-calibration
    sleep();
    VDD = model.vdd_corner;
    next_edge();
    WAKE = 1'b1;
    repeat (12) next_edge();
    RST_N = 1'b0;
    #(INPUT_NS);
    check(!PWR_ON && !PWR_ON_WEAK && !CAL && !CAL_WE && !READY && !CAL_ERR && CODE_A == 0 && CODE_B == 0,
          "reset in mid-calibration: every output at its reset value", "0 0 0 0 0 0 0 0",
          $sformatf("%b %b %b %b %b %b %0d %0d", PWR_ON, PWR_ON_WEAK, CAL, CAL_WE, READY, CAL_ERR, CODE_A, CODE_B));
    WAKE = 1'b0;
    next_edge();
    RST_N = 1'b1;
    VDD = VRET;
    next_edge();
    wake_up(cycles);
    check(cycles > 0 && cycles <= READY_CYCLES && CODE_A == 3 && CODE_B == 3 && !CAL_ERR,
          "wake-up after the reset", "READY within 32, codes 3 3, CAL_ERR 0",
          $sformatf("%0d cycles, codes %0d %0d, CAL_ERR %b", cycles, CODE_A, CODE_B, CAL_ERR));

    // Passing windows
    window_cases(path);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unmodelled_reads = %0d", model.unmodelled_reads);
    $finish;
  end

endmodule
