* ==============================================================================
* model_column.sp                read bitline fall of one column
* ==============================================================================
* One column as the array benches build it: the accessed cell storing 1 on
* row 0 and 128 idle cells storing 0 on one bitline, all extracted tiles,
* the precharge and one read buffer at the end. The precharge is released at
* 100 ns and RWL rises from a kit buffer 6 ns later, D1 after the edge.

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
* Precharge, released at 100 ns by the phase generator's driver
* ------------------------------------------------------------------------------
vpre  pre_i_s 0 pwl(0 0 100n 0 102n {vddh})
rpre  pre_i_s pre_i 1k
xpdrv pre_i vss vss vddh vddh pre_b sky130_fd_sc_hd__buf_8
cwpre pre_b 0 10f
xpre  pre_b rbl rbx1 rbx2 rbx3 rbx4 rbx5 rbx6 rbx7 rbx8 rbx9 rbx10 rbx11 rbx12 rbx13 rbx14 rbx15 vddp vss etaram_precharge
crx1  rbx1  0 103.85f  $ 129 tiles, RBL total
crx2  rbx2  0 103.85f  $ 129 tiles, RBL total
crx3  rbx3  0 103.85f  $ 129 tiles, RBL total
crx4  rbx4  0 103.85f  $ 129 tiles, RBL total
crx5  rbx5  0 103.85f  $ 129 tiles, RBL total
crx6  rbx6  0 103.85f  $ 129 tiles, RBL total
crx7  rbx7  0 103.85f  $ 129 tiles, RBL total
crx8  rbx8  0 103.85f  $ 129 tiles, RBL total
crx9  rbx9  0 103.85f  $ 129 tiles, RBL total
crx10 rbx10 0 103.85f  $ 129 tiles, RBL total
crx11 rbx11 0 103.85f  $ 129 tiles, RBL total
crx12 rbx12 0 103.85f  $ 129 tiles, RBL total
crx13 rbx13 0 103.85f  $ 129 tiles, RBL total
crx14 rbx14 0 103.85f  $ 129 tiles, RBL total
crx15 rbx15 0 103.85f  $ 129 tiles, RBL total

* ------------------------------------------------------------------------------
* Wordlines
* ------------------------------------------------------------------------------
vrwl  rwl_i_s 0 pwl(0 0 106n 0 108n {vddh})
rrwl  rwl_i_s rwl_i 1k
xrwl  rwl_i vss vss vddh vddh rwl sky130_fd_sc_hd__buf_2
cwrwl rwl 0 6.4f
* gates of the 15 other cells of row 0, 2.4 fF each
cgrwl rwl 0 36f
rwwl  wwl  vss 1k
rrwli rwli vss 1k
rwwli wwli vss 1k

* write bitlines held at VDD by the write driver's pull-ups
rwbl  wbl  vdd 1k
rwblb wblb vdd 1k

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
.subckt idle8 wwl rwl wbl wblb rbl vdd vddp vss
x0 wwl rwl wbl wblb rbl vdd vddp vss etaram_cell
x1 wwl rwl wbl wblb rbl vdd vddp vss etaram_cell
x2 wwl rwl wbl wblb rbl vdd vddp vss etaram_cell
x3 wwl rwl wbl wblb rbl vdd vddp vss etaram_cell
x4 wwl rwl wbl wblb rbl vdd vddp vss etaram_cell
x5 wwl rwl wbl wblb rbl vdd vddp vss etaram_cell
x6 wwl rwl wbl wblb rbl vdd vddp vss etaram_cell
x7 wwl rwl wbl wblb rbl vdd vddp vss etaram_cell
.ends idle8

xc0   wwl rwl wbl wblb rbl vdd vddp vss etaram_cell
xi0  wwli rwli wbl wblb rbl vdd vddp vss idle8
xi1  wwli rwli wbl wblb rbl vdd vddp vss idle8
xi2  wwli rwli wbl wblb rbl vdd vddp vss idle8
xi3  wwli rwli wbl wblb rbl vdd vddp vss idle8
xi4  wwli rwli wbl wblb rbl vdd vddp vss idle8
xi5  wwli rwli wbl wblb rbl vdd vddp vss idle8
xi6  wwli rwli wbl wblb rbl vdd vddp vss idle8
xi7  wwli rwli wbl wblb rbl vdd vddp vss idle8
xi8  wwli rwli wbl wblb rbl vdd vddp vss idle8
xi9  wwli rwli wbl wblb rbl vdd vddp vss idle8
xi10 wwli rwli wbl wblb rbl vdd vddp vss idle8
xi11 wwli rwli wbl wblb rbl vdd vddp vss idle8
xi12 wwli rwli wbl wblb rbl vdd vddp vss idle8
xi13 wwli rwli wbl wblb rbl vdd vddp vss idle8
xi14 wwli rwli wbl wblb rbl vdd vddp vss idle8
xi15 wwli rwli wbl wblb rbl vdd vddp vss idle8

* ------------------------------------------------------------------------------
* Read buffer, output latch open from the wordline edge, VGND at code 3
* ------------------------------------------------------------------------------
vc0   c0_s 0 {vddh}
rc0   c0_s c0 1k
vc1   c1_s 0 {vddh}
rc1   c1_s c1 1k
vc2   c2_s 0 0
rc2   c2_s c2 1k
xvg   vgnd c0 c1 c2 vddp vddh vss etaram_vgnd
vlato lato_i_s 0 pwl(0 0 106n 0 108n {vddh})
rlato lato_i_s lato_i 1k
xlo1  lato_i vss vss vddh vddh lato  sky130_fd_sc_hd__buf_4
xlo2  lato_i vss vss vddh vddh latob sky130_fd_sc_hd__inv_4
vlatc latc_i_s 0 0
rlatc latc_i_s latc_i 1k
xlc1  latc_i vss vss vddh vddh latc  sky130_fd_sc_hd__buf_4
xlc2  latc_i vss vss vddh vddh latcb sky130_fd_sc_hd__inv_4
vpww  pwr_on_weak_s 0 pwl(0 0 10n 0 12n {vddh})
rpww  pwr_on_weak_s pwr_on_weak 1k
xiso  pwr_on_weak vss vss vddh vddh iso sky130_fd_sc_hd__inv_2
xrb   rbl vgnd lato latob latc latcb iso dout qcal vddp vss etaram_rbuf
cdout dout 0 10f

* ------------------------------------------------------------------------------
* Stored data and closed latches, held through the operating point
* ------------------------------------------------------------------------------
.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xi0.x0.q)=0 v(xi0.x0.qb)={vdd} v(xi0.x1.q)=0 v(xi0.x1.qb)={vdd} v(xi0.x2.q)=0 v(xi0.x2.qb)={vdd} v(xi0.x3.q)=0 v(xi0.x3.qb)={vdd} v(xi0.x4.q)=0 v(xi0.x4.qb)={vdd} v(xi0.x5.q)=0 v(xi0.x5.qb)={vdd} v(xi0.x6.q)=0 v(xi0.x6.qb)={vdd} v(xi0.x7.q)=0 v(xi0.x7.qb)={vdd}
.ic v(xi1.x0.q)=0 v(xi1.x0.qb)={vdd} v(xi1.x1.q)=0 v(xi1.x1.qb)={vdd} v(xi1.x2.q)=0 v(xi1.x2.qb)={vdd} v(xi1.x3.q)=0 v(xi1.x3.qb)={vdd} v(xi1.x4.q)=0 v(xi1.x4.qb)={vdd} v(xi1.x5.q)=0 v(xi1.x5.qb)={vdd} v(xi1.x6.q)=0 v(xi1.x6.qb)={vdd} v(xi1.x7.q)=0 v(xi1.x7.qb)={vdd}
.ic v(xi2.x0.q)=0 v(xi2.x0.qb)={vdd} v(xi2.x1.q)=0 v(xi2.x1.qb)={vdd} v(xi2.x2.q)=0 v(xi2.x2.qb)={vdd} v(xi2.x3.q)=0 v(xi2.x3.qb)={vdd} v(xi2.x4.q)=0 v(xi2.x4.qb)={vdd} v(xi2.x5.q)=0 v(xi2.x5.qb)={vdd} v(xi2.x6.q)=0 v(xi2.x6.qb)={vdd} v(xi2.x7.q)=0 v(xi2.x7.qb)={vdd}
.ic v(xi3.x0.q)=0 v(xi3.x0.qb)={vdd} v(xi3.x1.q)=0 v(xi3.x1.qb)={vdd} v(xi3.x2.q)=0 v(xi3.x2.qb)={vdd} v(xi3.x3.q)=0 v(xi3.x3.qb)={vdd} v(xi3.x4.q)=0 v(xi3.x4.qb)={vdd} v(xi3.x5.q)=0 v(xi3.x5.qb)={vdd} v(xi3.x6.q)=0 v(xi3.x6.qb)={vdd} v(xi3.x7.q)=0 v(xi3.x7.qb)={vdd}
.ic v(xi4.x0.q)=0 v(xi4.x0.qb)={vdd} v(xi4.x1.q)=0 v(xi4.x1.qb)={vdd} v(xi4.x2.q)=0 v(xi4.x2.qb)={vdd} v(xi4.x3.q)=0 v(xi4.x3.qb)={vdd} v(xi4.x4.q)=0 v(xi4.x4.qb)={vdd} v(xi4.x5.q)=0 v(xi4.x5.qb)={vdd} v(xi4.x6.q)=0 v(xi4.x6.qb)={vdd} v(xi4.x7.q)=0 v(xi4.x7.qb)={vdd}
.ic v(xi5.x0.q)=0 v(xi5.x0.qb)={vdd} v(xi5.x1.q)=0 v(xi5.x1.qb)={vdd} v(xi5.x2.q)=0 v(xi5.x2.qb)={vdd} v(xi5.x3.q)=0 v(xi5.x3.qb)={vdd} v(xi5.x4.q)=0 v(xi5.x4.qb)={vdd} v(xi5.x5.q)=0 v(xi5.x5.qb)={vdd} v(xi5.x6.q)=0 v(xi5.x6.qb)={vdd} v(xi5.x7.q)=0 v(xi5.x7.qb)={vdd}
.ic v(xi6.x0.q)=0 v(xi6.x0.qb)={vdd} v(xi6.x1.q)=0 v(xi6.x1.qb)={vdd} v(xi6.x2.q)=0 v(xi6.x2.qb)={vdd} v(xi6.x3.q)=0 v(xi6.x3.qb)={vdd} v(xi6.x4.q)=0 v(xi6.x4.qb)={vdd} v(xi6.x5.q)=0 v(xi6.x5.qb)={vdd} v(xi6.x6.q)=0 v(xi6.x6.qb)={vdd} v(xi6.x7.q)=0 v(xi6.x7.qb)={vdd}
.ic v(xi7.x0.q)=0 v(xi7.x0.qb)={vdd} v(xi7.x1.q)=0 v(xi7.x1.qb)={vdd} v(xi7.x2.q)=0 v(xi7.x2.qb)={vdd} v(xi7.x3.q)=0 v(xi7.x3.qb)={vdd} v(xi7.x4.q)=0 v(xi7.x4.qb)={vdd} v(xi7.x5.q)=0 v(xi7.x5.qb)={vdd} v(xi7.x6.q)=0 v(xi7.x6.qb)={vdd} v(xi7.x7.q)=0 v(xi7.x7.qb)={vdd}
.ic v(xi8.x0.q)=0 v(xi8.x0.qb)={vdd} v(xi8.x1.q)=0 v(xi8.x1.qb)={vdd} v(xi8.x2.q)=0 v(xi8.x2.qb)={vdd} v(xi8.x3.q)=0 v(xi8.x3.qb)={vdd} v(xi8.x4.q)=0 v(xi8.x4.qb)={vdd} v(xi8.x5.q)=0 v(xi8.x5.qb)={vdd} v(xi8.x6.q)=0 v(xi8.x6.qb)={vdd} v(xi8.x7.q)=0 v(xi8.x7.qb)={vdd}
.ic v(xi9.x0.q)=0 v(xi9.x0.qb)={vdd} v(xi9.x1.q)=0 v(xi9.x1.qb)={vdd} v(xi9.x2.q)=0 v(xi9.x2.qb)={vdd} v(xi9.x3.q)=0 v(xi9.x3.qb)={vdd} v(xi9.x4.q)=0 v(xi9.x4.qb)={vdd} v(xi9.x5.q)=0 v(xi9.x5.qb)={vdd} v(xi9.x6.q)=0 v(xi9.x6.qb)={vdd} v(xi9.x7.q)=0 v(xi9.x7.qb)={vdd}
.ic v(xi10.x0.q)=0 v(xi10.x0.qb)={vdd} v(xi10.x1.q)=0 v(xi10.x1.qb)={vdd} v(xi10.x2.q)=0 v(xi10.x2.qb)={vdd} v(xi10.x3.q)=0 v(xi10.x3.qb)={vdd} v(xi10.x4.q)=0 v(xi10.x4.qb)={vdd} v(xi10.x5.q)=0 v(xi10.x5.qb)={vdd} v(xi10.x6.q)=0 v(xi10.x6.qb)={vdd} v(xi10.x7.q)=0 v(xi10.x7.qb)={vdd}
.ic v(xi11.x0.q)=0 v(xi11.x0.qb)={vdd} v(xi11.x1.q)=0 v(xi11.x1.qb)={vdd} v(xi11.x2.q)=0 v(xi11.x2.qb)={vdd} v(xi11.x3.q)=0 v(xi11.x3.qb)={vdd} v(xi11.x4.q)=0 v(xi11.x4.qb)={vdd} v(xi11.x5.q)=0 v(xi11.x5.qb)={vdd} v(xi11.x6.q)=0 v(xi11.x6.qb)={vdd} v(xi11.x7.q)=0 v(xi11.x7.qb)={vdd}
.ic v(xi12.x0.q)=0 v(xi12.x0.qb)={vdd} v(xi12.x1.q)=0 v(xi12.x1.qb)={vdd} v(xi12.x2.q)=0 v(xi12.x2.qb)={vdd} v(xi12.x3.q)=0 v(xi12.x3.qb)={vdd} v(xi12.x4.q)=0 v(xi12.x4.qb)={vdd} v(xi12.x5.q)=0 v(xi12.x5.qb)={vdd} v(xi12.x6.q)=0 v(xi12.x6.qb)={vdd} v(xi12.x7.q)=0 v(xi12.x7.qb)={vdd}
.ic v(xi13.x0.q)=0 v(xi13.x0.qb)={vdd} v(xi13.x1.q)=0 v(xi13.x1.qb)={vdd} v(xi13.x2.q)=0 v(xi13.x2.qb)={vdd} v(xi13.x3.q)=0 v(xi13.x3.qb)={vdd} v(xi13.x4.q)=0 v(xi13.x4.qb)={vdd} v(xi13.x5.q)=0 v(xi13.x5.qb)={vdd} v(xi13.x6.q)=0 v(xi13.x6.qb)={vdd} v(xi13.x7.q)=0 v(xi13.x7.qb)={vdd}
.ic v(xi14.x0.q)=0 v(xi14.x0.qb)={vdd} v(xi14.x1.q)=0 v(xi14.x1.qb)={vdd} v(xi14.x2.q)=0 v(xi14.x2.qb)={vdd} v(xi14.x3.q)=0 v(xi14.x3.qb)={vdd} v(xi14.x4.q)=0 v(xi14.x4.qb)={vdd} v(xi14.x5.q)=0 v(xi14.x5.qb)={vdd} v(xi14.x6.q)=0 v(xi14.x6.qb)={vdd} v(xi14.x7.q)=0 v(xi14.x7.qb)={vdd}
.ic v(xi15.x0.q)=0 v(xi15.x0.qb)={vdd} v(xi15.x1.q)=0 v(xi15.x1.qb)={vdd} v(xi15.x2.q)=0 v(xi15.x2.qb)={vdd} v(xi15.x3.q)=0 v(xi15.x3.qb)={vdd} v(xi15.x4.q)=0 v(xi15.x4.qb)={vdd} v(xi15.x5.q)=0 v(xi15.x5.qb)={vdd} v(xi15.x6.q)=0 v(xi15.x6.qb)={vdd} v(xi15.x7.q)=0 v(xi15.x7.qb)={vdd}
.ic v(xrb.l)=0 v(xrb.lb)={vdd} v(xrb.c)=0 v(xrb.cb)={vdd}

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
save v(rbl) v(rwl) v(pre_b)
tran 0.1n 260n 0 0.5n
wrdata column_tran.txt v(rbl) v(rwl) v(pre_b)
rusage everything
.endc
.end
