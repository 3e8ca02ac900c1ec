* ==============================================================================
* etaram_predec3.spice           Three-bit row predecoder on VDDH
* ==============================================================================

.subckt etaram_predec3 A0 A1 A2 P0 P1 P2 P3 P4 P5 P6 P7 VDDH VSS

* Address complements
XPA0 a0_b A0 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, drives the NAND gates of half its lines
XNA0 a0_b A0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.18 leaks far less than 0.15
XPA1 a1_b A1 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPA0
XNA1 a1_b A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNA0
XPA2 a2_b A2 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPA0
XNA2 a2_b A2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNA0

* ------------------------------------------------------------------------------
* Line 0 (A2 low, A1 low, A0 low)
* ------------------------------------------------------------------------------
XPN0A p0_b a0_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one line driver's gate
XPN0B p0_b a1_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one line driver's gate
XPN0C p0_b a2_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one line driver's gate
XNN0A p0_b a0_b stack0a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, three in series; the function bench reads at every corner (CI of d764cfc)
XNN0B stack0a a1_b stack0b VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, three in series; the function bench reads at every corner (CI of d764cfc)
XNN0C stack0b a2_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, three in series; the function bench reads at every corner (CI of d764cfc)
XPD0 P0 p0_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 row-select gates of 0.95 fF and 33 fF of wire
XND0 P0 p0_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same line, falling

* ------------------------------------------------------------------------------
* Line 1 (A2 low, A1 low, A0 high)
* ------------------------------------------------------------------------------
XPN1A p1_b A0 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPN1B p1_b a1_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPN1C p1_b a2_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN1A p1_b A0 stack1a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN1B stack1a a1_b stack1b VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN1C stack1b a2_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPD1 P1 p1_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as line 0
XND1 P1 p1_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as line 0

* ------------------------------------------------------------------------------
* Line 2 (A2 low, A1 high, A0 low)
* ------------------------------------------------------------------------------
XPN2A p2_b a0_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPN2B p2_b A1 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPN2C p2_b a2_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN2A p2_b a0_b stack2a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN2B stack2a A1 stack2b VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN2C stack2b a2_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPD2 P2 p2_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as line 0
XND2 P2 p2_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as line 0

* ------------------------------------------------------------------------------
* Line 3 (A2 low, A1 high, A0 high)
* ------------------------------------------------------------------------------
XPN3A p3_b A0 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPN3B p3_b A1 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPN3C p3_b a2_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN3A p3_b A0 stack3a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN3B stack3a A1 stack3b VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN3C stack3b a2_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPD3 P3 p3_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as line 0
XND3 P3 p3_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as line 0

* ------------------------------------------------------------------------------
* Line 4 (A2 high, A1 low, A0 low)
* ------------------------------------------------------------------------------
XPN4A p4_b a0_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPN4B p4_b a1_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPN4C p4_b A2 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN4A p4_b a0_b stack4a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN4B stack4a a1_b stack4b VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN4C stack4b A2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPD4 P4 p4_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as line 0
XND4 P4 p4_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as line 0

* ------------------------------------------------------------------------------
* Line 5 (A2 high, A1 low, A0 high)
* ------------------------------------------------------------------------------
XPN5A p5_b A0 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPN5B p5_b a1_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPN5C p5_b A2 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN5A p5_b A0 stack5a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN5B stack5a a1_b stack5b VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN5C stack5b A2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPD5 P5 p5_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as line 0
XND5 P5 p5_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as line 0

* ------------------------------------------------------------------------------
* Line 6 (A2 high, A1 high, A0 low)
* ------------------------------------------------------------------------------
XPN6A p6_b a0_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPN6B p6_b A1 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPN6C p6_b A2 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN6A p6_b a0_b stack6a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN6B stack6a A1 stack6b VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN6C stack6b A2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPD6 P6 p6_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as line 0
XND6 P6 p6_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as line 0

* ------------------------------------------------------------------------------
* Line 7 (A2 high, A1 high, A0 high)
* ------------------------------------------------------------------------------
XPN7A p7_b A0 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPN7B p7_b A1 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPN7C p7_b A2 VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN7A p7_b A0 stack7a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN7B stack7a A1 stack7b VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XNN7C stack7b A2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line 0
XPD7 P7 p7_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as line 0
XND7 P7 p7_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as line 0

.ends etaram_predec3
