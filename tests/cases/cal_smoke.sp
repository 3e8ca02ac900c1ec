Etaram calibration state machine in d_cosim, smoke test
* ==============================================================================
* cal_smoke.sp              etaram_cal through sc_hd cells in ngspice
* ==============================================================================
* tools/build_cosim.sh build/cosim must have run first.

* ------------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------------

vvddh vddh 0 {vddh}

vclk   clk_src   0 pulse(0 {vddh} 0.5u 2n 2n 498n 1u)
vrst   rst_src   0 pwl(0 0 1.2u 0 1.202u {vddh})
vwake  wake_src  0 pwl(0 0 3.2u 0 3.202u {vddh} 32.2u {vddh} 32.202u 0)
rclk   clk_src   clk_in   1k
rrst   rst_src   rst_in   1k
rwake  wake_src  wake_in  1k

* ------------------------------------------------------------------------------
* Receivers of CLK, RST_N and WAKE
* ------------------------------------------------------------------------------

xrx_clk  clk_in  0 0 vddh vddh clk_rx  sky130_fd_sc_hd__buf_1
xrx_rst  rst_in  0 0 vddh vddh rst_rx  sky130_fd_sc_hd__buf_1
xrx_wake wake_in 0 0 vddh vddh wake_rx sky130_fd_sc_hd__buf_1

* Flop input and wire
crx_clk  clk_rx  0 5f
crx_rst  rst_rx  0 5f
crx_wake wake_rx 0 5f

* ------------------------------------------------------------------------------
* State machine
* ------------------------------------------------------------------------------

.model to_logic adc_bridge in_low={0.3*vddh} in_high={0.7*vddh}
+ rise_delay=200p fall_delay=200p
.model to_pin dac_bridge out_low=0 out_high={vddh} t_rise=200p t_fall=200p
.model etaram_cal_logic d_cosim simulation="ivlng" delay=0.5n
+ sim_args=["$ROOT/build/cosim/etaram_cal_cosim.vvp"]

arx_ctl [clk_rx rst_rx wake_rx] [d_clk d_rst_n d_wake] to_logic
arx_q [q15_rx q14_rx q13_rx q12_rx q11_rx q10_rx q9_rx q8_rx
+      q7_rx q6_rx q5_rx q4_rx q3_rx q2_rx q1_rx q0_rx]
+     [d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8
+      d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] to_logic

acal [d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8
+     d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_wake d_rst_n d_clk]
+    [d_ready d_cal_err d_pwr_on_weak d_pwr_on d_cal d_cal_we d_cal_d
+     d_code_a2 d_code_a1 d_code_a0 d_code_b2 d_code_b1 d_code_b0]
+    etaram_cal_logic

atx [d_ready d_cal_err d_pwr_on_weak d_pwr_on d_cal d_cal_we d_cal_d
+    d_code_a2 d_code_a1 d_code_a0 d_code_b2 d_code_b1 d_code_b0]
+   [l_ready l_cal_err l_pwr_on_weak l_pwr_on l_cal l_cal_we l_cal_d
+    l_code_a2 l_code_a1 l_code_a0 l_code_b2 l_code_b1 l_code_b0] to_pin

* ------------------------------------------------------------------------------
* Output drivers and pin loads
* ------------------------------------------------------------------------------

xtx_ready   l_ready       0 0 vddh vddh ready       sky130_fd_sc_hd__buf_2
xtx_cal_err l_cal_err     0 0 vddh vddh cal_err     sky130_fd_sc_hd__buf_2
xtx_weak    l_pwr_on_weak 0 0 vddh vddh pwr_on_weak sky130_fd_sc_hd__buf_2
xtx_pwr_on  l_pwr_on      0 0 vddh vddh pwr_on      sky130_fd_sc_hd__buf_2
xtx_cal     l_cal         0 0 vddh vddh cal         sky130_fd_sc_hd__buf_2
xtx_cal_we  l_cal_we      0 0 vddh vddh cal_we      sky130_fd_sc_hd__buf_2
xtx_cal_d   l_cal_d       0 0 vddh vddh cal_d       sky130_fd_sc_hd__buf_2
xtx_code_a2 l_code_a2     0 0 vddh vddh code_a2     sky130_fd_sc_hd__buf_2
xtx_code_a1 l_code_a1     0 0 vddh vddh code_a1     sky130_fd_sc_hd__buf_2
xtx_code_a0 l_code_a0     0 0 vddh vddh code_a0     sky130_fd_sc_hd__buf_2
xtx_code_b2 l_code_b2     0 0 vddh vddh code_b2     sky130_fd_sc_hd__buf_2
xtx_code_b1 l_code_b1     0 0 vddh vddh code_b1     sky130_fd_sc_hd__buf_2
xtx_code_b0 l_code_b0     0 0 vddh vddh code_b0     sky130_fd_sc_hd__buf_2

* Estimated loads until the macro is connected. PWR_ON drives the gate of
* the wide power switch.
cready       ready       0 10f
ccal_err     cal_err     0 10f
cpwr_on_weak pwr_on_weak 0 20f
cpwr_on      pwr_on      0 100f
ccal         cal         0 20f
ccal_we      cal_we      0 20f
ccal_d       cal_d       0 20f
ccode_a2     code_a2     0 15f
ccode_a1     code_a1     0 15f
ccode_a0     code_a0     0 15f
ccode_b2     code_b2     0 15f
ccode_b1     code_b1     0 15f
ccode_b0     code_b0     0 15f

* ------------------------------------------------------------------------------
* Replica row stand-in
* ------------------------------------------------------------------------------
* Columns 0 to 7 read back right only when CODE_A[2] xor CODE_A[1] is 1,
* which is codes 2 to 5. An even column reads xnor3(CAL_D, CODE_A[2],
* CODE_A[1]) and an odd one its complement, so a failing code returns the
* wrong bit in both patterns. Columns 8 to 15 always read CAL_D xor (j odd),
* so every code passes. The code table gives 3 for both.

xrep_a_even cal_d code_a2 code_a1 0 0 vddh vddh q_a_even sky130_fd_sc_hd__xnor3_1
xrep_a_odd  cal_d code_a2 code_a1 0 0 vddh vddh q_a_odd  sky130_fd_sc_hd__xor3_1
xrep_b_even cal_d               0 0 vddh vddh q_b_even sky130_fd_sc_hd__buf_1
xrep_b_odd  cal_d               0 0 vddh vddh q_b_odd  sky130_fd_sc_hd__inv_1

xrx_q0  q_a_even 0 0 vddh vddh q0_rx  sky130_fd_sc_hd__buf_1
xrx_q1  q_a_odd  0 0 vddh vddh q1_rx  sky130_fd_sc_hd__buf_1
xrx_q2  q_a_even 0 0 vddh vddh q2_rx  sky130_fd_sc_hd__buf_1
xrx_q3  q_a_odd  0 0 vddh vddh q3_rx  sky130_fd_sc_hd__buf_1
xrx_q4  q_a_even 0 0 vddh vddh q4_rx  sky130_fd_sc_hd__buf_1
xrx_q5  q_a_odd  0 0 vddh vddh q5_rx  sky130_fd_sc_hd__buf_1
xrx_q6  q_a_even 0 0 vddh vddh q6_rx  sky130_fd_sc_hd__buf_1
xrx_q7  q_a_odd  0 0 vddh vddh q7_rx  sky130_fd_sc_hd__buf_1
xrx_q8  q_b_even 0 0 vddh vddh q8_rx  sky130_fd_sc_hd__buf_1
xrx_q9  q_b_odd  0 0 vddh vddh q9_rx  sky130_fd_sc_hd__buf_1
xrx_q10 q_b_even 0 0 vddh vddh q10_rx sky130_fd_sc_hd__buf_1
xrx_q11 q_b_odd  0 0 vddh vddh q11_rx sky130_fd_sc_hd__buf_1
xrx_q12 q_b_even 0 0 vddh vddh q12_rx sky130_fd_sc_hd__buf_1
xrx_q13 q_b_odd  0 0 vddh vddh q13_rx sky130_fd_sc_hd__buf_1
xrx_q14 q_b_even 0 0 vddh vddh q14_rx sky130_fd_sc_hd__buf_1
xrx_q15 q_b_odd  0 0 vddh vddh q15_rx sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* cycles counts the rising CLK edges after WAKE rises, up to the one that
* raises READY. drain_cycles counts them from WAKE falling to PWR_ON falling.

.control
save clk_rx wake_rx ready pwr_on cal_err code_a2 code_a1 code_a0
+    code_b2 code_b1 code_b0 vddh
tran 1n 40u 0 20n

let vth = 0.5 * v(vddh)[0]
meas tran t_wake  when v(wake_rx)=$&vth rise=1
meas tran t_ready when v(ready)=$&vth rise=1
meas tran t_sleep when v(wake_rx)=$&vth fall=1
meas tran t_off   when v(pwr_on)=$&vth fall=1

let clk = v(clk_rx)
let count = length(clk)
let cycles = 0
let drain_cycles = 0
let index = 1
while index lt count
  if clk[index] gt vth
    if clk[index - 1] le vth
      let step = time[index] - time[index - 1]
      let edge = time[index - 1] + step * (vth - clk[index - 1]) / (clk[index] - clk[index - 1])
      if edge gt t_wake
        if edge lt t_ready
          let cycles = cycles + 1
        end
      end
      if edge gt t_sleep
        if edge lt t_off
          let drain_cycles = drain_cycles + 1
        end
      end
    end
  end
  let index = index + 1
end

let sample = t_ready + 500n
meas tran a2 find v(code_a2) at=$&sample
meas tran a1 find v(code_a1) at=$&sample
meas tran a0 find v(code_a0) at=$&sample
meas tran b2 find v(code_b2) at=$&sample
meas tran b1 find v(code_b1) at=$&sample
meas tran b0 find v(code_b0) at=$&sample
meas tran err find v(cal_err) at=$&sample
let code_a = 4 * (a2 gt vth) + 2 * (a1 gt vth) + (a0 gt vth)
let code_b = 4 * (b2 gt vth) + 2 * (b1 gt vth) + (b0 gt vth)
let cal_err = err gt vth
print cycles
print code_a
print code_b
print cal_err
print drain_cycles
.endc
