# ==============================================================================
# etaram_cal.sdc            Clock and port budgets of the calibration logic
# ==============================================================================

current_design etaram_cal

# Clock
create_clock -name CLK -period 1000 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Inputs
# WAKE, RST_N and Q_CAL are launched at the rising edge by the node and by
# the macro's calibration latches. The minimum delay counts from the ideal
# edge, ahead of this block's clock tree, which is pessimistic for hold.
set inputs [get_ports {RST_N WAKE Q_CAL[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock CLK -max 600 $inputs
set_input_delay -clock CLK -min 0 $inputs

# Outputs
set_load 0.02 [all_outputs]
set_output_delay -clock CLK -max 200 [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
