// ==============================================================================
// model_harness.svh         State machine and model with the node's pins
// ==============================================================================

// Included at the top of a testbench module. Node inputs change INPUT_NS
// after a rising edge, and DOUT is sampled SAMPLE_NS after it, the latest
// time at which it must be valid.

localparam real PERIOD_NS = 1000.0;
localparam real INPUT_NS  = 100.0;
localparam real SAMPLE_NS = 350.0;
localparam int  READY_CYCLES = 32;
localparam real VRET = 0.40;

real VDD, VSS, VDDH;

logic        CLK = 1'b0;
logic        RST_N = 1'b0;
logic        WAKE = 1'b0;
logic [6:0]  A = '0;
logic [15:0] D = '0;
logic        WE = 1'b0;
logic        EN = 1'b0;
logic [15:0] DOUT, QCAL_H;
logic        PWR_ON_WEAK, PWR_ON, CAL, CAL_WE, CAL_D, READY, CAL_ERR;
logic [2:0]  CODE_A, CODE_B;

etaram_model model (.*);

etaram_cal cal (
  .CLK, .RST_N, .WAKE, .Q_CAL(QCAL_H), .PWR_ON_WEAK, .PWR_ON, .CAL, .CAL_WE, .CAL_D,
  .CODE_A, .CODE_B, .READY, .CAL_ERR
);

`include "model_windows.svh"

always #(PERIOD_NS / 2) CLK = ~CLK;

task automatic next_edge();
  @(posedge CLK);
  #(INPUT_NS);
endtask

// Reset with VDD at the retention level, then ready to wake
task automatic start_in_retention();
  VSS = 0.0;
  #1;
  VDD = VRET;
  VDDH = model.vddh_corner;
  $display("* model parameters of corner %s", model.corner);
  repeat (2) next_edge();
  RST_N = 1'b1;
  next_edge();
endtask
