=================
Etaram datasheet
=================

Etaram is a 2 kb SRAM macro for SKY130, 128 words of 16 bits, read and
written at 1 MHz from a 0.55 to 0.65 V array rail and retained at 0.40 V,
from 0 to 70 C. The cell is a decoupled 10T cell whose read port leaks the
same whatever it stores. Each column is read by a static inverter whose
ground is a virtual ground (VGND) set by a replica read bitline, one
generator for each eight columns, trimmed at every wake-up by a 3-bit code.
A state machine on the node's always-on 1.8 V rail sequences the power
switch, runs the trim search and raises READY.

Every figure below names its source: the schematic (decoder and control
as hand-written SPICE), the extracted layout (the drawn bit cell,
precharge, read buffers and VGND generators, simulated from their
extraction wherever a bench holds them), the real-number model, or the routed logic. Unless a
line names another run, the figures come from the CI run of 63ee3d4 on a clean clone (2026-12-24);
the retention figures of section 5 come from the CI run of d764cfc on a clean clone (2026-12-25) and its active power figures from that of 12e386e (2026-12-25), and
the corner table at the end from that of 12e386e, which gave the same figures as that of
17b1377 in every row that both runs had.

1. Pins and supply domains
==========================

The macro's pins are listed below. CAL to QCAL_H connect the state machine
(``rtl/etaram_cal.sv``), which sits outside ``cells/etaram.spice``.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - Pin
     - Level
     - Direction
     - Function
   * - VDD, VSS
     -
     - supply
     - Array rail: 0.55 to 0.65 V active, 0.40 V in retention
   * - VDDH
     -
     - supply
     - Always-on 1.62 to 1.98 V rail of the periphery and the state machine
   * - CLK
     - VDDH
     - in
     - 1 MHz clock; access while high, precharge while low
   * - A[6:0], D[15:0], WE, EN
     - VDD
     - in
     - Address, write data, write enable, access enable; section 3 gives
       their timing and drive, section 5 their state in retention
   * - DOUT[15:0]
     - VDD
     - out
     - Read data; section 4 gives its state in each mode
   * - RST_N, WAKE
     - VDDH
     - in
     - State machine reset, and the node's request to leave retention
   * - READY, CAL_ERR
     - VDDH
     - out
     - Powered and calibrated; no trim code passed
   * - PWR_ON_WEAK, PWR_ON, CAL, CAL_WE, CAL_D, CODE_A[2:0], CODE_B[2:0]
     - VDDH
     - state machine to macro
     - Power switch, calibration commands, trim codes of columns 0 to 7 and
       8 to 15
   * - QCAL_H[15:0]
     - VDDH
     - macro to state machine
     - Replica-row read data, through the calibration latches

A VDDH signal enters the array domain only on a gate. The node's inputs
cross to VDDH through the macro's level shifters (etaram_ls).

2. Operating conditions
=======================

The macro is specified over the conditions below, which are the corners of
``signoff/etaram.limits.toml``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - VDD, active
     - 0.55 V
     - 0.60 V
     - 0.65 V
   * - VDD, retention
     -
     - 0.40 V
     -
   * - VDDH
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Clock
     -
     - 1 MHz, 50% duty
     -
   * - Decoupling on the node's VDD
     - 100 pF through 100 ohm (the wake bench's source)
     -
     -

The five corners pair process, supply and temperature as follows: tt (0.60
V, 27 C, VDDH 1.80 V), ss_cold (0.55 V, 0 C, VDDH 1.62 V), ff_hot (0.65 V,
70 C, VDDH 1.98 V), fs_cold (slow nfets and fast pfets, 0.55 V, 0 C, VDDH
1.98 V) and sf_hot (fast nfets and slow pfets, 0.55 V, 70 C, VDDH 1.62 V).

3. Timing
=========

The node's inputs (A, D, WE and EN) are taken at the rising edge of CLK.
The input latches are transparent while the precharge runs and close at the
rising edge, and the data latches likewise. The benches change these inputs
with 2 ns edges that start 100 ns after each rising edge, so every figure in
this datasheet holds for inputs set up 898 ns before the edge that takes
them and held 100 ns after it. No bench has tried a shorter setup or hold,
such as the 200 and 20 ns of Etaram architecture, section 2.
CAL, CAL_WE, CAL_D and the codes are used as they arrive from the state
machine's flops just after the edge that starts their cycle. A read starts at
the rising edge; the wordline enable and the output latch follow the edge
through the clock gate and the delay chain (D1, about 6 ns), and the output
latch closes at the falling edge.

Each of A, WE and EN drives one level shifter (etaram_ls), whose input
holds the gates of a 14 by 0.6 um pfet_01v8_lvt, 8 by 0.5 and 2.5 by 0.5 um
nfet_01v8_lvt devices and a 0.42 by 4 um pfet_01v8_hvt. Each D bit drives
the diffusion of a 0.42 by 0.15 um nfet pass gate into its write driver's
data latch. The benches drive A, D, WE and EN from sources through 1 kohm
with 2 ns edges, and the node must drive them about as fast, for example
from lvt devices on VDD. The kit's standard cells, whose pull-ups are
pfet_01v8_hvt devices, are too slow for these inputs on VDD at 0.55 to
0.65 V, and no bench drives the inputs from them.

Read access runs from the clock's rise through VDDH/2 to DOUT's last
crossing of VDD/2. The table gives it at each corner from the function
bench (the worst of 36 reads after calibration, reltol 2e-3), from the
model bench's transistor read path (two reads of 0xFEFE and 0x0101 on one
generator, reltol 1e-4), and from the real-number model reading the same
two words.

.. list-table::
   :header-rows: 1

   * - Corner
     - read_access (ns)
     - Read path (ns)
     - Model (ns)
     - Model against the path
   * - tt
     - 23.62
     - 24.03
     - 23.84
     - -0.80%
   * - ss_cold
     - 108.44
     - 111.34
     - 113.39
     - +1.85%
   * - ff_hot
     - 12.02
     - 11.85
     - 11.99
     - +1.13%
   * - fs_cold
     - 74.64
     - 69.53
     - 76.02
     - +9.32%
   * - sf_hot
     - 31.32
     - 31.96
     - 31.43
     - -1.66%

Every figure is on the schematic with the drawn cell and core extracted.
The specification's limit is 350 ns at every corner, against 108.4 ns at
ss_cold.
The function bench reads each word four or more cycles after writing it,
and the read path and the model read words that the cells hold from the
start. At the slow corners a read in the cycle right after a write to the
same word is slower, because the written 1 is still rising in the cell.
The array bench at tt and the crossing bench (doc/crossings.rst, a run made
before the cell was drawn) each time one such read within their worst
access. In the wake bench the calibration's first replica read follows its
write at every corner, untimed.
The function bench at reltol 2e-3 reads within about 5% of the same bench
at reltol 1e-4 at the slow corners (doc/failures.rst, note 18).

.. image:: plot_access.png

4. DOUT in each mode
====================

DOUT is driven from VDDP, the array rail behind the power switch, through
each column's output latch. The latch opens only in a read cycle and closes
at the falling edge. The table gives DOUT in each mode and the run that
shows it.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Mode
     - DOUT
     - Shown by
   * - Read (EN high, WE low, READY high)
     - The word read, valid at most 350 ns after the rising edge, held until
       the next read
     - Array bench (tt) and function bench (every corner): 0 wrong bits sampled 990 ns after each edge; logic bench on the model
   * - Write (EN and WE high)
     - Holds the last read
     - Array bench (read, idle, write, read, DOUT checked every cycle); logic bench
   * - Idle (EN low)
     - Holds the last read
     - Array bench; logic bench
   * - Calibration (READY low, CAL high)
     - Follows the replica-row reads of the trim search, 0x5555 and 0xAAAA
     - Wake bench: DOUT held one of the two patterns after 20 edges before READY at every corner (dout_cal_reads); logic bench: every replica read of the wake-up shown
   * - Drain (WAKE low, two edges)
     - Holds the read of the cycle in which WAKE fell until the switch opens
       two edges later
     - Wake bench: the read in the cycle that enters retention, 0 wrong bits at every corner (last_read_errors); logic bench
   * - Retention (VDDP off)
     - Driven low by a clamp nfet on each output, whose gate (ISO) is high
       while PWR_ON_WEAK is low: in the wake bench its highest level up to
       the edge that takes WAKE was 0.0038 mV at tt and 0.030 mV at fs_cold
       (dout_retention_mv)
     - Wake bench; logic bench (the model drives DOUT low)

The model drives DOUT low while PWR_ON_WEAK is low, and unknown from the
switch's closing until the first read after it, so a node must not use DOUT
between the edge that takes WAKE and the first read after READY rises.

5. Power and retention
======================

Active power at 1 MHz, 0.60 V and 27 C with reads and writes alternating
is 4.47 uW on ``cells/etaram.spice`` as delivered, with its decoder, control
block, shifters and clock buffer whole, the drawn cell and core extracted
(specification 5 uW), with the state machine counted: 4.45 uW on the
macro's VDD and VDDH pins (0.82 and 3.63 uW), 0.0005 uW of the cells that
the deck's stand-in array holds as capacitance, and 0.014 uW of the state
machine in ACTIVE, whose clock is gated there. The pattern is a write of
row 0 and a read of row 127 in turn, so every address bit changes in every
cycle, writing 0x5A5A and 0xA5A5 in turn and reading 0xFFFF, so every read
bitline discharges. That deck runs at reltol 1e-4, which agrees with 5e-5
within 0.1%; at 2e-3 it reads 8% high (doc/failures.rst, note 29). The
power bench also runs the macro built from its blocks at reltol 2e-3: the
same pattern gives 4.75 uW, and writes and reads of rows 5 and 6 give
3.30 uW. The specification's row judges the worst of the three, 4.75 uW;
the corner table gives each. These figures are from the CI run of 12e386e.
The state machine's figure is a transient of its Yosys
netlist on the kit's sky130_fd_sc_hd transistor netlists, clocked at 1 MHz
with WAKE high into ACTIVE, over 65.25 to 70.25 us, which must agree with
the 5 us before within 1%. The reduced decks at reltol 2e-3 read about
2.5% below the same decks at reltol 1e-4 (doc/failures.rst, note 18).

In retention VDD is held at 0.40 V, the power switch is open, every
wordline is held low, the write drivers keep the write bitlines at VDD and
the clock is gated inside the macro and the state machine. The retention
figure counts every rail of the macro as its power divided by 0.40 V, and
adds the state machine's leakage, found the same way. Its Yosys netlist,
mapped at tt_025C_1v80, is simulated on the kit's sky130_fd_sc_hd
transistor netlists at the corner's process, VDDH and temperature. It is
held in SLEEP after a reset pulse, with CLK, WAKE and QCAL_H low through
1 kohm, and its VDDH current is taken over 40 to 70 and 70 to 100 us,
which must agree within 1%. Every flop output and every output must stand
within 10% of a rail, with the state at SLEEP and PWR_ON_WEAK, PWR_ON and
READY low.

The node holds A, WE and EN steady while VDD is at 0.40 V, and wakes the
macro once after power-up before the retention figure applies. Their level
shifters (etaram_ls) are sized to switch with VDD down to 0.50 V. At 0.40 V
a shifter may fail to follow a change of its input, and one left against its
input draws current from VDDH until the next wake-up. After a first power-up
in which VDD rises straight to 0.40 V a shifter can start against its input
in the same way. The leakage bench holds the inputs steady at 0.40 V, high
in one run and low in the other, and checks that every shifter's output
agrees with its input.

The table below gives the retention current per bit (2048 bits). OpenSTA's
leakage of the same netlist at the Liberty nearest the corner's temperature
is given beside it for comparison and is not counted.

.. list-table::
   :header-rows: 1

   * - Condition
     - Macro on transistors (pA)
     - State machine on transistors (pA)
     - Total (pA)
     - Limit (pA)
     - State machine, Liberty (pA)
   * - tt, 27 C
     - 1.58
     - 1.32
     - 2.90
     - 50
     - 1.16 (tt_025C_1v80)
   * - ff_hot, 70 C
     - 110.6
     - 23.1
     - 133.7
     - 500 (stretch)
     - 3308.8 (ff_100C_1v95)

At tt the state machine draws 0.60 nA from VDDH (1.08 nW), within 15% of
the 0.95 nW that the Liberty gives. At ff_hot it draws 9.55 nA. The kit's
nearest fast Liberty is at 100 C, 30 C above that corner, so its figure
there is only a bound. The kit's cell netlists carry no junction areas.
With W x 0.29 um added to every device the state machine's current at
ff_hot rises by 1.1%. The routed state machine leaks 1.43 nW at
tt_025C_1v80 (the flow bench) against 0.95 nW for the synthesised netlist
that the retention figure simulates, a difference of 0.6 pA a bit at that
Liberty. A clock left running in retention is gated inside the macro but
draws 19.6 nA from VDDH at tt (43 pA a bit), so the node must hold CLK
low. The plot gives the retention current at tt against temperature: 27 C
from the CI run and 50 C from ``make retention`` (signoff sim of 63ee3d4,
7.53 pA a bit, 1.56 pA of it the state machine's), split into the state
machine's share and the rest, both on transistors, with the figures at
ff_hot (70 C) beside them. The run at tt and 70 C did not finish within
its 40 minutes (doc/failures.rst, note 26), so the plot has no point there.

.. image:: plot_retention.png

6. Wake-up
==========

On WAKE the state machine closes the narrow power switch, the wide one a
cycle later, waits for VDDP and VGND to settle, writes the replica row
with 0x5555, reads it at codes 0 to 7, writes 0xAAAA, reads again at codes 0
to 7, chooses each generator's code and raises READY. The node raises VDD
from 0.40 V to its active level through its own source. The wake bench steps
VDD from 0.40 to 0.60 V in 1 us through 100 ohm with 100 pF of decoupling,
runs the state machine in d_cosim behind the kit's standard cells, checks
the storage nodes of every cell and reads two rows back.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cycles to READY
     - Bits changed
     - Lowest VDD (mV)
     - Highest VDDP (mV)
     - Peak VDDH current (uA)
   * - tt
     - 25
     - 0
     - 400.00
     - 604.15
     - 867.8
   * - ss_cold
     - 25
     - 0
     - 400.00
     - 554.24
     - 515.3
   * - ff_hot
     - 25
     - 0
     - 400.00
     - 653.08
     - 1230.3
   * - fs_cold
     - 25
     - 0
     - 399.98
     - 553.50
     - 1219.5
   * - sf_hot
     - 25
     - 0
     - 400.00
     - 553.81
     - 609.0

The specification allows 32 cycles. CAL_ERR stayed low and both codes were
3, the code of the transistor trim search at each corner. With 20 pF of
decoupling and WAKE two cycles ahead of the step, VDD fell to 399.01 mV at
sf_hot in an earlier ``make dr8`` run on the schematic core
(doc/design_review.rst, DR-8). When WAKE
falls, READY falls at the next edge and the switch opens two edges later,
after which the node may lower VDD.

.. image:: plot_wake.png

7. Sensing margin and calibration
=================================

The sensing margin is the smaller of the high bitline less the read
inverter's trip point and the trip point less the low bitline, at the
strobe, with worst-case data in the idle cells and the other six buffers of
the generator reading 1. It is set by where the read inverter trips, 265 to
460 mV over the corners, against bitlines that stand within about 20 mV of
VDDP and VSS at the strobe (the high bitline up to 16 mV above VDDP, lifted
by the wordline's rise).

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin after calibration (mV)
     - At the reset code (mV)
     - Trim gain (mV)
     - VGND span over codes (mV)
     - Margin at 0.50 V (mV)
   * - tt
     - 241.04
     - 234.85
     - +0.43
     - 0.03
     - 196.25
   * - ss_cold
     - 260.94
     - 254.63
     - +0.80
     - 0.03
     - 246.11
   * - ff_hot
     - 207.74
     - 200.51
     - +1.52
     - 0.33
     - 153.11
   * - fs_cold
     - 134.47
     - 127.49
     - +1.21
     - 0.14
     - 104.08
   * - sf_hot
     - 264.71
     - 265.65
     - -0.94
     - 0.25
     - 235.14

In 20 fixed-seed mismatch samples at tt the margin is at least 229.73 mV
(specification 30 mV). The trim gain is the chosen code's margin less the
reset code's, both taken at the bitline levels of the chosen code's read.
At four corners the margin at the reset code is another 6 mV or so lower,
only because it is the first read of the sequence, whose high bitline stands
lower (margin_change_mv). At 0.55 to 0.65 V the calibration therefore buys
-0.9 to +1.5 mV, and at 0.50 V -1.1 to +8.8 mV (ff_hot). The replica holds
VGND within 1.5 mV of ground at the strobe at every code (-1.50 mV at
ff_hot), because the stacks sink the leakers' and buffers'
current at a few millivolts, and the trim search passes every code and
returns code 3 at every corner. In the model bench's sweep of the drawn
generator with its eight buffers, the model's VGND follows the transistors'
within 3 uV at 0.55 to 0.65 V and within 14.0 mV below that, the largest
difference at 0.20 V (ff_hot), where the grid of its tables is coarse. At code 0 with 128 leakers and every
bitline high, in the same sweep VGND first exceeds 10 mV at 0.45 V
(fs_cold), 0.40 V (ff_hot) and 0.25 V (tt, sf_hot), and never at ss_cold,
so the replica matters only well under the specified supply.

Each generator's code is chosen from the replica reads at codes 0 to 7. A
code passes when the generator's eight columns read back both patterns
correctly at that code. The longest run of consecutive passing codes is
taken, and of two or more equally long runs the one with the lowest codes.
Within the run, the code c is chosen whose ln(1 + c) lies nearest the mean
of ln(1 + k) over the codes k of the run, because VGND moves with the
logarithm of the stack count. The distances are compared exactly, and when
the mean lies exactly halfway between two codes, as it does in every run of
two codes, the higher code is taken. When no code passes, the generator is
set to code 3 and CAL_ERR is asserted. For example, with codes 0 and 2
passing the two runs are equally long and code 0 is chosen. With codes 0, 1,
3 and 4 passing, the run 0 to 1 is taken, its mean (ln 2)/2 lies halfway
between ln 1 and ln 2, and code 1 is chosen. The state machine's code table,
the trim search and the model all follow this rule.

.. image:: plot_margin.png

.. image:: plot_vgnd.png

8. Hold margin
==============

The hold static noise margin at 0.40 V is the side of the largest square in
the smaller lobe of the butterfly, with the write bitlines at VDD as the
write drivers hold them in retention. It is 129.52 mV at sf_hot, the worst
corner, and at least 103.25 mV in 30 fixed-seed mismatch samples at each
corner (specification 40 mV), on the extracted cell. The plot is the butterfly at
sf_hot.

.. image:: plot_butterfly.png

9. Real-number model
====================

``model/etaram_model.sv`` has the macro's ports and runs against the state
machine. Its parameters come from block simulations that the model bench
runs at each corner (``measure/model_blocks.py``): the control block's
clock to wordline and latch delays, the accessed and idle cells' currents
against the bitline, the column's own bitline fall, the read buffer's trip
point against VGND and its delays driven by that bitline, and the currents
into VGND of a leaker, a stack on and off and a buffer with its bitline high
and low. A read integrates C dV/dt = 128 I_idle(V) - I_read(V) from VDDP,
solves VGND from 128 I_leak + n_high I_buf,high + n_low I_buf,low =
(1 + code) I_stack + (7 - code) I_stack,off, and reads a bit as 1 where the
bitline crosses the trip point before the strobe. The bitline capacitance is
an effective one fitted to the column's fall (54 to 85 fF against about
104 fF of load), because the wordline's rise lifts the cell's stored node
and the read current during the fall exceeds the DC table's
(doc/failures.rst, note 20). The model leaves out the lift of VGND in the
first nanoseconds of a read (20 to 60 mV, settled by the strobe).

At every corner the model bench ran a March C- over the 128 words with 0
failures and the calibration over all 37 passing windows of each generator
(read-inverter offsets placing each window on the model's own trip points)
with 0 failures, and its access time agreed with the transistor read path
within 9.32% (fs_cold; specification 15%). The logic bench runs the state
machine against the model at the typical corner's parameters
(``tests/cases/model_params_tt.txt``) with 61 checks and 0 failures.

10. Specification at every corner
=================================

The table below gives every row of the specification and of the project's
own configurations at each corner.

.. corner table: generated by tools/datasheet_table.py; do not edit

Figures of the CI of 12e386e (2026-12-25). A dash marks a corner at which the row does not run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_hot
     - Source
   * - Checkerboard and complement read back, trim codes on pins
     - <= 0
     - bits
     - 0
     - -
     - -
     - -
     - -
     - schematic, drawn cell and core extracted
   * - Checkerboard and complement read back after calibration
     - <= 0
     - bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, drawn cell and core extracted
   * - Read access, clock edge to valid output
     - <= 350
     - ns
     - 23.26
     - 109.3
     - 11.47
     - 68.37
     - 31.77
     - schematic, drawn cell and core extracted
   * - Rail step 0.40 to 0.60 V to ready, calibration done
     - <= 32
     - cycles
     - 25
     - 25
     - 25
     - 25
     - 25
     - schematic, drawn cell and core extracted
   * - Stored bits changed across the wake-up
     - <= 0
     - bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, drawn cell and core extracted
   * - Model access time against the transistors
     - <= 15
     - %
     - 1.56
     - 2.01
     - 0.47
     - 9.09
     - 0.76
     - model against schematic, drawn cell and core extracted
   * - Routing and design-rule violations of the logic
     - <= 0
     - 
     - 0
     - -
     - -
     - -
     - -
     - routed layout of the logic
   * - Worst setup slack of the logic, slow and fast
     - >= 0
     - ns
     - 394.8
     - -
     - -
     - -
     - -
     - routed layout of the logic
   * - Worst hold slack of the logic, slow and fast
     - >= 0
     - ns
     - 0.1801
     - -
     - -
     - -
     - -
     - routed layout of the logic
   * - Power at 1 MHz, alternating read and write
     - <= 5
     - uW
     - 4.754
     - -
     - -
     - -
     - -
     - schematic, drawn cell and core extracted
   * - Sensing margin after calibration, worst-case data
     - >= 50
     - mV
     - 239.3
     - 260.9
     - 207.9
     - 134
     - 264.7
     - schematic, drawn cell and core extracted
   * - Sensing margin after calibration, fixed-seed mismatch, worst of 20 samples
     - >= 30
     - mV
     - 229.5
     - -
     - -
     - -
     - -
     - schematic, drawn cell and core extracted
   * - Sensing margin at the reset code, reported only
     - reported
     - mV
     - 232.6
     - 254.6
     - 199.9
     - 126.4
     - 265.6
     - schematic, drawn cell and core extracted
   * - Sensing margin after calibration at 0.50 V (vdd=0.5)
     - >= 50 (stretch)
     - mV
     - 194.4
     - 246.2
     - 153.7
     - 103.5
     - 237.7
     - schematic, drawn cell and core extracted
   * - Hold static noise margin at 0.40 V
     - >= 40
     - mV
     - 163.2
     - 137.2
     - 156.9
     - 137.7
     - 129.5
     - extracted
   * - Hold static noise margin at 0.40 V, fixed-seed mismatch at every corner, worst of 30 samples
     - >= 40
     - mV
     - 142
     - 103.5
     - 139.1
     - 111.4
     - 103.2
     - extracted
   * - Whole-macro current at 0.40 V divided by 2048
     - <= 50
     - pA
     - 3.067
     - -
     - -
     - -
     - -
     - schematic, drawn cell and core extracted
   * - Whole-macro current at 0.40 V divided by 2048, fast and hot
     - <= 500 (stretch)
     - pA
     - -
     - -
     - 135.8
     - -
     - -
     - schematic, drawn cell and core extracted
   * - Calibration logic bench failures
     - <= 0
     - 
     - 0
     - -
     - -
     - -
     - -
     - model and RTL
   * - Outputs unknown after reset
     - <= 0
     - 
     - 0
     - -
     - -
     - -
     - -
     - RTL
   * - March C- over the 128 words on the model
     - <= 0
     - bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - model
   * - Calibration over every passing window on the model
     - <= 0
     - 
     - 0
     - 0
     - 0
     - 0
     - 0
     - model
   * - Power at 1 MHz, write of row 0 and read of row 127 alternating, data flipping, state machine in ACTIVE
     - <= 5
     - uW
     - 4.754
     - -
     - -
     - -
     - -
     - schematic, drawn cell and core extracted
   * - Power at 1 MHz of cells/etaram.spice as delivered, write of row 0 and read of row 127 alternating, state machine in ACTIVE
     - <= 5
     - uW
     - 4.467
     - -
     - -
     - -
     - -
     - schematic, drawn cell and core extracted
   * - cells/etaram.spice as delivered: a word written to rows 0 and 127 and read back
     - <= 0
     - bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, drawn cell and core extracted
   * - Highest DOUT of any column in retention, clamped, up to the edge that takes WAKE
     - <= 10
     - mV
     - 0.003074
     - 0.004276
     - 0.008115
     - 0.01044
     - 0.01328
     - schematic, drawn cell and core extracted
   * - Highest QCAL of any column in retention, clamped, up to the edge that takes WAKE
     - <= 10
     - mV
     - 0.006385
     - 0.03273
     - 0.0144
     - 0.01791
     - 0.03017
     - schematic, drawn cell and core extracted
   * - PRE_B falling through VDDH/2 to a fully discharged RBL within 10 mV of VDDP, 129 idle cells and wire; low phase of the 1 MHz clock less D2
     - <= 480
     - ns
     - 20.23
     - 87.38
     - 10.21
     - 16.07
     - 42.63
     - extracted
   * - Hold static noise margin at 0.40 V of the extracted cell, write bitlines at the retention level and at ground
     - >= 40
     - mV
     - 163.2
     - 137.2
     - 156.9
     - 137.7
     - 129.5
     - extracted
   * - read inverter output X through VDDP/2 (bitline at the trip point) to DOUT through VDDP/2, bitline falling over 300 ns, output latch open; plan budget 'Buffer and latch to DOUT'
     - <= 80
     - ns
     - 23.16
     - 48.64
     - 9.502
     - 39.67
     - 24.22
     - extracted
   * - size of VGND at the strobe less VGND before the read, code 3, seven of eight buffers switching and one holding a high bitline; plan budget 'Disturbance of VGND at the strobe'
     - <= 10
     - mV
     - 0.006223
     - 0.002805
     - 0.419
     - 0.4421
     - 0.0009742
     - extracted

.. end of corner table

11. Not applicable
==================

The macro holds no feedback amplifier and no self-biased block: the read
buffers are static inverters, the level shifters are cross-coupled latches
driven by their inputs, and the VGND generator is a passive balance of
leakers and read stacks. There are therefore no stability or start-up
rows. A design that adds such a block adds its rows.

12. Layout
==========

The bit cell is a tile of 6.99 by 1.72 um (12.02 um2) that abuts itself
mirrored in both directions: neighbouring rows share the VSS rail on one
edge and VDD and the bitline contacts on the other, the wordlines run along
the row on met2 and the bitlines and VDDP through the column on met1. The
array places it 129 by 16, the replica row on top, in 111.84 by 221.88 um
(24,815 um2, 12.0 um2 a bit). The kit's OpenRAM macros take 23.3 um2 a bit
(sky130_sram_1kbyte_1rw1r_32x256_8, 479.78 by 397.5 um) and 17.4 um2 a bit
(sky130_sram_2kbyte_1rw1r_32x512_8) with their periphery, which Etaram has
not drawn yet. The drawn core is the precharge, one read buffer (placed
sixteen times) and one VGND generator (placed twice). The cell, a 4 by 4
block of tiles, the whole array and each block of the core have zero DRC
errors in Magic and KLayout and an LVS match in netgen.

The table below gives one column's and one row's load from the extracted
tiles, which every bench uses for the cells that it leaves out, against the
wire and gate estimates that they replace.

.. list-table::
   :header-rows: 1

   * - Line
     - Extracted tiles
     - Of which wiring
     - Estimate replaced
   * - RBL, 129 cells
     - 103.8 fF
     - 68.0 fF
     - 72.2 fF
   * - WBL, 129 cells
     - 106.8 fF
     - 64.4 fF
     - 72.2 fF
   * - RWL, 16 cells
     - 57.9 fF
     - 31.0 fF
     - 44.8 fF
   * - WWL, 16 cells
     - 48.7 fF
     - 36.9 fF
     - 25.6 fF

.. image:: layout_etaram_cell.png

.. image:: layout_etaram_array_corner.png

.. image:: layout_etaram_precharge.png

.. image:: layout_etaram_rbuf.png

.. image:: layout_etaram_vgnd.png
