* ==============================================================================
* rbuf_delay.sp                  read buffer delay, bitline to DOUT
* ==============================================================================
* The bitline falls from VDDP to 0 in 300 ns, from a ramp behind 20 kohm
* into the load of 129 extracted tiles, with the output latch open as in a
* read cycle. The delay runs from the read inverter's output X at mid-swing,
* where the bitline passes the buffer's trip point, to DOUT at mid-swing.
* The bitline's own time to the trip point is budgeted apart, and the trip
* point itself is the margin bench's concern. The calibration latch is
* opened once at the start so that it holds a defined state, then closed.
* The output clamps are released at the same time and stay off.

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
* Inputs
* ------------------------------------------------------------------------------
.param t_ramp=100n ramp=300n
vrbl  rbl_s 0 pwl(0 {vdd} {t_ramp} {vdd} {t_ramp + ramp} 0)
rrbl  rbl_s rbl 20k
crbl  rbl   0 103.85f  $ 129 tiles, RBL total

* latch clocks from the phase generator's drivers
vlato lato_i_s 0 pwl(0 0 10n 0 12n {vddh})
rlato lato_i_s lato_i 1k
xlo1  lato_i vss vss vddh vddh lato  sky130_fd_sc_hd__buf_4
xlo2  lato_i vss vss vddh vddh latob sky130_fd_sc_hd__inv_4
vlatc latc_i_s 0 pwl(0 0 10n 0 12n {vddh} 40n {vddh} 42n 0)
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
xrb0  rbl vgnd lato latob latc latcb iso dout qcal vddp vss etaram_rbuf
cdout dout 0 10f
.include $ROOT/cells/etaram_ls.spice
xlsq  qcal qcal_h vdd vddh vss etaram_ls
xqr   qcal_h vss vss vddh vddh qr sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
.csparam half = {vdd / 2}

.control
set num_threads=1
save v(rbl) v(dout) v(xrb0.x)
tran 0.5n 600n 0 2n
* the latch opening at 10 ns can bump X, so both edges are taken after the
* ramp starts
meas tran delay trig v(xrb0.x) val=$&half td=100n rise=1 targ v(dout) val=$&half td=100n rise=1
let rbuf_delay_ns = delay * 1e9
print rbuf_delay_ns
.endc
.end
