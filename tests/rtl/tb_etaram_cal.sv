// ==============================================================================
// tb_etaram_cal.sv          Self-checking testbench of etaram_cal
// ==============================================================================

`timescale 1ns / 1ps

module tb_etaram_cal;

  localparam time PERIOD = 1000;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic        WAKE = 1'b0;
  logic [15:0] Q_CAL = '0;
  logic        PWR_ON_WEAK;
  logic        PWR_ON;
  logic        CAL;
  logic        CAL_WE;
  logic        CAL_D;
  logic [2:0]  CODE_A;
  logic [2:0]  CODE_B;
  logic        READY;
  logic        CAL_ERR;

  etaram_cal dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // ----------------------------------------------------------------------------
  // Replica row
  // ----------------------------------------------------------------------------

  // Codes that read back right, for each generator and pattern. A failing
  // code flips one column of its group only.
  logic [7:0] pass_5555_a, pass_aaaa_a;
  logic [7:0] pass_5555_b, pass_aaaa_b;
  int         flip_a, flip_b;
  logic [15:0] row = '0;

  // Write and read in the high phase, with the commands of that cycle. The
  // calibration latch then holds Q_CAL from the falling edge across the next
  // rising edge.
  always @(negedge CLK) begin
    if (CAL && CAL_WE) begin
      row <= CAL_D ? 16'h5555 : 16'hAAAA;
    end else if (CAL) begin
      logic [15:0] data;
      data = row;
      if (!(row == 16'h5555 ? pass_5555_a[CODE_A] : pass_aaaa_a[CODE_A])) begin
        data[flip_a] = ~data[flip_a];
      end
      if (!(row == 16'h5555 ? pass_5555_b[CODE_B] : pass_aaaa_b[CODE_B])) begin
        data[8 + flip_b] = ~data[8 + flip_b];
      end
      Q_CAL <= data;
    end
  end

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  int passed = 0;
  int failed = 0;
  int unknown = 0;

  task automatic check(input string what, input logic ok);
    if (ok === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %t: %s", $time, what);
    end
  endtask

  wire [12:0] outputs = {PWR_ON_WEAK, PWR_ON, CAL, CAL_WE, CAL_D, CODE_A, CODE_B, READY, CAL_ERR};

  always @(posedge CLK) begin
    #1;
    if (RST_N && $isunknown(outputs)) begin
      unknown++;
      check("an output is unknown", 1'b0);
    end
  end

  // ----------------------------------------------------------------------------
  // Sequences
  // ----------------------------------------------------------------------------

  task automatic set_replica(input logic [7:0] a_5555, a_aaaa, b_5555, b_aaaa,
                             input int column_a, column_b);
    pass_5555_a = a_5555;
    pass_aaaa_a = a_aaaa;
    pass_5555_b = b_5555;
    pass_aaaa_b = b_aaaa;
    flip_a      = column_a;
    flip_b      = column_b;
  endtask

  // WAKE rises mid-cycle, and edge n is the nth rising edge after it
  task automatic wake_up(input string name, input logic [2:0] code_a,
                         input logic [2:0] code_b, input logic error);
    @(negedge CLK) WAKE = 1'b1;
    for (int edge_index = 1; edge_index <= 25; edge_index++) begin
      logic       reading;
      logic [2:0] code;
      @(posedge CLK);
      #1;
      reading = (edge_index >= 6 && edge_index <= 13) || (edge_index >= 16 && edge_index <= 23);
      code    = edge_index <= 13 ? 3'(edge_index - 6) : 3'(edge_index - 16);
      check($sformatf("%s edge %0d PWR_ON_WEAK", name, edge_index), PWR_ON_WEAK === 1'b1);
      check($sformatf("%s edge %0d PWR_ON", name, edge_index), PWR_ON === (edge_index >= 2));
      check($sformatf("%s edge %0d CAL", name, edge_index),
            CAL === (edge_index >= 5 && edge_index <= 24));
      check($sformatf("%s edge %0d CAL_WE", name, edge_index),
            CAL_WE === (edge_index == 5 || edge_index == 14));
      check($sformatf("%s edge %0d CAL_D", name, edge_index),
            CAL_D === (edge_index >= 5 && edge_index <= 13));
      check($sformatf("%s edge %0d READY", name, edge_index), READY === (edge_index == 25));
      if (reading) begin
        check($sformatf("%s edge %0d read code", name, edge_index),
              CODE_A === code && CODE_B === code);
      end else if (edge_index < 25 && edge_index != 24) begin
        check($sformatf("%s edge %0d code 0", name, edge_index), CODE_A === 3'd0 && CODE_B === 3'd0);
      end
      if (edge_index < 25) begin
        check($sformatf("%s edge %0d CAL_ERR", name, edge_index), CAL_ERR === 1'b0);
      end
    end
    check($sformatf("%s CODE_A %0d, expected %0d", name, CODE_A, code_a), CODE_A === code_a);
    check($sformatf("%s CODE_B %0d, expected %0d", name, CODE_B, code_b), CODE_B === code_b);
    check($sformatf("%s CAL_ERR", name), CAL_ERR === error);
  endtask

  // READY falls at the first edge, the switches open at the third, and every
  // output then holds while WAKE stays low
  task automatic sleep(input string name);
    logic [12:0] held;
    @(negedge CLK) WAKE = 1'b0;
    for (int edge_index = 1; edge_index <= 3; edge_index++) begin
      @(posedge CLK);
      #1;
      check($sformatf("%s sleep edge %0d READY", name, edge_index), READY === 1'b0);
      check($sformatf("%s sleep edge %0d switches", name, edge_index),
            PWR_ON_WEAK === (edge_index < 3) && PWR_ON === (edge_index < 3));
      check($sformatf("%s sleep edge %0d CAL", name, edge_index), CAL === 1'b0);
    end
    held = outputs;
    repeat (5) begin
      @(posedge CLK);
      #1;
      check($sformatf("%s retention holds", name), outputs === held);
    end
  endtask

  // WAKE falls during the search: CAL falls at once with the reset code
  task automatic abort(input string name, input int cycles);
    @(negedge CLK) WAKE = 1'b1;
    repeat (cycles) @(posedge CLK);
    @(negedge CLK) WAKE = 1'b0;
    for (int edge_index = 1; edge_index <= 3; edge_index++) begin
      @(posedge CLK);
      #1;
      check($sformatf("%s abort edge %0d READY", name, edge_index), READY === 1'b0);
      check($sformatf("%s abort edge %0d CAL", name, edge_index), CAL === 1'b0 && CAL_WE === 1'b0);
      check($sformatf("%s abort edge %0d codes", name, edge_index),
            CODE_A === 3'd0 && CODE_B === 3'd0);
      check($sformatf("%s abort edge %0d switch", name, edge_index),
            PWR_ON_WEAK === (edge_index < 3));
    end
    repeat (3) @(posedge CLK);
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  initial begin
    $timeformat(-9, 0, " ns", 12);
    set_replica('1, '1, '1, '1, 0, 0);

    // Reset, before any clock edge
    #2 RST_N = 1'b0;
    #3;
    check("outputs known in reset", !$isunknown(outputs));
    check("outputs 0 in reset", outputs === '0);
    repeat (3) @(posedge CLK);
    @(negedge CLK) RST_N = 1'b1;
    repeat (2) @(posedge CLK);
    #1;
    check("outputs 0 after reset", outputs === '0);

    // Every code passes
    set_replica(8'hFF, 8'hFF, 8'hFF, 8'hFF, 3, 4);
    wake_up("all", 3'd3, 3'd3, 1'b0);
    sleep("all");

    // Windows at the low and high ends
    set_replica(8'h07, 8'h07, 8'hE0, 8'hE0, 0, 7);
    wake_up("ends 0..2 5..7", 3'd1, 3'd6, 1'b0);
    sleep("ends 0..2 5..7");

    set_replica(8'h01, 8'h01, 8'h80, 8'h80, 7, 0);
    wake_up("ends 0 7", 3'd0, 3'd7, 1'b0);
    sleep("ends 0 7");

    // A code must pass both patterns
    set_replica(8'h3F, 8'hFC, 8'hFF, 8'hF0, 5, 2);
    wake_up("both patterns", 3'd3, 3'd5, 1'b0);
    sleep("both patterns");

    // Equal runs take the lower, a longer run wins
    set_replica(8'h33, 8'h33, 8'h66, 8'h66, 1, 6);
    wake_up("equal runs", 3'd1, 3'd2, 1'b0);
    sleep("equal runs");

    set_replica(8'h0D, 8'h0D, 8'hE3, 8'hE3, 2, 5);
    wake_up("longer run", 3'd3, 3'd6, 1'b0);
    sleep("longer run");

    // No code passes
    set_replica(8'h00, 8'hFF, 8'hFF, 8'hFF, 4, 1);
    wake_up("none on A", 3'd3, 3'd3, 1'b1);
    sleep("none on A");

    set_replica(8'h18, 8'h18, 8'hFF, 8'h00, 3, 7);
    wake_up("none on B", 3'd4, 3'd3, 1'b1);
    sleep("none on B");

    set_replica(8'h00, 8'h00, 8'h00, 8'h00, 6, 3);
    wake_up("none", 3'd3, 3'd3, 1'b1);
    sleep("none");

    // Interrupted wake-ups, then a full one clears CAL_ERR
    set_replica(8'hFF, 8'hFF, 8'hFF, 8'hFF, 0, 0);
    abort("in power-up", 2);
    abort("in search", 12);
    wake_up("after abort", 3'd3, 3'd3, 1'b0);
    sleep("after abort");

    $display("%0d passed, %0d failed", passed, failed);
    $display("unknown outputs: %0d", unknown);
    if (failed != 0) $fatal(1, "tb_etaram_cal failed");
    $finish;
  end

endmodule
