* ==============================================================================
* etaram_cell.spice              decoupled 10T bit cell
* ==============================================================================
* Q is the stored bit, on the WBL side. A read of Q = 1 discharges RBL.
* M8 sits at the foot of the read stack with its source on VSS. In the
* middle of the stack its source fell 0.55 V as a read began and pulled Q
* down by 75 mV, which the storage pfet restores only over microseconds
* at ss_cold, so the read current fell tenfold (doc/failures.rst, note 15).
* M10's body is VDD, not VDDP, so that it shares the storage pfets' n-well
* and the tile needs one well. VDDP comes from VDD through the power switch
* and never rises above it, so the junction stays reverse biased.

.subckt etaram_cell WWL RWL WBL WBLB RBL VDD VDDP VSS

* storage pair
XMN1 Q  QB VSS VSS sky130_fd_pr__nfet_01v8     W=0.84 L=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ RSCE, balances the pfet at 0.40 V, SNM over 98 mV under mismatch
XMP1 Q  QB VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.25 um weakens it to the nfet at fs_cold, cuts retention leakage
XMN2 QB Q  VSS VSS sky130_fd_pr__nfet_01v8     W=0.84 L=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XMN1
XMP2 QB Q  VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMP1

* write access, WWL at VDDH
XMA1 WBL  WWL Q  VSS sky130_fd_pr__nfet_01v8   W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 1 V overdrive beats the pull-up at every corner
XMA2 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8   W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMA1

* read port, RWL at VDDH
XM7  RBL RWL A   VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum L has the highest Vt, least bitline leakage
XM9  A   RWL B   VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, 1.6 V overdrive
XM8  B   Q   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.5  ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets read current, 0.5 um for RSCE, four replica quarters
XM10 A   RWL VDDP VDD  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds A at VDDP when idle, off by 1 V in a read; in the storage pfets' well

.ends etaram_cell
