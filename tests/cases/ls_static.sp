* etaram_ls static current, active and retention
* ==============================================================================
* ls_static.sp                   Level shifter static current
* ==============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/etaram_ls.spice
.param vdd=0.60 vddh=1.80 vret=0.40

* The default gmin of 1e-12 S across every junction adds about 1.8 pA per
* reverse-biased junction at 1.8 V, larger than the real leakage here.
.option gmin=1e-15 abstol=1e-15

* Active rail, input high then low
VHA vddh_active 0 {vddh}
VLA vddl_active 0 {vdd}
VINA source_active 0 PWL(0 0 100n 0 102n {vdd} 10u {vdd} 10.002u 0 20u 0)
RINA source_active in_active 1k
XACTIVE in_active out_active vddl_active vddh_active 0 etaram_ls
CLA out_active 0 10f

* Retention entry with the input high, rail and input fall together
VHH vddh_hold_high 0 {vddh}
VLH vddl_hold_high 0 PWL(0 {vdd} 1u {vdd} 2u {vret} 20u {vret})
VINH source_hold_high 0 PWL(0 0 100n 0 102n {vdd} 1u {vdd} 2u {vret} 20u {vret})
RINH source_hold_high in_hold_high 1k
XHOLDHIGH in_hold_high out_hold_high vddl_hold_high vddh_hold_high 0 etaram_ls
CLH out_hold_high 0 10f

* Retention entry with the input low
VHL vddh_hold_low 0 {vddh}
VLL vddl_hold_low 0 PWL(0 {vdd} 1u {vdd} 2u {vret} 20u {vret})
RINL 0 in_hold_low 1k
XHOLDLOW in_hold_low out_hold_low vddl_hold_low vddh_hold_low 0 etaram_ls
CLL out_hold_low 0 10f

.control
set num_threads=1
tran 1n 20u 0 20n

meas tran active_high_vddh avg i(VHA) from=8u to=10u
meas tran active_high_vddl avg i(VLA) from=8u to=10u
meas tran active_low_vddh avg i(VHA) from=18u to=20u
meas tran active_low_vddl avg i(VLA) from=18u to=20u
meas tran hold_high_vddh avg i(VHH) from=18u to=20u
meas tran hold_high_vddl avg i(VLH) from=18u to=20u
meas tran hold_low_vddh avg i(VHL) from=18u to=20u
meas tran hold_low_vddl avg i(VLL) from=18u to=20u

* Output state at the end of each hold
meas tran out_active_high find v(out_active) at=9.9u
meas tran out_active_low find v(out_active) at=19.9u
meas tran out_hold_high find v(out_hold_high) at=19.9u
meas tran out_hold_low find v(out_hold_low) at=19.9u

let ls_leak_high_pa = -(active_high_vddh + active_high_vddl)*1e12
let ls_leak_low_pa = -(active_low_vddh + active_low_vddl)*1e12
let ls_ret_high_pa = -(hold_high_vddh + hold_high_vddl)*1e12
let ls_ret_low_pa = -(hold_low_vddh + hold_low_vddl)*1e12
let ls_leak_high_vddl_pa = -active_high_vddl*1e12
print ls_leak_high_pa ls_leak_low_pa ls_ret_high_pa ls_ret_low_pa ls_leak_high_vddl_pa

let high_level = 0.9*v(vddh_active)[0]
let low_level = 0.1*v(vddh_active)[0]
let ls_state_errors = (out_active_high lt high_level) + (out_active_low gt low_level) + (out_hold_high lt high_level) + (out_hold_low gt low_level)
print ls_state_errors
.endc
.end
