// ==============================================================================
// logic_reset.sv            Reset of etaram_cal from unknown inputs
// ==============================================================================

`timescale 1ns / 1ps

// Every input starts unknown. RST_N then falls with the clock running and
// WAKE and Q_CAL still unknown; after it rises, WAKE and then Q_CAL become
// known. Each check counts the output bits that are x or z.

module tb_logic_reset;

  localparam real PERIOD_NS = 1000.0;

  logic        CLK = 1'bx;
  logic        RST_N = 1'bx;
  logic        WAKE = 1'bx;
  logic [15:0] Q_CAL = 'x;
  logic        PWR_ON_WEAK, PWR_ON, CAL, CAL_WE, CAL_D, READY, CAL_ERR;
  logic [2:0]  CODE_A, CODE_B;

  etaram_cal cal (.*);

  int unknown_outputs = 0;
  int checks = 0;

  task automatic check(input string when);
    logic [12:0] outputs;
    int          unknown;
    outputs = {PWR_ON_WEAK, PWR_ON, CAL, CAL_WE, CAL_D, CODE_A, CODE_B, READY, CAL_ERR};
    unknown = 0;
    foreach (outputs[bit_index]) if ($isunknown(outputs[bit_index])) unknown++;
    checks++;
    unknown_outputs += unknown;
    if (unknown) $display("* %s: %0d unknown outputs, %b", when, unknown, outputs);
  endtask

  task automatic cycles(input int count, input string when);
    repeat (count) begin
      #(PERIOD_NS / 2) CLK = 1'b1;
      #(PERIOD_NS / 4) check(when);
      #(PERIOD_NS / 4) CLK = 1'b0;
    end
  endtask

  initial begin
    bit ready_seen;

    #(PERIOD_NS);
    CLK = 1'b0;
    #(PERIOD_NS / 2);
    RST_N = 1'b0;
    #10 check("reset asserted");
    cycles(3, "in reset, WAKE and Q_CAL unknown");

    RST_N = 1'b1;
    cycles(2, "after reset, WAKE and Q_CAL unknown");
    WAKE = 1'b0;
    cycles(4, "after reset, WAKE low, Q_CAL unknown");

    // A replica row that reads 0x5555 at every code fails the second
    // pattern, so the wake-up ends with CAL_ERR
    Q_CAL = 16'h5555;
    WAKE = 1'b1;
    ready_seen = 1'b0;
    repeat (40) begin
      cycles(1, "wake-up after reset");
      if (READY === 1'b1) ready_seen = 1'b1;
    end
    if (!ready_seen) $display("* READY did not rise within 40 cycles after reset");
    WAKE = 1'b0;
    cycles(4, "sleep after the wake-up");

    $display("* %0d checks of 13 outputs", checks);
    $display("ready_after_reset = %0d", ready_seen);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
