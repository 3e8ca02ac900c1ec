* ==============================================================================
* etaram_precharge.spice         read-bitline precharge, 16 columns
* ==============================================================================
* PRE_B swings to VDDH, so an idle device is off by more than 1 V.

.subckt etaram_precharge PRE_B RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9
+ RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDP VSS

XP0  RBL0  PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.27 uA at ss_cold, 100 fF in 50 ns
XP1  RBL1  PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP0
XP2  RBL2  PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP0
XP3  RBL3  PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP0
XP4  RBL4  PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP0
XP5  RBL5  PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP0
XP6  RBL6  PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP0
XP7  RBL7  PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP0
XP8  RBL8  PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP0
XP9  RBL9  PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP0
XP10 RBL10 PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP0
XP11 RBL11 PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP0
XP12 RBL12 PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP0
XP13 RBL13 PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP0
XP14 RBL14 PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP0
XP15 RBL15 PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP0

.ends etaram_precharge
