* ==============================================================================
* vgnd_disturb.sp                VGND at the strobe with eight read buffers
* ==============================================================================
* One generator at code 3 feeds eight read buffers. Bitlines 0 to 6 fall
* from 200 ns, each from a ramp behind 20 kohm into the load of 129
* extracted tiles, while bitline 7 stays high, the worst pattern for the
* buffer whose nfet holds X low through VGND. The output latches close at
* the strobe, 500 ns after the read starts, where VGND is compared with its
* level before the read. The bitlines then return high and the code steps
* through 0 to 7, 600 ns each, for the static levels.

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

* ------------------------------------------------------------------------------
* Code lines from the state machine, code 3 for the read, then 0 to 7
* ------------------------------------------------------------------------------
vc0 c0_s 0 pwl(0 {vddh} 1000n {vddh} 1002n 0 1600n 0 1602n {vddh} 2200n {vddh} 2202n 0 2800n 0 2802n {vddh} 3400n {vddh} 3402n 0 4000n 0 4002n {vddh} 4600n {vddh} 4602n 0 5200n 0 5202n {vddh})
rc0 c0_s c0 1k
vc1 c1_s 0 pwl(0 {vddh} 1000n {vddh} 1002n 0 2200n 0 2202n {vddh} 3400n {vddh} 3402n 0 4600n 0 4602n {vddh})
rc1 c1_s c1 1k
vc2 c2_s 0 pwl(0 0 3400n 0 3402n {vddh})
rc2 c2_s c2 1k

* ------------------------------------------------------------------------------
* Bitlines: 0 to 6 fall and return, 7 stays high
* ------------------------------------------------------------------------------
.param t_read=200n ramp=300n t_back=800n
vrbl0 rbl0_s 0 pwl(0 {vdd} {t_read} {vdd} {t_read + ramp} 0 {t_back} 0 {t_back + 50n} {vdd})
rrbl0 rbl0_s rbl0 20k
crbl0 rbl0 0 103.85f  $ 129 tiles, RBL total
vrbl1 rbl1_s 0 pwl(0 {vdd} {t_read} {vdd} {t_read + ramp} 0 {t_back} 0 {t_back + 50n} {vdd})
rrbl1 rbl1_s rbl1 20k
crbl1 rbl1 0 103.85f  $ 129 tiles, RBL total
vrbl2 rbl2_s 0 pwl(0 {vdd} {t_read} {vdd} {t_read + ramp} 0 {t_back} 0 {t_back + 50n} {vdd})
rrbl2 rbl2_s rbl2 20k
crbl2 rbl2 0 103.85f  $ 129 tiles, RBL total
vrbl3 rbl3_s 0 pwl(0 {vdd} {t_read} {vdd} {t_read + ramp} 0 {t_back} 0 {t_back + 50n} {vdd})
rrbl3 rbl3_s rbl3 20k
crbl3 rbl3 0 103.85f  $ 129 tiles, RBL total
vrbl4 rbl4_s 0 pwl(0 {vdd} {t_read} {vdd} {t_read + ramp} 0 {t_back} 0 {t_back + 50n} {vdd})
rrbl4 rbl4_s rbl4 20k
crbl4 rbl4 0 103.85f  $ 129 tiles, RBL total
vrbl5 rbl5_s 0 pwl(0 {vdd} {t_read} {vdd} {t_read + ramp} 0 {t_back} 0 {t_back + 50n} {vdd})
rrbl5 rbl5_s rbl5 20k
crbl5 rbl5 0 103.85f  $ 129 tiles, RBL total
vrbl6 rbl6_s 0 pwl(0 {vdd} {t_read} {vdd} {t_read + ramp} 0 {t_back} 0 {t_back + 50n} {vdd})
rrbl6 rbl6_s rbl6 20k
crbl6 rbl6 0 103.85f  $ 129 tiles, RBL total
vrbl7 rbl7_s 0 {vdd}
rrbl7 rbl7_s rbl7 20k
crbl7 rbl7 0 103.85f  $ 129 tiles, RBL total

* ------------------------------------------------------------------------------
* Latch clocks from the phase generator's drivers
* ------------------------------------------------------------------------------
vlato lato_i_s 0 pwl(0 0 10n 0 12n {vddh} 700n {vddh} 702n 0)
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
* Generator, its eight buffers and their loads
* ------------------------------------------------------------------------------
xvg vgnd c0 c1 c2 vddp vddh vss etaram_vgnd
.include $ROOT/cells/etaram_ls.spice
xrb0 rbl0 vgnd lato latob latc latcb iso dout0 qcal0 vddp vss etaram_rbuf
cdout0 dout0 0 10f
xlsq0 qcal0 qcal_h0 vdd vddh vss etaram_ls
xrb1 rbl1 vgnd lato latob latc latcb iso dout1 qcal1 vddp vss etaram_rbuf
cdout1 dout1 0 10f
xlsq1 qcal1 qcal_h1 vdd vddh vss etaram_ls
xrb2 rbl2 vgnd lato latob latc latcb iso dout2 qcal2 vddp vss etaram_rbuf
cdout2 dout2 0 10f
xlsq2 qcal2 qcal_h2 vdd vddh vss etaram_ls
xrb3 rbl3 vgnd lato latob latc latcb iso dout3 qcal3 vddp vss etaram_rbuf
cdout3 dout3 0 10f
xlsq3 qcal3 qcal_h3 vdd vddh vss etaram_ls
xrb4 rbl4 vgnd lato latob latc latcb iso dout4 qcal4 vddp vss etaram_rbuf
cdout4 dout4 0 10f
xlsq4 qcal4 qcal_h4 vdd vddh vss etaram_ls
xrb5 rbl5 vgnd lato latob latc latcb iso dout5 qcal5 vddp vss etaram_rbuf
cdout5 dout5 0 10f
xlsq5 qcal5 qcal_h5 vdd vddh vss etaram_ls
xrb6 rbl6 vgnd lato latob latc latcb iso dout6 qcal6 vddp vss etaram_rbuf
cdout6 dout6 0 10f
xlsq6 qcal6 qcal_h6 vdd vddh vss etaram_ls
xrb7 rbl7 vgnd lato latob latc latcb iso dout7 qcal7 vddp vss etaram_rbuf
cdout7 dout7 0 10f
xlsq7 qcal7 qcal_h7 vdd vddh vss etaram_ls

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vgnd) v(rbl0) v(rbl7) v(dout0) v(dout7)
tran 1n 5.8u 0 5n
meas tran quiet avg v(vgnd) from=150n to=190n
meas tran strobe find v(vgnd) at=700n
meas tran peak max v(vgnd) from=200n to=700n
let vgnd_disturb_mv = abs(strobe - quiet) * 1000
let vgnd_peak_mv = (peak - quiet) * 1000
print vgnd_disturb_mv vgnd_peak_mv
meas tran level0 avg v(vgnd) from=1500n to=1600n
meas tran level1 avg v(vgnd) from=2100n to=2200n
meas tran level2 avg v(vgnd) from=2700n to=2800n
meas tran level3 avg v(vgnd) from=3300n to=3400n
meas tran level4 avg v(vgnd) from=3900n to=4000n
meas tran level5 avg v(vgnd) from=4500n to=4600n
meas tran level6 avg v(vgnd) from=5100n to=5200n
meas tran level7 avg v(vgnd) from=5700n to=5800n
let vgnd_code0_mv = level0 * 1000
let vgnd_code1_mv = level1 * 1000
let vgnd_code2_mv = level2 * 1000
let vgnd_code3_mv = level3 * 1000
let vgnd_code4_mv = level4 * 1000
let vgnd_code5_mv = level5 * 1000
let vgnd_code6_mv = level6 * 1000
let vgnd_code7_mv = level7 * 1000
print vgnd_code0_mv vgnd_code1_mv vgnd_code2_mv vgnd_code3_mv vgnd_code4_mv vgnd_code5_mv vgnd_code6_mv vgnd_code7_mv
.endc
.end
