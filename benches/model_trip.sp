* ==============================================================================
* model_trip.sp                  read inverter trip point against VGND
* ==============================================================================
* One read buffer with its bitline swept at each VGND level of the model's
* grid. VGND is forced through 10 ohm. Both latches are open, so that no
* latch of the DC solution is left bistable.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd  vdd_s  0 {vdd}
rvdd  vdd_s  vdd 1
vvddh vddh_s 0 {vddh}
rvddh vddh_s vddh 1
vvss  vss    0 0

* power switch on, as in etaram_ctrl
xsw vddp vddh vdd vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6

* ------------------------------------------------------------------------------
* Read buffer
* ------------------------------------------------------------------------------
vvgnd vgnd_s 0 0
rvgnd vgnd_s vgnd 10
rlato  lato  vddh 1k
rlatob latob vss  1k
rlatc  latc  vddh 1k
rlatcb latcb vss  1k
riso   iso   vss  1k
vrbl  rbl 0 0
xrb   rbl vgnd lato latob latc latcb iso dout qcal vddp vss etaram_rbuf

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
.csparam rbl_step = {vdd / 512}
.csparam rbl_stop = {vdd * 1025 / 1024}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
compose levels values 0 0.25m 0.5m 1m 2m 4m 8m 16m 32m 64m 128m
foreach index 0 1 2 3 4 5 6 7 8 9 10
  let level = levels[$index]
  alter vvgnd dc = $&level
  dc vrbl 0 $&rbl_stop $&rbl_step
  wrdata trip_{$index}.txt v(vgnd) v(xrb.x)
end
.endc
.end
