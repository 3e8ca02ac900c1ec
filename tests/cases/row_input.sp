* row_input.sp: input capacitance of etaram_rowdrv's select and enable pins
* ==============================================================================
* tests/test_row_input.py runs this deck at tt with cells/etaram_rowdrv.spice
* and compares its figures with SELECT_INPUT_FF and ENABLE_INPUT_FF of
* tools/gen_netlists.py, the loads of the row drivers that a reduced deck
* leaves out. Sixteen drivers stand in parallel as unselected rows in use:
* the other select inputs low and both enables low. PA rises 0 to VDDH in
* 1 ns at 10 ns and RWLEN at 40 ns, each through its own source; a pin's
* capacitance is the charge it took over 25 ns, over VDDH, over 16.

.options method=gear
VVDDH VDDH 0 {vddh}
VVSS  VSS  0 0
VPA    PA    0 pwl(0 0 10n 0 11n {vddh})
VPB    PB    0 0
VPC    PC    0 0
VRWLEN RWLEN 0 pwl(0 0 40n 0 41n {vddh})
VWWLEN WWLEN 0 0
XROW0 PA PB PC RWLEN WWLEN RWL0 WWL0 VDDH VSS etaram_rowdrv
XROW1 PA PB PC RWLEN WWLEN RWL1 WWL1 VDDH VSS etaram_rowdrv
XROW2 PA PB PC RWLEN WWLEN RWL2 WWL2 VDDH VSS etaram_rowdrv
XROW3 PA PB PC RWLEN WWLEN RWL3 WWL3 VDDH VSS etaram_rowdrv
XROW4 PA PB PC RWLEN WWLEN RWL4 WWL4 VDDH VSS etaram_rowdrv
XROW5 PA PB PC RWLEN WWLEN RWL5 WWL5 VDDH VSS etaram_rowdrv
XROW6 PA PB PC RWLEN WWLEN RWL6 WWL6 VDDH VSS etaram_rowdrv
XROW7 PA PB PC RWLEN WWLEN RWL7 WWL7 VDDH VSS etaram_rowdrv
XROW8 PA PB PC RWLEN WWLEN RWL8 WWL8 VDDH VSS etaram_rowdrv
XROW9 PA PB PC RWLEN WWLEN RWL9 WWL9 VDDH VSS etaram_rowdrv
XROW10 PA PB PC RWLEN WWLEN RWL10 WWL10 VDDH VSS etaram_rowdrv
XROW11 PA PB PC RWLEN WWLEN RWL11 WWL11 VDDH VSS etaram_rowdrv
XROW12 PA PB PC RWLEN WWLEN RWL12 WWL12 VDDH VSS etaram_rowdrv
XROW13 PA PB PC RWLEN WWLEN RWL13 WWL13 VDDH VSS etaram_rowdrv
XROW14 PA PB PC RWLEN WWLEN RWL14 WWL14 VDDH VSS etaram_rowdrv
XROW15 PA PB PC RWLEN WWLEN RWL15 WWL15 VDDH VSS etaram_rowdrv

.meas tran q_select integ i(vpa) from=5n to=30n
.meas tran q_enable integ i(vrwlen) from=35n to=60n
.meas tran select_ff param='-q_select / vddh / 16 * 1e15'
.meas tran enable_ff param='-q_enable / vddh / 16 * 1e15'

.control
set num_threads=1
tran 10p 60n
.endc
.end
