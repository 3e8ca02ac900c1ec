// ==============================================================================
// etaram_cal.sv             Power sequencing and VGND trim search
// ==============================================================================

`timescale 1ns / 1ps

// Every output is a flop that changes just after the rising edge starting the
// cycle that it commands. The macro must use CAL, CAL_WE and CAL_D as it uses
// the codes, without its transparent-low input latches, which would delay
// them by a cycle. WAKE must meet setup and hold at the rising edge, like A.

module etaram_cal (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        WAKE,
  input  logic [15:0] Q_CAL,
  output logic        PWR_ON_WEAK,
  output logic        PWR_ON,
  output logic        CAL,
  output logic        CAL_WE,
  output logic        CAL_D,
  output logic [2:0]  CODE_A,
  output logic [2:0]  CODE_B,
  output logic        READY,
  output logic        CAL_ERR
);

  `include "etaram_code_table.svh"

  // ----------------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------------

  typedef enum logic [2:0] {
    SLEEP,
    POWER,
    WRITE,
    SETTLE,
    READ,
    CHOOSE,
    ACTIVE,
    DRAIN
  } state_t;

  localparam logic [2:0] POWER_CYCLES = 3'd4;
  localparam logic [2:0] DRAIN_CYCLES = 3'd2;

  // Binary as written: the retention and power benches find the state's
  // flops by name in the synthesised netlist
  (* fsm_encoding = "none" *) state_t state;
  logic [2:0] count;
  logic [7:0] pass_a;
  logic [7:0] pass_b;

  logic        calibrating;
  logic        enable;
  logic        clk_gated;
  logic [15:0] expected;
  logic        fail_a;
  logic        fail_b;
  logic [3:0]  choice_a;
  logic [3:0]  choice_b;

  assign calibrating = state == POWER || state == WRITE || state == SETTLE
                    || state == READ  || state == CHOOSE;

  // The registers are clocked only in a cycle that can change them: in
  // SLEEP when WAKE rises, in ACTIVE when WAKE falls, in every other state
  // always. So the state holds in retention and the flops draw no clock
  // power in use.
  always_comb begin
    case (state)
      SLEEP:   enable = WAKE;
      ACTIVE:  enable = !WAKE;
      default: enable = 1'b1;
    endcase
  end

  // Clock gate: the enable passes while CLK is low, so the gated clock has
  // no glitch. Synthesis takes the kit's gate cell; simulation its latch.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(CLK), .GATE(enable), .GCLK(clk_gated));
`else
  logic enable_latched;
  always_latch begin
    if (!CLK) enable_latched = enable;
  end
  assign clk_gated = CLK & enable_latched;
`endif

  // ----------------------------------------------------------------------------
  // Replica row check
  // ----------------------------------------------------------------------------

  // Column j is written with CAL_D xor (j odd), and CAL_D holds the pattern
  // through the reads that follow the write
  assign expected = CAL_D ? 16'h5555 : 16'hAAAA;
  assign fail_a   = Q_CAL[7:0]  != expected[7:0];
  assign fail_b   = Q_CAL[15:8] != expected[15:8];

  assign choice_a = etaram_code_choice(pass_a);
  assign choice_b = etaram_code_choice(pass_b);

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk_gated or negedge RST_N) begin
    if (!RST_N) begin
      state       <= SLEEP;
      count       <= '0;
      pass_a      <= '0;
      pass_b      <= '0;
      PWR_ON_WEAK <= 1'b0;
      PWR_ON      <= 1'b0;
      CAL         <= 1'b0;
      CAL_WE      <= 1'b0;
      CAL_D       <= 1'b0;
      CODE_A      <= '0;
      CODE_B      <= '0;
      READY       <= 1'b0;
      CAL_ERR     <= 1'b0;
    end else begin

      // Sample the read of the cycle that ends here. CODE_A equals CODE_B
      // during the search and names the code that was read.
      if (state == READ) begin
        pass_a <= pass_a & ~({7'd0, fail_a} << CODE_A);
        pass_b <= pass_b & ~({7'd0, fail_b} << CODE_B);
      end

      // Abort a wake-up when WAKE falls, with the reset code
      if (calibrating && !WAKE) begin
        state  <= DRAIN;
        count  <= '0;
        CAL    <= 1'b0;
        CAL_WE <= 1'b0;
        CAL_D  <= 1'b0;
        CODE_A <= '0;
        CODE_B <= '0;
      end else begin
        case (state)

          // Narrow switch first, to limit the dip on the cell rail
          SLEEP: begin
            state       <= POWER;
            count       <= '0;
            pass_a      <= '1;
            pass_b      <= '1;
            PWR_ON_WEAK <= 1'b1;
            CODE_A      <= '0;
            CODE_B      <= '0;
            CAL_ERR     <= 1'b0;
          end

          POWER: begin
            count  <= count + 3'd1;
            PWR_ON <= 1'b1;
            if (count == POWER_CYCLES - 3'd1) begin
              state  <= WRITE;
              CAL    <= 1'b1;
              CAL_WE <= 1'b1;
              CAL_D  <= 1'b1;
            end
          end

          // The second pattern gets one dummy read at code 0 so that VGND
          // settles after the step down from code 7
          WRITE: begin
            CAL_WE <= 1'b0;
            if (CAL_D) state <= READ;
            else       state <= SETTLE;
          end

          SETTLE: begin
            state <= READ;
          end

          READ: begin
            if (CODE_A != 3'd7) begin
              CODE_A <= CODE_A + 3'd1;
              CODE_B <= CODE_B + 3'd1;
            end else if (CAL_D) begin
              state  <= WRITE;
              CAL_WE <= 1'b1;
              CAL_D  <= 1'b0;
              CODE_A <= '0;
              CODE_B <= '0;
            end else begin
              state <= CHOOSE;
            end
          end

          CHOOSE: begin
            state   <= ACTIVE;
            CAL     <= 1'b0;
            CODE_A  <= choice_a[2:0];
            CODE_B  <= choice_b[2:0];
            CAL_ERR <= choice_a[3] | choice_b[3];
            READY   <= 1'b1;
          end

          ACTIVE: begin
            if (!WAKE) begin
              state <= DRAIN;
              count <= '0;
              READY <= 1'b0;
            end
          end

          // Keep the array powered for the access in progress and one more
          // cycle, so that its DOUT holds past the edge where it is sampled
          DRAIN: begin
            count <= count + 3'd1;
            if (count == DRAIN_CYCLES - 3'd1) begin
              state       <= SLEEP;
              PWR_ON_WEAK <= 1'b0;
              PWR_ON      <= 1'b0;
            end
          end
        endcase
      end
    end
  end

endmodule
