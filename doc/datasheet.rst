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

Every figure below names its source: the schematic (cells, decoder and
control as hand-written SPICE), the extracted layout (the drawn precharge,
read buffers and VGND generators, simulated from their extraction wherever
a bench holds them), the real-number model, or the routed logic. Unless a
line names another run, the figures come from RUN_NAME.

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
     - Address, write data, write enable, access enable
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

TIMING_TEXT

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
     - DOUT_READ
   * - Write (EN and WE high)
     - Holds the last read
     - DOUT_WRITE
   * - Idle (EN low)
     - Holds the last read
     - DOUT_IDLE
   * - Calibration (READY low, CAL high)
     - Follows the replica-row reads of the trim search, 0x5555 and 0xAAAA
     - DOUT_CAL
   * - Drain (WAKE low, two edges)
     - Holds the read of the cycle in which WAKE fell until the switch opens
       two edges later
     - DOUT_DRAIN
   * - Retention (VDDP off)
     - Not driven; it sits near VSS in the wake bench, and is undefined to
       the node
     - DOUT_RET

The model drives DOUT unknown from the moment VDDP is off until the first
read after power returns.

5. Power and retention
======================

POWER_TEXT

.. image:: plot_retention.png

6. Wake-up
==========

WAKE_TEXT

.. image:: plot_wake.png

7. Sensing margin and calibration
=================================

MARGIN_TEXT

.. image:: plot_margin.png

.. image:: plot_vgnd.png

8. Hold margin
==============

HOLD_TEXT

.. image:: plot_butterfly.png

9. Real-number model
====================

MODEL_TEXT

10. Specification at every corner
=================================

The table below gives every row of the specification and of the project's
own configurations at each corner.

.. corner table: generated by tools/datasheet_table.py; do not edit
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

The drawn core is the precharge, one read buffer (placed sixteen times)
and one VGND generator (placed twice), each with zero DRC errors in Magic
and KLayout and an LVS match in netgen.

.. image:: layout_etaram_precharge.png

.. image:: layout_etaram_rbuf.png

.. image:: layout_etaram_vgnd.png
