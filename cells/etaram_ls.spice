* ==============================================================================
* etaram_ls.spice                Array-domain to VDDH level shifter
* ==============================================================================

.subckt etaram_ls IN OUT VDDL VDDH VSS

* Input complement on VDDL
XPINV in_b IN VDDL VDDL sky130_fd_pr__pfet_01v8_lvt W=6 L=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide L=0.6 pfet bin: on/off ratio three times that of narrow, input fall 42 ns at ss_cold
XNINV in_b IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls in_b low fast enough that N2 lets q rise at ss_cold

* Input pair
XN1 q_b IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=0.5 for RSCE, 3.7 uA at 0.55 V fs_cold, five times the limited pull-up
XN2 q in_b VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches N1

* Current-limited cross-coupled load
XPL1 limit_b IN VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long limiter, 0.9 uA at fs_cold with its gate at VDDL, still flips at VDDL 0.50 V
XPL2 limit in_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches PL1
XPC1 q_b q limit_b VDDH sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W=1 L=0.25 bin leaks under 0.1 pA at 1.8 V
XPC2 q q_b limit VDDH sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches PC1

* Output buffer
XPB1 out_b q VDDH VDDH sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-leakage bin, small load on q
XNB1 out_b q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.18 leaks far less than 0.15
XPB2 OUT out_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 fF in under 1 ns at ss_cold
XNB2 OUT out_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 10 fF in under 1 ns at ss_cold

.ends etaram_ls
