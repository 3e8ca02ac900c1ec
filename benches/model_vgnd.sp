* ==============================================================================
* model_vgnd.sp                  VGND of a generator with eight read buffers
* ==============================================================================
* The drawn generator with its 128 leakers feeds eight read buffers, and
* 384 or 896 more leakers of the same size and junctions stand for taller
* columns. The DC level of VGND is taken at codes 0 and 7 over VDDP,
* once with every bitline at VDDP and once with seven at 0 and one at VDDP.
* The buffers' latches are open, so that no latch of the DC solution is
* left bistable.

.option gmin=1e-15 abstol=1e-15

* ------------------------------------------------------------------------------
* Supplies, VDD swept through the power switch
* ------------------------------------------------------------------------------
vvdd  vdd_s  0 {vdd}
rvdd  vdd_s  vdd 1
vvddh vddh_s 0 {vddh}
rvddh vddh_s vddh 1
vvss  vss    0 0

* power switch on, as in etaram_ctrl
xsw vddp vddh vdd vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6

* ------------------------------------------------------------------------------
* Generator, code lines from the state machine
* ------------------------------------------------------------------------------
vc0 c0_s 0 0
rc0 c0_s c0 1k
vc1 c1_s 0 0
rc1 c1_s c1 1k
vc2 c2_s 0 0
rc2 c2_s c2 1k
xvg vgnd c0 c1 c2 vddp vddh vss etaram_vgnd

* ------------------------------------------------------------------------------
* More leakers, 32 to a group
* ------------------------------------------------------------------------------
.subckt leakers32 vddp vgnd vss
x0   vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the generator's leaker
x1   vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x2   vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x3   vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x4   vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x5   vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x6   vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x7   vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x8   vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x9   vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x10  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x11  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x12  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x13  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x14  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x15  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x16  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x17  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x18  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x19  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x20  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x21  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x22  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x23  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x24  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x25  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x26  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x27  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x28  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x29  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x30  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
x31  vddp vss vgnd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as x0
.ends leakers32

* Groups marked 512 are enabled for 512 leakers, and those marked 1024 as
* well for 1,024.
*512 xla0 vddp vgnd vss leakers32
*512 xla1 vddp vgnd vss leakers32
*512 xla2 vddp vgnd vss leakers32
*512 xla3 vddp vgnd vss leakers32
*512 xla4 vddp vgnd vss leakers32
*512 xla5 vddp vgnd vss leakers32
*512 xla6 vddp vgnd vss leakers32
*512 xla7 vddp vgnd vss leakers32
*512 xla8 vddp vgnd vss leakers32
*512 xla9 vddp vgnd vss leakers32
*512 xla10 vddp vgnd vss leakers32
*512 xla11 vddp vgnd vss leakers32
*1024 xlb0 vddp vgnd vss leakers32
*1024 xlb1 vddp vgnd vss leakers32
*1024 xlb2 vddp vgnd vss leakers32
*1024 xlb3 vddp vgnd vss leakers32
*1024 xlb4 vddp vgnd vss leakers32
*1024 xlb5 vddp vgnd vss leakers32
*1024 xlb6 vddp vgnd vss leakers32
*1024 xlb7 vddp vgnd vss leakers32
*1024 xlb8 vddp vgnd vss leakers32
*1024 xlb9 vddp vgnd vss leakers32
*1024 xlb10 vddp vgnd vss leakers32
*1024 xlb11 vddp vgnd vss leakers32
*1024 xlb12 vddp vgnd vss leakers32
*1024 xlb13 vddp vgnd vss leakers32
*1024 xlb14 vddp vgnd vss leakers32
*1024 xlb15 vddp vgnd vss leakers32

* ------------------------------------------------------------------------------
* Read buffers
* ------------------------------------------------------------------------------
* Bitlines 0 to 6 share one node, which rup and rdown tie to VDDP, or to 0
* once the loop has swapped them. The buffers' inputs draw no DC current,
* so the open resistor of 1 Tohm leaves the node within 1e-9 of its rail.
rlato  lato  vddh 1k
rlatob latob vss  1k
rlatc  latc  vddh 1k
rlatcb latcb vss  1k
riso   iso   vss  1k
rup    rbls  vddp 1k
rdown  rbls  vss  1e12
rhigh  rblh  vddp 1k
xrb0 rbls vgnd lato latob latc latcb iso dout0 qcal0 vddp vss etaram_rbuf
xrb1 rbls vgnd lato latob latc latcb iso dout1 qcal1 vddp vss etaram_rbuf
xrb2 rbls vgnd lato latob latc latcb iso dout2 qcal2 vddp vss etaram_rbuf
xrb3 rbls vgnd lato latob latc latcb iso dout3 qcal3 vddp vss etaram_rbuf
xrb4 rbls vgnd lato latob latc latcb iso dout4 qcal4 vddp vss etaram_rbuf
xrb5 rbls vgnd lato latob latc latcb iso dout5 qcal5 vddp vss etaram_rbuf
xrb6 rbls vgnd lato latob latc latcb iso dout6 qcal6 vddp vss etaram_rbuf
xrb7 rblh vgnd lato latob latc latcb iso dout7 qcal7 vddp vss etaram_rbuf

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
.csparam vddh_level = {vddh}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach low 0 7
  if $low eq 7
    alter rup = 1e12
    alter rdown = 1k
  end
  foreach code 0 7
    let level0 = vddh_level * ($code - 2 * floor($code / 2))
    let level1 = vddh_level * (floor($code / 2) - 2 * floor($code / 4))
    let level2 = vddh_level * floor($code / 4)
    alter vc0 dc = $&level0
    alter vc1 dc = $&level1
    alter vc2 dc = $&level2
    dc vvdd 0.2 0.65 0.05
    wrdata vgnd_{$code}_{$low}.txt v(vddp) v(vgnd) v(rbls) v(c0) v(c1) v(c2)
  end
end
.endc
.end
