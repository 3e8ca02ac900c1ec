* ==============================================================================
* etaram_rowdrv.spice            Row select and gated wordline drivers
* ==============================================================================

.subckt etaram_rowdrv PA PB PC RWLEN WWLEN RWL WWL VDDH VSS

* Row select
XPSA sel_b PA VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, 128 on each predecoder line, so its gate sets the line's charge; off in the selected and replica rows in retention
XPSB sel_b PB VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPSA
XPSC sel_b PC VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPSA
XNSA sel_b PA stack_a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles in a few ns against a 100 ns budget
XNSB stack_a PB stack_b VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNSA
XNSC stack_b PC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNSA
XPSEL sel sel_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in every unselected row in retention, so the low-leakage bin
XNSEL sel sel_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Read wordline
XPRE read_b RWLEN VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on in retention, small load on the enable line
XPRS read_b sel VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on in unselected rows
XNRE read_b RWLEN read_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the enable line, driver gate in 0.3 ns
XNRS read_stack sel VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNRE
XPRD RWL read_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 fF read wordline to 90% in 1.6 ns from the enable pin at ss_cold
XNRD RWL read_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to 10% in 1.2 ns at ss_cold, holds the line low in retention

* Write wordline
XPWE write_b WWLEN VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPRE
XPWS write_b sel VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPRS
XNWE write_b WWLEN write_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNRE
XNWS write_stack sel VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNRE
XPWD WWL write_b VDDH VDDH sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XPRD, 22 fF write wordline
XNWD WWL write_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XNRD

.ends etaram_rowdrv
