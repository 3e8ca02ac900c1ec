// ==============================================================================
// model_records.sv          March C- and every passing window on the model
// ==============================================================================

`timescale 1ns / 1ps

// The state machine runs against the model at the corner whose parameters
// the model bench has just extracted.

module tb_model_records;

  `include "model_harness.svh"

  int march_failures = 0;
  int window_failures = 0;

  // ----------------------------------------------------------------------------
  // Node cycles
  // ----------------------------------------------------------------------------

  // One node cycle, with its inputs set before the edge; a read is checked
  // SAMPLE_NS after the edge, and the next cycle's inputs follow from there
  task automatic node_cycle(input logic write, input int row, input logic [15:0] word);
    A = row[6:0];
    D = word;
    WE = write;
    EN = 1'b1;
    @(posedge CLK);
    #(SAMPLE_NS);
  endtask

  task automatic march_read(input int row, input logic [15:0] want, input string element);
    node_cycle(1'b0, row, D);
    if (DOUT !== want) begin
      if (march_failures < 8)
        $display("* march %s, row %0d: DOUT %h, expected %h", element, row, DOUT, want);
      for (int column = 0; column < 16; column++) if (DOUT[column] !== want[column]) march_failures++;
    end
  endtask

  // ----------------------------------------------------------------------------
  // Wake-up
  // ----------------------------------------------------------------------------

  task automatic sleep();
    WAKE = 1'b0;
    EN = 1'b0;
    repeat (4) next_edge();
    if (PWR_ON_WEAK || PWR_ON) $fatal(1, "the array stayed powered four cycles after WAKE fell");
    VDD = VRET;
    next_edge();
  endtask

  // Returns the cycles to READY, or 0 when READY did not rise within the limit
  task automatic wake_up(output int cycles);
    VDD = model.vdd_corner;
    next_edge();
    WAKE = 1'b1;
    cycles = 0;
    for (int edge_count = 1; edge_count <= READY_CYCLES + 8; edge_count++) begin
      @(posedge CLK);
      #(INPUT_NS);
      if (READY) begin
        cycles = edge_count;
        break;
      end
    end
  endtask

  // ----------------------------------------------------------------------------
  // Code rule, from its definition
  // ----------------------------------------------------------------------------

  // One run lo..hi: the code whose ln(1 + code) lies nearest the mean of
  // ln(1 + k) over the run, the higher one on a tie
  function automatic int rule_code(input int lo, input int hi);
    real mean, distance, best;
    int  code;
    mean = 0.0;
    for (int k = lo; k <= hi; k++) mean += $ln(1.0 + k);
    mean /= (hi - lo + 1);
    best = 1e9;
    code = lo;
    for (int k = lo; k <= hi; k++) begin
      distance = $ln(1.0 + k) - mean;
      if (distance < 0.0) distance = -distance;
      if (distance <= best + 1e-12) begin
        best = distance;
        code = k;
      end
    end
    return code;
  endfunction

  task automatic check_window(input int index, input int group, input int lo, input int hi,
                              input logic [2:0] code, input logic [7:0] passing);
    logic [7:0] want_set;
    int         want_code;
    bit         want_error;
    want_set = lo > hi ? 8'h00 : window_mask(lo, hi);
    want_error = lo > hi;
    want_code = lo > hi ? 3 : rule_code(lo, hi);
    if (passing !== want_set) begin
      window_failures++;
      $display("* window %0d, generator %s: passing set %b, expected %b",
               index, group ? "B" : "A", passing, want_set);
    end
    if (code !== want_code[2:0]) begin
      window_failures++;
      $display("* window %0d, generator %s: code %0d, expected %0d", index, group ? "B" : "A", code, want_code);
    end
    if (want_error && !CAL_ERR) begin
      window_failures++;
      $display("* window %0d: no code passes generator %s, and CAL_ERR is low", index, group ? "B" : "A");
    end
  endtask

  // ----------------------------------------------------------------------------
  // Records
  // ----------------------------------------------------------------------------

  int windows_lo [0:36];
  int windows_hi [0:36];
  int sweep_leakers [0:2] = '{128, 512, 1024};
  int sweep_codes   [0:1] = '{0, 7};

  initial begin
    int cycles, count;
    logic [7:0] passing_a, passing_b;

    // Reset in retention, then the first wake-up at the corner
    start_in_retention();
    wake_up(cycles);
    passing_a = model.passing_set(0);
    passing_b = model.passing_set(1);
    if (cycles == 0) $fatal(1, "READY did not rise within %0d cycles", READY_CYCLES + 8);
    $display("wake_cycles = %0d", cycles);
    $display("passing_set_a = %0d", passing_a);
    $display("passing_set_b = %0d", passing_b);
    $display("code_a = %0d", CODE_A);
    $display("code_b = %0d", CODE_B);
    $display("cal_err = %0d", CAL_ERR);

    // March C-: up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)
    for (int row = 0; row < 128; row++) node_cycle(1'b1, row, 16'h0000);
    for (int row = 0; row < 128; row++) begin
      march_read(row, 16'h0000, "up r0");
      node_cycle(1'b1, row, 16'hFFFF);
    end
    for (int row = 0; row < 128; row++) begin
      march_read(row, 16'hFFFF, "up r1");
      node_cycle(1'b1, row, 16'h0000);
    end
    for (int row = 127; row >= 0; row--) begin
      march_read(row, 16'h0000, "down r0");
      node_cycle(1'b1, row, 16'hFFFF);
    end
    for (int row = 127; row >= 0; row--) begin
      march_read(row, 16'hFFFF, "down r1");
      node_cycle(1'b1, row, 16'h0000);
    end
    for (int row = 0; row < 128; row++) march_read(row, 16'h0000, "up r0");
    EN = 1'b0;
    $display("march_failures = %0d", march_failures);

    // Every run lo..hi of passing codes and the empty set, generator B
    // taking the list in the reverse order
    count = 0;
    for (int lo = 0; lo < 8; lo++)
      for (int hi = lo; hi < 8; hi++) begin
        windows_lo[count] = lo;
        windows_hi[count] = hi;
        count++;
      end
    windows_lo[count] = 1;
    windows_hi[count] = 0;
    for (int index = 0; index <= count; index++) begin
      sleep();
      set_window(0, windows_lo[index], windows_hi[index]);
      set_window(1, windows_lo[count - index], windows_hi[count - index]);
      wake_up(cycles);
      if (cycles == 0) begin
        window_failures++;
        $display("* window %0d: READY did not rise", index);
        continue;
      end
      check_window(index, 0, windows_lo[index], windows_hi[index], CODE_A, model.passing_set(0));
      check_window(index, 1, windows_lo[count - index], windows_hi[count - index], CODE_B, model.passing_set(1));
    end
    $display("windows = %0d", count + 1);
    $display("window_failures = %0d", window_failures);
    for (int column = 0; column < 16; column++) model.trip_offset[column] = 0.0;

    // The VGND equation over supply, leaker count and bitlines
    foreach (sweep_leakers[n])
      for (int seven_low = 0; seven_low < 2; seven_low++)
        foreach (sweep_codes[c])
          for (int j = 0; j < model.SUPPLY_POINTS; j++) begin
            real vgnd;
            vgnd = model.vgnd_level(sweep_codes[c], model.supply_grid(j), sweep_leakers[n],
                                    seven_low ? 1 : 8, seven_low ? 7 : 0);
            $display("*@ vgnd_model %0d %s %0d %.2f %.6e %0d", sweep_leakers[n],
                     seven_low ? "seven_low" : "high", sweep_codes[c], model.supply_grid(j),
                     vgnd, model.vgnd_clipped);
          end
    $display("unmodelled_reads = %0d", model.unmodelled_reads);
    $finish;
  end

endmodule
