// ==============================================================================
// etaram_cal_cosim.sv       etaram_cal on one input and one output vector
// ==============================================================================

`timescale 1ns / 1ps

// d_cosim lists each vector most significant bit first, so an instance reads
//   a<name> [q15 q14 ... q0 wake rst_n clk]
//   + [ready cal_err pwr_on_weak pwr_on cal cal_we cal_d
//   +  code_a2 code_a1 code_a0 code_b2 code_b1 code_b0] <model>
//
// The bits are packed as follows.
//
//   inputs[18:3]   Q_CAL[15:0]
//   inputs[2]      WAKE
//   inputs[1]      RST_N
//   inputs[0]      CLK
//
//   outputs[12]    READY
//   outputs[11]    CAL_ERR
//   outputs[10]    PWR_ON_WEAK
//   outputs[9]     PWR_ON
//   outputs[8]     CAL
//   outputs[7]     CAL_WE
//   outputs[6]     CAL_D
//   outputs[5:3]   CODE_A[2:0]
//   outputs[2:0]   CODE_B[2:0]

module etaram_cal_cosim (
  input  logic [18:0] inputs,
  output logic [12:0] outputs
);

  logic [18:0] held = '0;

  // An input between the bridge thresholds arrives as x. It keeps its last
  // valid level here, because Verilog takes 0 to x and x to 1 as two rising
  // edges of CLK.
  always @(inputs) begin
    for (int bit_index = 0; bit_index < 19; bit_index++) begin
      if (inputs[bit_index] === 1'b0 || inputs[bit_index] === 1'b1) begin
        held[bit_index] = inputs[bit_index];
      end
    end
  end

  etaram_cal cal (
    .CLK         (held[0]),
    .RST_N       (held[1]),
    .WAKE        (held[2]),
    .Q_CAL       (held[18:3]),
    .PWR_ON_WEAK (outputs[10]),
    .PWR_ON      (outputs[9]),
    .CAL         (outputs[8]),
    .CAL_WE      (outputs[7]),
    .CAL_D       (outputs[6]),
    .CODE_A      (outputs[5:3]),
    .CODE_B      (outputs[2:0]),
    .READY       (outputs[12]),
    .CAL_ERR     (outputs[11])
  );

endmodule
