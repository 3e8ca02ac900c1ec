* ==============================================================================
* model_currents.sp              currents into VGND against VDDP and VGND
* ==============================================================================
* One replica leaker, one quarter read stack switched on and one off, and
* two read buffers (bitline at VDDP and at 0), each on its own VGND source.
* VDDP is swept at every VGND level of the model's grid. The leaker and the
* stacks repeat the generator's devices with its junctions. The buffers'
* latches are open, so that no latch of the DC solution is left bistable.

.option gmin=1e-15

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvddp vddp   0 {vdd}
vvddh vddh_s 0 {vddh}
rvddh vddh_s vddh 1
vvss  vss    0 0

* ------------------------------------------------------------------------------
* Replica leaker
* ------------------------------------------------------------------------------
vgl   gl 0 0
xl    vddp vss gl vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the generator's leaker

* ------------------------------------------------------------------------------
* Quarter read stacks, code switch on and off
* ------------------------------------------------------------------------------
rcon  con  vddh 1k
rcoff coff vss  1k
vgs   gs 0 0
xst   gs  con  sa  vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1344 pd=1.42 ps=1.06 $ code switch, on
xsb   sa  vddh sb  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.063  as=0.1218 pd=0.72 ps=1.42 $ as the cell's M9
xsm   sb  vddp vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1344 as=0.063  pd=1.06 ps=0.72 $ quarter M8
vgo   go 0 0
xot   go  coff oa  vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1344 pd=1.42 ps=1.06 $ code switch, off
xob   oa  vddh ob  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.063  as=0.1218 pd=0.72 ps=1.42 $ as the cell's M9
xom   ob  vddp vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1344 as=0.063  pd=1.06 ps=0.72 $ quarter M8

* ------------------------------------------------------------------------------
* Read buffers, bitline high and low
* ------------------------------------------------------------------------------
rlato  lato  vddh 1k
rlatob latob vss  1k
rlatc  latc  vddh 1k
rlatcb latcb vss  1k
riso   iso   vss  1k
rrbh  rbh vddp 1k
rrbl  rbl vss  1k
vgbh  gbh 0 0
vgbl  gbl 0 0
xbh   rbh gbh lato latob latc latcb iso douth qcalh vddp vss etaram_rbuf
xbl   rbl gbl lato latob latc latcb iso doutl qcall vddp vss etaram_rbuf

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
compose levels values 0 0.25m 0.5m 1m 2m 4m 8m 16m 32m 64m 128m
foreach index 0 1 2 3 4 5 6 7 8 9 10
  let level = levels[$index]
  alter vgl dc = $&level
  alter vgs dc = $&level
  alter vgo dc = $&level
  alter vgbh dc = $&level
  alter vgbl dc = $&level
  dc vvddp 0.2 0.65 0.05
  wrdata currents_{$index}.txt v(gl) i(vgl) i(vgs) i(vgo) i(vgbh) i(vgbl)
end
.endc
.end
