* ==============================================================================
* etaram_rbuf.spice              read buffer on VGND with output and cal latches
* ==============================================================================
* The latch clocks swing to VDDH, so single nfet pass gates pass the full
* VDDP swing and no VDDH level reaches a diffusion. ISO, also at VDDH, drives
* only the clamp gates.

.subckt etaram_rbuf RBL VGND LATO LATOB LATC LATCB ISO DOUT QCAL VDDP VSS

* read inverter, source on VGND
XIP X RBL VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.6 ad=0.2394 as=0.6594 pd=2.25 ps=3.25 $ 162 nA at ss_cold charges X and the latch in time; L over 0.5 halves the 44 nA that it leaks into VGND at fs, 70 C
XIN X RBL VGND VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1   ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ long for RSCE, gate area near the pfet's for matching

* output latch, open during a read, closed from the falling edge
XOT X   LATO  L   VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ pass gate, 1 V overdrive
XO1P LB L   VDDP VDDP  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1197 as=0.1827 pd=1.41 ps=1.71 $ minimum lvt pfet
XO1N LB L   VSS  VSS   sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ RSCE, matches the pfet at ss_cold
XO2P LF LB  VDDP VDDP  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1197 as=0.1827 pd=1.41 ps=1.71 $ keeper
XO2N LF LB  VSS  VSS   sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ keeper
XOF LF  LATOB L   VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ feedback gate

* DOUT driver
XD1P DOUT LB VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2394 as=0.3654 pd=2.25 ps=2.55 $ drives the pin load
XD1N DOUT LB VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.5  ad=0.2394 as=0.2394 pd=2.25 ps=2.25 $ drives the pin load

* calibration latch, transparent while CLK is low in calibration
XCT L   LATC  C   VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ pass gate
XC1P CB C   VDDP VDDP  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1197 as=0.1827 pd=1.41 ps=1.71 $ minimum lvt pfet
XC1N CB C   VSS  VSS   sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ RSCE
XC2P CF CB  VDDP VDDP  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1197 as=0.1827 pd=1.41 ps=1.71 $ keeper
XC2N CF CB  VSS  VSS   sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ keeper
XCF CF  LATCB C   VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ feedback gate
XQ1P QCAL CB VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1197 as=0.1827 pd=1.41 ps=1.71 $ drives the level shifter input
XQ1N QCAL CB VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ drives the level shifter input

* output clamps, on while VDDP is switched off
XZQ QCAL ISO  VSS  VSS   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.063  pd=1.42 ps=0.72 $ standard threshold leaks least on a driven output; source shared with XZD
XZD DOUT ISO  VSS  VSS   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.063  pd=1.42 ps=0.72 $ 1.8 V gate outpulls the driver while VDDP decays

.ends etaram_rbuf
