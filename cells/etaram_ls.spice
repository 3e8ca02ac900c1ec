* ==============================================================================
* etaram_ls.spice                Array-domain to VDDH level shifter
* ==============================================================================

.subckt etaram_ls IN OUT VDDL VDDH VSS

* Input complement on VDDL
XPINV in_b IN VDDL VDDL sky130_fd_pr__pfet_01v8_lvt W=14 L=0.6 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ raises in_b in 45 ns at sf and 0 C, the slowest pfet; wide bin leaks least per current
XNINV in_b IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ releases N2 early enough for a 26 ns rising edge at ss_cold

* Input pair
XN1 q_b IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=0.5 for RSCE, about four times the limited pull-up at fs_cold, still flips at VDDL 0.50 V
XN2 q in_b VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches N1

* Current-limited cross-coupled load
XPL1 limit_b IN VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt limiter, weak with its gate at VDDL and strong at 0 V
XPL2 limit in_b VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches PL1
XPC1 q_b q limit_b VDDH sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W=1 L=0.25 bin leaks under 0.1 pA at 1.8 V
XPC2 q q_b limit VDDH sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches PC1

* Output buffer
XPB1 out_b q VDDH VDDH sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-leakage bin, light load on q
XNB1 out_b q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.18 leaks far less than 0.15
XPB2 OUT out_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 fF in under 1 ns at ss_cold
XNB2 OUT out_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 10 fF in under 1 ns at ss_cold

.ends etaram_ls
