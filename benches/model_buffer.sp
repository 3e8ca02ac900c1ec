* ==============================================================================
* model_buffer.sp                read buffer and latch delays
* ==============================================================================
* The drawn buffer on VGND from its generator at code 3, its clocks from the
* phase generator's drivers and its loads as in rbuf_delay.sp. Four events
* follow one another:
*   the bitline falls with the column's own fall time, output latch open
*   the calibration latch opens on a 1 held by the output latch
*   the bitline returns high and the output latch opens on it, DOUT falls
*   the calibration latch opens on the 0 now held

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd  vdd_s  0 {vdd}
rvdd  vdd_s  vdd 1
cvdd  vdd    0 100p
vvddh vddh_s 0 {vddh}
rvddh vddh_s vddh 1
cvddh vddh   0 100p
vvss  vss    0 0

* power switch on, as in etaram_ctrl
xsw vddp vddh vdd vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6

* VGND from its generator at code 3, code lines from the state machine
vc0 c0_s 0 {vddh}
rc0 c0_s c0 1k
vc1 c1_s 0 {vddh}
rc1 c1_s c1 1k
vc2 c2_s 0 0
rc2 c2_s c2 1k
xvg vgnd c0 c1 c2 vddp vddh vss etaram_vgnd

* ------------------------------------------------------------------------------
* Event times
* ------------------------------------------------------------------------------
* The command replaces the bitline ramp by the column block's own bitline
* from the wordline's rise, sets ramp to its length and trip to the
* buffer's trip point at VGND = 0.
.param ramp=300n trip=0.3
.param t_ramp=100n
.param t_strobe={t_ramp + ramp + 400n}
.param t_cal1={t_strobe + 100n}
.param t_back={t_cal1 + 400n}
.param t_open={t_back + 200n}
.param t_cal0={t_open + 400n}
.param t_stop={t_cal0 + 400n}

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
vrbl  rbl_s 0 pwl(0 {vdd} {t_ramp} {vdd} {t_ramp + ramp} 0 {t_back} 0 {t_back + 50n} {vdd})
rrbl  rbl_s rbl 1k
crbl  rbl   0 103.85f  $ 129 tiles, RBL total

* latch clocks from the phase generator's drivers
vlato lato_i_s 0 pwl(0 0 10n 0 12n {vddh} {t_strobe} {vddh} {t_strobe + 2n} 0
+ {t_open} 0 {t_open + 2n} {vddh} {t_open + 300n} {vddh} {t_open + 302n} 0)
rlato lato_i_s lato_i 1k
xlo1  lato_i vss vss vddh vddh lato  sky130_fd_sc_hd__buf_4
xlo2  lato_i vss vss vddh vddh latob sky130_fd_sc_hd__inv_4
vlatc latc_i_s 0 pwl(0 0 10n 0 12n {vddh} 40n {vddh} 42n 0
+ {t_cal1} 0 {t_cal1 + 2n} {vddh} {t_cal1 + 300n} {vddh} {t_cal1 + 302n} 0
+ {t_cal0} 0 {t_cal0 + 2n} {vddh} {t_cal0 + 300n} {vddh} {t_cal0 + 302n} 0)
rlatc latc_i_s latc_i 1k
xlc1  latc_i vss vss vddh vddh latc  sky130_fd_sc_hd__buf_4
xlc2  latc_i vss vss vddh vddh latcb sky130_fd_sc_hd__inv_4

* ISO from the control block's inverter, falling as the weak switch turns on
vpww  pwr_on_weak_s 0 pwl(0 0 10n 0 12n {vddh})
rpww  pwr_on_weak_s pwr_on_weak 1k
xiso  pwr_on_weak vss vss vddh vddh iso sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Read buffer and its loads
* ------------------------------------------------------------------------------
xrb   rbl vgnd lato latob latc latcb iso dout qcal vddp vss etaram_rbuf
cdout dout 0 10f
xlsq  qcal qcal_h vdd vddh vss etaram_ls
xqr   qcal_h vss vss vddh vddh qr sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
.csparam half = {vdd / 2}
.csparam half_h = {vddh / 2}
.csparam trip_level = {trip}
.csparam stop = {t_stop}
.csparam at_ramp = {t_ramp - 10n}
.csparam at_strobe = {t_strobe - 10n}
.csparam at_cal1 = {t_cal1 - 10n}
.csparam at_back = {t_back - 10n}
.csparam at_open = {t_open - 10n}
.csparam at_cal0 = {t_cal0 - 10n}
.csparam at_stop = {t_stop - 10n}

.control
set num_threads=1
save v(rbl) v(dout) v(lato) v(latc) v(qcal_h)
tran 0.5n $&stop 0 2n
meas tran t_buf_rise trig v(rbl) val=$&trip_level fall=1 td=$&at_ramp targ v(dout) val=$&half rise=1 td=$&at_ramp
meas tran t_qcal_rise trig v(latc) val=$&half_h rise=1 td=$&at_cal1 targ v(qcal_h) val=$&half_h rise=1 td=$&at_cal1
meas tran t_buf_fall trig v(lato) val=$&half_h rise=1 td=$&at_open targ v(dout) val=$&half fall=1 td=$&at_open
meas tran t_qcal_fall trig v(latc) val=$&half_h rise=1 td=$&at_cal0 targ v(qcal_h) val=$&half_h fall=1 td=$&at_cal0
* levels that show each latch held what it should
meas tran dout_ramp find v(dout) at=$&at_ramp
meas tran dout_strobe find v(dout) at=$&at_strobe
meas tran qcal_cal1 find v(qcal_h) at=$&at_cal1
meas tran qcal_back find v(qcal_h) at=$&at_back
meas tran dout_back find v(dout) at=$&at_back
meas tran dout_cal0 find v(dout) at=$&at_cal0
meas tran qcal_stop find v(qcal_h) at=$&at_stop
.endc
.end
