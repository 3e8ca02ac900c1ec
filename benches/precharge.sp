* ==============================================================================
* precharge.sp                   precharge of a fully discharged read bitline
* ==============================================================================
* Column 0 carries its real load: the M7 drains of its 129 cells, idle with
* RWL low and node A held at VDDP, the read inverter's gates and the wiring
* of 129 extracted tiles. The other columns' bitlines carry 129 whole tiles
* each. All bitlines start at 0 V and PRE_B falls at 100 ns.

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
* PRE_B from the phase generator's driver
* ------------------------------------------------------------------------------
vpre  pre_i_s 0 pwl(0 {vddh} 100n {vddh} 102n 0)
rpre  pre_i_s pre_i 1k
xpdrv pre_i vss vss vddh vddh pre_b sky130_fd_sc_hd__buf_8

* 100 um of PRE_B wire at the project's 0.1 fF/um estimate
cwpre pre_b 0 10f

* ------------------------------------------------------------------------------
* Precharge and bitlines
* ------------------------------------------------------------------------------
xpre pre_b rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12
+ rbl13 rbl14 rbl15 vddp vss etaram_precharge

* idle cells of column 0, M7 with RWL low and node A at VDDP
.subckt idle_m7 rbl a vss
x0 rbl vss a vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x1 rbl vss a vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2 rbl vss a vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3 rbl vss a vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x4 rbl vss a vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x5 rbl vss a vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x6 rbl vss a vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x7 rbl vss a vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends idle_m7

xi0  rbl0 vddp vss idle_m7
xi1  rbl0 vddp vss idle_m7
xi2  rbl0 vddp vss idle_m7
xi3  rbl0 vddp vss idle_m7
xi4  rbl0 vddp vss idle_m7
xi5  rbl0 vddp vss idle_m7
xi6  rbl0 vddp vss idle_m7
xi7  rbl0 vddp vss idle_m7
xi8  rbl0 vddp vss idle_m7
xi9  rbl0 vddp vss idle_m7
xi10 rbl0 vddp vss idle_m7
xi11 rbl0 vddp vss idle_m7
xi12 rbl0 vddp vss idle_m7
xi13 rbl0 vddp vss idle_m7
xi14 rbl0 vddp vss idle_m7
xi15 rbl0 vddp vss idle_m7
xi16 rbl0 vss vddp vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw0  rbl0 0 67.98f  $ 129 tiles, RBL wiring

* read inverter of column 0 as its load
xbp  x0 rbl0 vddp vddp sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn  x0 rbl0 vss  vss  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cl1  rbl1  0 103.85f  $ 129 tiles, RBL total
cl2  rbl2  0 103.85f  $ 129 tiles, RBL total
cl3  rbl3  0 103.85f  $ 129 tiles, RBL total
cl4  rbl4  0 103.85f  $ 129 tiles, RBL total
cl5  rbl5  0 103.85f  $ 129 tiles, RBL total
cl6  rbl6  0 103.85f  $ 129 tiles, RBL total
cl7  rbl7  0 103.85f  $ 129 tiles, RBL total
cl8  rbl8  0 103.85f  $ 129 tiles, RBL total
cl9  rbl9  0 103.85f  $ 129 tiles, RBL total
cl10 rbl10 0 103.85f  $ 129 tiles, RBL total
cl11 rbl11 0 103.85f  $ 129 tiles, RBL total
cl12 rbl12 0 103.85f  $ 129 tiles, RBL total
cl13 rbl13 0 103.85f  $ 129 tiles, RBL total
cl14 rbl14 0 103.85f  $ 129 tiles, RBL total
cl15 rbl15 0 103.85f  $ 129 tiles, RBL total

.ic v(rbl0)=0 v(rbl1)=0 v(rbl2)=0 v(rbl3)=0 v(rbl4)=0 v(rbl5)=0 v(rbl6)=0 v(rbl7)=0
.ic v(rbl8)=0 v(rbl9)=0 v(rbl10)=0 v(rbl11)=0 v(rbl12)=0 v(rbl13)=0 v(rbl14)=0 v(rbl15)=0

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
.csparam half = {vddh / 2}

.control
set num_threads=1
save v(pre_b) v(rbl0) v(vddp)
tran 0.5n 1.2u 0 2n
let gap = v(vddp) - v(rbl0)
meas tran settle trig v(pre_b) val=$&half fall=1 targ gap val=0.01 fall=1
let precharge_ns = settle * 1e9
print precharge_ns
.endc
.end
