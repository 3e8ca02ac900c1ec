// ==============================================================================
// model_access.sv           The read path's two reads on the model
// ==============================================================================

`timescale 1ns / 1ps

// The sequence of benches/read_path.sp: row 2 holds 0xFEFE and row 3 0x0101
// on generator A's columns, the output latches start at 0x0101, and the two
// rows are read at the edges at 500 and 1500 ns with the code on pins.

module tb_model_access;

  real VDD, VSS, VDDH;

  logic        CLK = 1'b0;
  logic [6:0]  A = 7'd2;
  logic [15:0] D = '0;
  logic        WE = 1'b0;
  logic        EN = 1'b1;
  logic [15:0] DOUT, QCAL_H;
  logic        PWR_ON_WEAK = 1'b1;
  logic        PWR_ON = 1'b1;
  logic        CAL = 1'b0;
  logic        CAL_WE = 1'b0;
  logic        CAL_D = 1'b0;
  logic [2:0]  CODE_A, CODE_B;

  etaram_model model (.*);

  always #500 CLK = ~CLK;

  task automatic report(input int row, input logic [7:0] want);
    real last;
    last = -1.0;
    for (int column = 0; column < 8; column++)
      if (model.change_s[column] * 1e9 > last) last = model.change_s[column] * 1e9;
    #(900);
    $display("*@ read %0d %.4f %.6e %.6e %.6e %h %h", row, last, model.read_vgnd[0],
             model.read_high_level, model.read_low_level, DOUT[7:0], want);
  endtask

  initial begin
    int code;
    if (!$value$plusargs("code=%d", code) || code < 0 || code > 7) $fatal(1, "model_access: no +code=0..7");
    CODE_A = code[2:0];
    CODE_B = code[2:0];
    VSS = 0.0;
    #0.1;
    VDD = model.vdd_corner;
    VDDH = model.vddh_corner;
    model.store_word(2, 16'hFEFE);
    model.store_word(3, 16'h0101);
    model.latch = 16'h0101;
    model.driven = 16'h0101;
    $display("* model parameters of corner %s", model.corner);

    @(posedge CLK);
    #(2.0);
    report(2, 8'hFE);
    A = 7'd3;
    @(posedge CLK);
    #(2.0);
    report(3, 8'h01);
    $finish;
  end

endmodule
