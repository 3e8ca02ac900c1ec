* ==============================================================================
* etaram_ctrl.spice              input latches, phase generator, power switch
* ==============================================================================
* Logic on VDDH from the kit's standard cells. D1 is CLKG late by about 6 ns
* and D2 by about 20 ns, from long-channel inverters. At the falling edge
* the output latch and the wordline enables end first, the write drivers at
* D1, and the precharge and input latches start at D2.

.subckt etaram_ctrl CLK AH0 AH1 AH2 AH3 AH4 AH5 AH6 WEH ENH
+ PWR_ON_WEAK PWR_ON CAL CAL_WE CAL_D
+ AL0 AL1 AL2 AL3 AL4 AL5 AL6 RWLEN WWLEN RWLEN_R WWLEN_R
+ PRE_B LATO LATOB LATC LATCB ISO DLAT DLATB WEN WPH CWD0 CWD1
+ VDD VDDP VDDH VSS

* clock gate for retention
XG0  CLK PWR_ON_WEAK VSS VSS VDDH VDDH CLKG sky130_fd_sc_hd__and2_1  $ one load, the delay line

* D1, four long inverters
XA1P A1 CLKG VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 1.5 ns a stage; minimum width, for less crowbar current on its slow edges (not split by a run)
XA1N A1 CLKG VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 1.5 ns a stage
XA2P A2 A1   VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1P
XA2N A2 A1   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1N
XA3P A3 A2   VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1P
XA3N A3 A2   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1N
XA4P A4 A3   VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1P
XA4N A4 A3   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1N
XA5  A4 VSS VSS VDDH VDDH D1 sky130_fd_sc_hd__buf_2  $ squares the slow edge, drives six gates

* D2, eight more long inverters
XB1P B1 D1 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1P
XB1N B1 D1 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1N
XB2P B2 B1 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1P
XB2N B2 B1 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1N
XB3P B3 B2 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1P
XB3N B3 B2 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1N
XB4P B4 B3 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1P
XB4N B4 B3 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1N
XB5P B5 B4 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1P
XB5N B5 B4 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1N
XB6P B6 B5 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1P
XB6N B6 B5 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1N
XB7P B7 B6 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1P
XB7N B7 B6 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1N
XB8P B8 B7 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1P
XB8N B8 B7 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA1N
XB9  B8 VSS VSS VDDH VDDH D2 sky130_fd_sc_hd__buf_1  $ squares the slow edge

* precharge, from the rising edge until D2 falls
XP0  CLKG D2 VSS VSS VDDH VDDH PRE_I sky130_fd_sc_hd__or2_1   $ one load
XP1  PRE_I VSS VSS VDDH VDDH PRE_B sky130_fd_sc_hd__buf_8     $ 16 precharge gates and 100 um of wire
XP2  PRE_I VSS VSS VDDH VDDH PRE_N sky130_fd_sc_hd__inv_2     $ nine latches and the data latches

* input latches, transparent while precharging
XL0  AH0 PRE_I VSS VSS VDDH VDDH AL0 sky130_fd_sc_hd__dlxtn_1 $ drives a predecoder input
XL1  AH1 PRE_I VSS VSS VDDH VDDH AL1 sky130_fd_sc_hd__dlxtn_1 $ as XL0
XL2  AH2 PRE_I VSS VSS VDDH VDDH AL2 sky130_fd_sc_hd__dlxtn_1 $ as XL0
XL3  AH3 PRE_I VSS VSS VDDH VDDH AL3 sky130_fd_sc_hd__dlxtn_1 $ as XL0
XL4  AH4 PRE_I VSS VSS VDDH VDDH AL4 sky130_fd_sc_hd__dlxtn_1 $ as XL0
XL5  AH5 PRE_I VSS VSS VDDH VDDH AL5 sky130_fd_sc_hd__dlxtn_1 $ as XL0
XL6  AH6 PRE_I VSS VSS VDDH VDDH AL6 sky130_fd_sc_hd__dlxtn_1 $ as XL0
XLW  WEH PRE_I VSS VSS VDDH VDDH WEL sky130_fd_sc_hd__dlxtn_1 $ as XL0
XLE  ENH PRE_I VSS VSS VDDH VDDH ENL sky130_fd_sc_hd__dlxtn_1 $ as XL0

* cycle decode; CAL, CAL_WE and CAL_D change at the rising edge, ahead of D1
XC0  CAL VSS VSS VDDH VDDH CALB sky130_fd_sc_hd__inv_1            $ four loads
XC1  WEL ENL VSS VSS VDDH VDDH RDN sky130_fd_sc_hd__and2b_1       $ node read: EN and not WE
XC2  WEL ENL VSS VSS VDDH VDDH WRN sky130_fd_sc_hd__and2_1        $ node write
XC3  CAL_WE CAL VSS VSS VDDH VDDH CRD sky130_fd_sc_hd__and2b_1    $ replica read
XC4  CAL CAL_WE VSS VSS VDDH VDDH CWR sky130_fd_sc_hd__and2_1     $ replica write
XC5  RDN CRD CAL VSS VSS VDDH VDDH RDA sky130_fd_sc_hd__mux2_1    $ any read
XC6  WRN CWR CAL VSS VSS VDDH VDDH WRA sky130_fd_sc_hd__mux2_1    $ any write
XC7  CLKG D1 VSS VSS VDDH VDDH ACT sky130_fd_sc_hd__and2_1        $ wordline window

* wordline enables
XW0  ACT RDN CALB VSS VSS VDDH VDDH RWLEN_I sky130_fd_sc_hd__and3_1 $ one load
XW1  RWLEN_I VSS VSS VDDH VDDH RWLEN sky130_fd_sc_hd__buf_8       $ 128 row drivers
XW2  ACT WRN CALB VSS VSS VDDH VDDH WWLEN_I sky130_fd_sc_hd__and3_1 $ one load
XW3  WWLEN_I VSS VSS VDDH VDDH WWLEN sky130_fd_sc_hd__buf_8       $ 128 row drivers
XW4  ACT CRD VSS VSS VDDH VDDH RWLEN_R sky130_fd_sc_hd__and2_1    $ one replica row driver
XW5  ACT CWR VSS VSS VDDH VDDH WWLEN_R sky130_fd_sc_hd__and2_1    $ one replica row driver

* read latches
XR0  ACT RDA VSS VSS VDDH VDDH LATO_I sky130_fd_sc_hd__and2_1     $ one load
XR1  LATO_I VSS VSS VDDH VDDH LATO sky130_fd_sc_hd__buf_4         $ 16 pass gates and wire
XR2  LATO_I VSS VSS VDDH VDDH LATOB sky130_fd_sc_hd__inv_4        $ 16 pass gates and wire
XR3  CLKG CAL VSS VSS VDDH VDDH LATC_I sky130_fd_sc_hd__and2b_1   $ open while CLK is low in calibration
XR4  LATC_I VSS VSS VDDH VDDH LATC sky130_fd_sc_hd__buf_4         $ 16 pass gates and wire
XR5  LATC_I VSS VSS VDDH VDDH LATCB sky130_fd_sc_hd__inv_4        $ 16 pass gates and wire

* output clamps, on while the weak switch is off
XI0  PWR_ON_WEAK VSS VSS VDDH VDDH ISO sky130_fd_sc_hd__inv_2      $ 32 clamp gates and 300 um of wire

* write phase, D1 wide so the drivers hold until the wordline is off
XD0  D1 WRN CALB VSS VSS VDDH VDDH WEN_I sky130_fd_sc_hd__and3_1  $ one load
XD1  WEN_I VSS VSS VDDH VDDH WEN sky130_fd_sc_hd__buf_4           $ 32 enable gates
XD2  D1 WRA VSS VSS VDDH VDDH WPH_I sky130_fd_sc_hd__and2_1       $ one load
XD3  WPH_I VSS VSS VDDH VDDH WPH_B sky130_fd_sc_hd__inv_1         $ one load
XD4  WPH_B VSS VSS VDDH VDDH WPH sky130_fd_sc_hd__inv_4           $ 32 pull-up gates
XD5  CAL_D VSS VSS VDDH VDDH CAL_DB sky130_fd_sc_hd__inv_1        $ one load
XD6  D1 CWR CAL_DB VSS VSS VDDH VDDH CW0_I sky130_fd_sc_hd__and3_1 $ replica write of 0 on even columns
XD7  CW0_I VSS VSS VDDH VDDH CWD0 sky130_fd_sc_hd__buf_4          $ 16 gates
XD8  D1 CWR CAL_D VSS VSS VDDH VDDH CW1_I sky130_fd_sc_hd__and3_1 $ replica write of 1 on even columns
XD9  CW1_I VSS VSS VDDH VDDH CWD1 sky130_fd_sc_hd__buf_4          $ 16 gates

* data latch clocks
XE0  PRE_N VSS VSS VDDH VDDH DLAT sky130_fd_sc_hd__buf_4          $ 16 pass gates
XE1  PRE_I VSS VSS VDDH VDDH DLATB sky130_fd_sc_hd__buf_4         $ 16 pass gates

* power switch, narrow then wide
XS0  PWR_ON_WEAK VSS VSS VDDH VDDH SWW sky130_fd_sc_hd__buf_1     $ one gate
XS1  PWR_ON VSS VSS VDDH VDDH SWS sky130_fd_sc_hd__buf_4          $ 24 um of gate
XSW  VDDP SWW VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 20 kohm, limits the wake-up dip
XSS  VDDP SWS VDD VSS sky130_fd_pr__nfet_01v8 W=24   L=0.15 ad=6.96   as=6.96   pd=48.6 ps=48.6 $ about 100 ohm at 1 V overdrive

.ends etaram_ctrl
