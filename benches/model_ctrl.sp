* ==============================================================================
* model_ctrl.sp                  clock to wordline and read latch clocks
* ==============================================================================
* The phase generator whole behind the macro's clock buffer, the decoder path
* of row 0 as the array benches build it, and the sixteen read buffers on the
* latch clocks. Row 0 is read in two cycles and the second is measured. The
* inputs come at VDDH level through 1 kohm into the input latches, which
* leaves out the level shifters: they settle long before the edge. The cells
* of row 0 load its wordlines as capacitance, and every bitline stays high.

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

* ------------------------------------------------------------------------------
* Clock, 1 MHz at VDDH, from the node's clock buffer
* ------------------------------------------------------------------------------
* The repeated points hold the time step under 0.5 ns along each edge and
* at 2 ns for 30 ns after it, while the delay chain switches.
vclk  clk_s 0 pwl(0 0 100n 0 100.5n {vddh * 0.25} 101n {vddh * 0.5} 101.5n {vddh * 0.75} 102n {vddh} 102.5n {vddh} 103n {vddh}
+ 103.5n {vddh} 104n {vddh} 105n {vddh} 106n {vddh} 108n {vddh} 110n {vddh} 112n {vddh} 114n {vddh}
+ 116n {vddh} 118n {vddh} 120n {vddh} 122n {vddh} 124n {vddh} 126n {vddh} 128n {vddh} 130n {vddh}
+ 600n {vddh} 600.5n {vddh * 0.75} 601n {vddh * 0.5} 601.5n {vddh * 0.25} 602n 0 602.5n 0 603n 0 603.5n 0
+ 604n 0 605n 0 606n 0 608n 0 610n 0 612n 0 614n 0 616n 0
+ 618n 0 620n 0 622n 0 624n 0 626n 0 628n 0 630n 0 1100n 0
+ 1100.5n {vddh * 0.25} 1101n {vddh * 0.5} 1101.5n {vddh * 0.75} 1102n {vddh} 1102.5n {vddh} 1103n {vddh} 1103.5n {vddh} 1104n {vddh}
+ 1105n {vddh} 1106n {vddh} 1108n {vddh} 1110n {vddh} 1112n {vddh} 1114n {vddh} 1116n {vddh} 1118n {vddh}
+ 1120n {vddh} 1122n {vddh} 1124n {vddh} 1126n {vddh} 1128n {vddh} 1130n {vddh} 1600n {vddh} 1600.5n {vddh * 0.75}
+ 1601n {vddh * 0.5} 1601.5n {vddh * 0.25} 1602n 0 1602.5n 0 1603n 0 1603.5n 0 1604n 0 1605n 0
+ 1606n 0 1608n 0 1610n 0 1612n 0 1614n 0 1616n 0 1618n 0 1620n 0
+ 1622n 0 1624n 0 1626n 0 1628n 0 1630n 0)
rclk  clk_s clk_d 1k
xckd  clk_d vss vss vddh vddh clk sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Inputs: read row 0, powered, not calibrating
* ------------------------------------------------------------------------------
rah0  ah0 vss 1k
rah1  ah1 vss 1k
rah2  ah2 vss 1k
rah3  ah3 vss 1k
rah4  ah4 vss 1k
rah5  ah5 vss 1k
rah6  ah6 vss 1k
rweh  weh vss 1k
renh  enh vddh 1k
rpww  pwr_on_weak vddh 1k
rpws  pwr_on vddh 1k
rcal  cal vss 1k
rcwe  cal_we vss 1k
rcd   cal_d vss 1k

* ------------------------------------------------------------------------------
* Clock buffer and phase generator
* ------------------------------------------------------------------------------
xck clk vss vss vddh vddh clki sky130_fd_sc_hd__clkbuf_4
xctrl clki ah0 ah1 ah2 ah3 ah4 ah5 ah6 weh enh pwr_on_weak pwr_on
+ cal cal_we cal_d al0 al1 al2 al3 al4 al5 al6 rwlen wwlen rwlen_r
+ wwlen_r pre_b lato latob latc latcb iso dlat dlatb wen wph cwd0 cwd1
+ vdd vddp vddh vss etaram_ctrl

* ------------------------------------------------------------------------------
* Decoder path of row 0
* ------------------------------------------------------------------------------
xpda al0 al1 pa0 pa1 pa2 pa3 vddh vss etaram_predec2
xpdb al2 al3 pb0 pb1 pb2 pb3 vddh vss etaram_predec2
xpdc al4 al5 al6 pc0 pc1 pc2 pc3 pc4 pc5 pc6 pc7 vddh vss etaram_predec3
xrow0 pa0 pb0 pc0 rwlen wwlen rwl0 wwl0 vddh vss etaram_rowdrv

* inputs of the 127 row drivers and the replica driver left out, 2 fF each
clpa0 pa0 vss 62f
clpa1 pa1 vss 64f
clpa2 pa2 vss 64f
clpa3 pa3 vss 64f
clpb0 pb0 vss 62f
clpb1 pb1 vss 64f
clpb2 pb2 vss 64f
clpb3 pb3 vss 64f
clpc0 pc0 vss 30f
clpc1 pc1 vss 32f
clpc2 pc2 vss 32f
clpc3 pc3 vss 32f
clpc4 pc4 vss 32f
clpc5 pc5 vss 32f
clpc6 pc6 vss 32f
clpc7 pc7 vss 32f
clrwlen rwlen vss 254f
clwwlen wwlen vss 254f
clrwlenr rwlen_r vss 2f
clwwlenr wwlen_r vss 2f

* row 0 as the 16 extracted tiles load it
cgr0  rwl0 vss 57.86f  $ 16 tiles, RWL total
cgw0  wwl0 vss 48.7f  $ 16 tiles, WWL total

* ------------------------------------------------------------------------------
* Column periphery on the phase generator's outputs
* ------------------------------------------------------------------------------
* The buffers' VGND pins are tied to VSS, which leaves out the generators:
* the latch clocks see only the buffers' gates.
cwpre pre_b vss 10f
xpre  pre_b rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vddp vss etaram_precharge
crbl0  rbl0  0 103.85f  $ 129 tiles, RBL total
crbl1  rbl1  0 103.85f  $ 129 tiles, RBL total
crbl2  rbl2  0 103.85f  $ 129 tiles, RBL total
crbl3  rbl3  0 103.85f  $ 129 tiles, RBL total
crbl4  rbl4  0 103.85f  $ 129 tiles, RBL total
crbl5  rbl5  0 103.85f  $ 129 tiles, RBL total
crbl6  rbl6  0 103.85f  $ 129 tiles, RBL total
crbl7  rbl7  0 103.85f  $ 129 tiles, RBL total
crbl8  rbl8  0 103.85f  $ 129 tiles, RBL total
crbl9  rbl9  0 103.85f  $ 129 tiles, RBL total
crbl10 rbl10 0 103.85f  $ 129 tiles, RBL total
crbl11 rbl11 0 103.85f  $ 129 tiles, RBL total
crbl12 rbl12 0 103.85f  $ 129 tiles, RBL total
crbl13 rbl13 0 103.85f  $ 129 tiles, RBL total
crbl14 rbl14 0 103.85f  $ 129 tiles, RBL total
crbl15 rbl15 0 103.85f  $ 129 tiles, RBL total
xrb0  rbl0  vss lato latob latc latcb iso dout0  qcal0  vddp vss etaram_rbuf
xrb1  rbl1  vss lato latob latc latcb iso dout1  qcal1  vddp vss etaram_rbuf
xrb2  rbl2  vss lato latob latc latcb iso dout2  qcal2  vddp vss etaram_rbuf
xrb3  rbl3  vss lato latob latc latcb iso dout3  qcal3  vddp vss etaram_rbuf
xrb4  rbl4  vss lato latob latc latcb iso dout4  qcal4  vddp vss etaram_rbuf
xrb5  rbl5  vss lato latob latc latcb iso dout5  qcal5  vddp vss etaram_rbuf
xrb6  rbl6  vss lato latob latc latcb iso dout6  qcal6  vddp vss etaram_rbuf
xrb7  rbl7  vss lato latob latc latcb iso dout7  qcal7  vddp vss etaram_rbuf
xrb8  rbl8  vss lato latob latc latcb iso dout8  qcal8  vddp vss etaram_rbuf
xrb9  rbl9  vss lato latob latc latcb iso dout9  qcal9  vddp vss etaram_rbuf
xrb10 rbl10 vss lato latob latc latcb iso dout10 qcal10 vddp vss etaram_rbuf
xrb11 rbl11 vss lato latob latc latcb iso dout11 qcal11 vddp vss etaram_rbuf
xrb12 rbl12 vss lato latob latc latcb iso dout12 qcal12 vddp vss etaram_rbuf
xrb13 rbl13 vss lato latob latc latcb iso dout13 qcal13 vddp vss etaram_rbuf
xrb14 rbl14 vss lato latob latc latcb iso dout14 qcal14 vddp vss etaram_rbuf
xrb15 rbl15 vss lato latob latc latcb iso dout15 qcal15 vddp vss etaram_rbuf
cdout0  dout0  0 10f
cdout1  dout1  0 10f
cdout2  dout2  0 10f
cdout3  dout3  0 10f
cdout4  dout4  0 10f
cdout5  dout5  0 10f
cdout6  dout6  0 10f
cdout7  dout7  0 10f
cdout8  dout8  0 10f
cdout9  dout9  0 10f
cdout10 dout10 0 10f
cdout11 dout11 0 10f
cdout12 dout12 0 10f
cdout13 dout13 0 10f
cdout14 dout14 0 10f
cdout15 dout15 0 10f

* gate load of the 16 write drivers, from their gate areas
cdlat  dlat  vss 12f
cdlatb dlatb vss 12f
cwen   wen   vss 48f
cwph   wph   vss 45f
ccwd0  cwd0  vss 24f
ccwd1  cwd1  vss 24f

* latches of the read buffers, a defined state for the operating point
.nodeset v(xrb0.l)=0 v(xrb0.lb)={vdd} v(xrb0.c)=0 v(xrb0.cb)={vdd}
.nodeset v(xrb1.l)=0 v(xrb1.lb)={vdd} v(xrb1.c)=0 v(xrb1.cb)={vdd}
.nodeset v(xrb2.l)=0 v(xrb2.lb)={vdd} v(xrb2.c)=0 v(xrb2.cb)={vdd}
.nodeset v(xrb3.l)=0 v(xrb3.lb)={vdd} v(xrb3.c)=0 v(xrb3.cb)={vdd}
.nodeset v(xrb4.l)=0 v(xrb4.lb)={vdd} v(xrb4.c)=0 v(xrb4.cb)={vdd}
.nodeset v(xrb5.l)=0 v(xrb5.lb)={vdd} v(xrb5.c)=0 v(xrb5.cb)={vdd}
.nodeset v(xrb6.l)=0 v(xrb6.lb)={vdd} v(xrb6.c)=0 v(xrb6.cb)={vdd}
.nodeset v(xrb7.l)=0 v(xrb7.lb)={vdd} v(xrb7.c)=0 v(xrb7.cb)={vdd}
.nodeset v(xrb8.l)=0 v(xrb8.lb)={vdd} v(xrb8.c)=0 v(xrb8.cb)={vdd}
.nodeset v(xrb9.l)=0 v(xrb9.lb)={vdd} v(xrb9.c)=0 v(xrb9.cb)={vdd}
.nodeset v(xrb10.l)=0 v(xrb10.lb)={vdd} v(xrb10.c)=0 v(xrb10.cb)={vdd}
.nodeset v(xrb11.l)=0 v(xrb11.lb)={vdd} v(xrb11.c)=0 v(xrb11.cb)={vdd}
.nodeset v(xrb12.l)=0 v(xrb12.lb)={vdd} v(xrb12.c)=0 v(xrb12.cb)={vdd}
.nodeset v(xrb13.l)=0 v(xrb13.lb)={vdd} v(xrb13.c)=0 v(xrb13.cb)={vdd}
.nodeset v(xrb14.l)=0 v(xrb14.lb)={vdd} v(xrb14.c)=0 v(xrb14.cb)={vdd}
.nodeset v(xrb15.l)=0 v(xrb15.lb)={vdd} v(xrb15.c)=0 v(xrb15.cb)={vdd}

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
.csparam half_h = {vddh / 2}

.control
set num_threads=1
save v(clk) v(rwl0) v(lato)
tran 0.1n 1700n 0 5n
meas tran t_clk_rwl trig v(clk) val=$&half_h rise=1 td=1000n targ v(rwl0) val=$&half_h rise=1 td=1000n
meas tran t_clk_lato trig v(clk) val=$&half_h rise=1 td=1000n targ v(lato) val=$&half_h rise=1 td=1000n
meas tran t_clk_strobe trig v(clk) val=$&half_h fall=1 td=1000n targ v(lato) val=$&half_h fall=1 td=1000n
meas tran t_clk_rwl_fall trig v(clk) val=$&half_h fall=1 td=1000n targ v(rwl0) val=$&half_h fall=1 td=1000n
meas tran rwl_high find v(rwl0) at=1400n
meas tran rwl_low find v(rwl0) at=1050n
.endc
.end
