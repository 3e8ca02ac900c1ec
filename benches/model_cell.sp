* ==============================================================================
* model_cell.sp                  read and idle currents of one cell
* ==============================================================================
* Four cells share one bitline sweep, each behind its own ammeter: two are
* accessed (RWL at VDDH) and two idle (RWL low), storing 1 and 0. WWL stays
* at VDDH with the write bitlines at VDD and 0, so the stored value is held
* through the access devices and the DC solution cannot flip it.

.option gmin=1e-15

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
* Wordlines and write bitlines
* ------------------------------------------------------------------------------
rrwl  rwl  vddh 1k
rrwli rwli vss  1k
rwwl  wwl  vddh 1k
rhigh wbh  vdd  1k
rlow  wbl  vss  1k

* ------------------------------------------------------------------------------
* Bitline sweep and ammeters
* ------------------------------------------------------------------------------
vrbl  rbl  0 0
vam1  rbl  rbl1  0
vam0  rbl  rbl0  0
vami1 rbl  rbli1 0
vami0 rbl  rbli0 0

* ------------------------------------------------------------------------------
* Cells: Q is on the WBL side
* ------------------------------------------------------------------------------
xc1  wwl rwl  wbh wbl rbl1  vdd vddp vss etaram_cell
xc0  wwl rwl  wbl wbh rbl0  vdd vddp vss etaram_cell
xci1 wwl rwli wbh wbl rbli1 vdd vddp vss etaram_cell
xci0 wwl rwli wbl wbh rbli0 vdd vddp vss etaram_cell

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* The stop sits half a step past VDD so that rounding neither drops nor adds
* the last point.
.csparam rbl_step = {vdd / 16}
.csparam rbl_stop = {vdd * 33 / 32}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vrbl 0 $&rbl_stop $&rbl_step
wrdata cell_dc.txt v(rbl) i(vam1) i(vam0) i(vami1) i(vami0)
.endc
.end
