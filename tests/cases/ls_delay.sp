* etaram_ls delay, both edges, into 10 fF
* ==============================================================================
* ls_delay.sp                    Level shifter delay and input load
* ==============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/etaram_ls.spice
.param vdd=0.60 vddh=1.80 vret=0.40

VH vddh_rail 0 {vddh}
VL vddl_rail 0 {vdd}
VIN source 0 PWL(0 0 200n 0 202n {vdd} 600n {vdd} 602n 0 1000n 0)
RIN source in 1k
XLS in out vddl_rail vddh_rail 0 etaram_ls
CL out 0 10f

.control
set num_threads=1
tran 0.1n 1000n 0 2n
let low_half = v(vddl_rail)[0]/2
let high_half = v(vddh_rail)[0]/2
meas tran rise trig v(in) val=$&low_half rise=1 targ v(out) val=$&high_half rise=1
meas tran fall trig v(in) val=$&low_half fall=1 targ v(out) val=$&high_half fall=1
meas tran input_charge integ i(VIN) from=199n to=400n
let ls_rise_ns = rise*1e9
let ls_fall_ns = fall*1e9
let ls_input_ff = -input_charge/v(vddl_rail)[0]*1e15
print ls_rise_ns ls_fall_ns ls_input_ff
.endc
.end
