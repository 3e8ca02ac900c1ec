* ==============================================================================
* etaram_predec2.spice           Two-bit row predecoder on VDDH
* ==============================================================================

.subckt etaram_predec2 A0 A1 P0 P1 P2 P3 VDDH VSS

* Address complements
XPA0 a0_b A0 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, drives the NAND gates of half its lines
XNA0 a0_b A0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.18 leaks far less than 0.15
XPA1 a1_b A1 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPA0
XNA1 a1_b A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNA0

* ------------------------------------------------------------------------------
* Line 0 (A1 low, A0 low)
* ------------------------------------------------------------------------------
XPN0A p0_b a0_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one line driver's gate
XPN0B p0_b a1_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one line driver's gate
XNN0A p0_b a0_b stack0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, two in series; the function bench reads at every corner (CI of d764cfc)
XNN0B stack0 a1_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, two in series; the function bench reads at every corner (CI of d764cfc)
XPD0 P0 p0_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 row-select gates of 0.95 fF and 33 fF of wire
XND0 P0 p0_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same line, falling

* ------------------------------------------------------------------------------
* Line 1 (A1 low, A0 high)
* ------------------------------------------------------------------------------
XPN1A p1_b A0 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPN1B p1_b a1_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN1A p1_b A0 stack1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN1B stack1 a1_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPD1 P1 p1_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as line 0
XND1 P1 p1_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as line 0

* ------------------------------------------------------------------------------
* Line 2 (A1 high, A0 low)
* ------------------------------------------------------------------------------
XPN2A p2_b a0_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPN2B p2_b A1 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN2A p2_b a0_b stack2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN2B stack2 A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPD2 P2 p2_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as line 0
XND2 P2 p2_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as line 0

* ------------------------------------------------------------------------------
* Line 3 (A1 high, A0 high)
* ------------------------------------------------------------------------------
XPN3A p3_b A0 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPN3B p3_b A1 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN3A p3_b A0 stack3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN3B stack3 A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPD3 P3 p3_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as line 0
XND3 P3 p3_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as line 0

.ends etaram_predec2
