* ==============================================================================
* etaram_wdrv.spice              data latch and write driver, one column
* ==============================================================================
* The pull-ups sit on VDD, not VDDP, and stay on outside the write phase,
* so they also keep the write bitlines at VDD in retention without feeding
* VDDP around the power switch.

.subckt etaram_wdrv D WBL WBLB DLAT DLATB WEN WPH CW0 CW1 VDD VDDP VSS

* data latch, transparent during precharge
XDT D   DLAT  N   VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, 1 V overdrive
XN1P NB N   VDDP VDDP  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt pfet
XN1N NB N   VSS  VSS   sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ RSCE
XN2P NF NB  VDDP VDDP  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XN2N NF NB  VSS  VSS   sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XNF NF  DLATB N   VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate

* write 0: WBL low through the enable and the data device
XW0E WBL  WEN X0  VSS  sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ VDDH gate, a switch
XW0D X0   NB  VSS VSS  sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.5  ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 550 nA at ss_cold, 80 fF in 80 ns
XW1E WBLB WEN X1  VSS  sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XW0E
XW1D X1   NF  VSS VSS  sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.5  ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XW0D

* calibration write, data already decoded on VDDH
XC0 WBL  CW0 VSS VSS   sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ VDDH gate, strong
XC1 WBLB CW1 VSS VSS   sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XC0

* pull-ups and retention keepers on VDD, off in the write phase
XU0 WBL  WPH VDD VDD   sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores 80 fF in 80 ns at ss_cold
XU1 WBLB WPH VDD VDD   sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XU0

.ends etaram_wdrv
