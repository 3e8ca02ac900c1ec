=====================
Etaram design review
=====================

1. Findings on the plan
=======================

The plan was reviewed before design work began, and the findings below
(DR-1 to DR-10) were folded into it. A second reading of the plan gave five
more cases (R2-1 to R2-5). The table gives each failing case, its severity,
the fix, and the bench or run that covers it. A key in the last column that
starts with ``etaram:`` or has no colon is a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A minimum nfet_01v8_lvt read stack at 0.55 V, ss, 0 C sinks under
       10 nA, so RBL needs over 2 us to fall.
     - Blocks read access
     - Both wordlines swing to VDDH; M8 is 1.68/0.5 um (RSCE), M7 and M9
       are switches.
     - One-stack table ``doc/tables/one_stack.csv`` (tools/device_tables.py,
       ss_cold and fs_cold); margin and function benches at every corner.
   * - DR-2
     - pfet_01v8 carries 11 nA/um at 0.55 V, ss, 0 C; a VDD wordline driver
       would take tens of microseconds.
     - Blocks read access, wake-up
     - Decoder, wordline drivers and phase generator on VDDH; the array
       domain uses lvt devices except the storage pair.
     - Array bench (tt) and function bench (every corner), access_ns.
   * - DR-3
     - VGND moves a few millivolts at 0.55 to 0.65 V, so every code passes
       and the search always returns code 3.
     - Degrades the technique
     - Physics stated, centre taken on ln(1 + code) by one code table; the
       margin bench prints VGND, both trip points and pass or fail for each
       code.
     - Margin bench (per-code figures), sensing_margin_uncalibrated and
       sensing_margin_050 rows; logic bench (windows at both ends of the
       code range).
   * - DR-4
     - Input latches and write drivers released while WWL is still high.
     - Blocks function
     - Wordline enables fall with CLK, the write window ends about 6 ns later
       (D1), and precharge and input latches start at D2, about 20 ns after
       the falling edge. The datasheet (section 3) gives the benches' setup
       and hold, 898 and 100 ns. No bench tries shorter ones.
     - Array bench: complementary data to adjacent rows back to back,
       inputs changing 100 ns after each rising edge.
   * - DR-5
     - Output latch reopened at every edge; Q_CAL changed at the sampling
       edge.
     - Blocks wake-up
     - Output latch opens only in a read cycle; a calibration latch,
       transparent while CLK is low in calibration, holds Q_CAL across the
       edge; codes change on the rising edge.
     - Array bench (read, idle, write, read with DOUT checked each cycle);
       wake bench.
   * - DR-6
     - A VDDH signal on a transmission gate in the 0.55 V well forward-biases
       a p+ junction.
     - Blocks power, function
     - VDDH signals reach the array domain only on gates (pass gates are
       single nfets with VDDH gates); the crossings are listed in the
       README.
     - Wake bench at fs_cold: vddh_peak_ua and vddp_max_mv.
   * - DR-7
     - Floating write bitlines in retention cost hold margin.
     - Degrades hold_snm_mismatch
     - The write drivers' pull-ups sit on VDD and stay on outside the write
       phase, so they hold both bitlines at VDD in retention.
     - SNM bench: hold_snm_mv with the bitlines at VDD and
       hold_snm_wbl_low_mv with them at ground, every corner.
   * - DR-8
     - Switching VDDP on at the retention level dips VDD by 23 to 92 mV.
     - Degrades hold margin
     - A narrow switch (nfet_01v8 0.42/4 um) turns on a cycle before the
       wide one (24/0.15 um).
     - Wake bench (vdd_min_mv) in CI, and ``make dr8`` outside it: at
       sf_hot with WAKE two cycles ahead of the rail step, VDD fell to
       399.01 mV with 20 pF of decoupling and 399.71 mV with 100 pF
       (23 cycles, 0 bits changed, codes 3 and 3), because the narrow
       switch charges VDDP a cycle before the wide one turns on. These runs
       held the schematic core and the first wake sequence's rails.
   * - DR-9
     - The CPU budget was over 250 CPU-minutes.
     - Blocks CI time
     - Reduced decks: exercised rows only, idle rows of column 0 on one
       driver held off; the whole macro is split into three decks.
     - README, section 5, CPU time of each bench.
   * - DR-10
     - The skewed corners were named the wrong way round.
     - Degrades function and level-shifter margin
     - The lock's fs_cold has slow nfets and fast pfets with VDDH at
       1.98 V; sf_hot the reverse.
     - Every row at fs_cold and sf_hot; the device tables confirm fs is the
       slow-nfet section.
   * - R2-1
     - The wake rows pass when calibration fails or picks a wrong code.
     - Hides a failed calibration
     - The wake bench runs the trim search on the margin circuit first and
       prints cycles = 99 unless CAL_ERR is low and both codes equal the
       search's.
     - Wake bench.
   * - R2-2
     - The state machine's leakage is left out of the retention figure.
     - Can hide a retention miss
     - The leakage bench synthesises the state machine and adds its
       leakage to leak_pa_per_bit (DR-15), now from a transistor transient
       of the synthesised netlist (R5-2).
     - Leakage bench (logic_pa_per_bit, logic_liberty_pa_per_bit).
   * - R2-3
     - Retention keepers feed VDDP through the write drivers' pull-ups.
     - Retention leakage
     - The pull-ups sit on VDD, not VDDP, and are the keepers themselves;
       nothing on VDDP connects to a write bitline.
     - Leakage bench (vddp_retention_mv, leak_pa_per_bit).
   * - R2-4
     - Centre of the passing window gives code 2 on the end points and 3
       on the mean.
     - Inconsistent code
     - One rule, in ``measure/codes.py``, from which
       ``tools/gen_code_table.py`` writes the state machine's table: the
       code nearest the mean of ln(1 + k) over the run, so the full run
       gives code 3.
     - ``tests/test_cal.py`` (rule and generated table).
   * - R2-5
     - The last read before retention loses DOUT when the switch opens.
     - Loses read data
     - The state machine keeps the switches on for two more edges after
       READY falls.
     - Wake bench, last_read_errors.

2. Findings on the first cut
============================

A review of the first cut gave the cases R3-1 to R3-10 below, and a review
of the work that followed it gave DR-11 to DR-14. The figures quoted come
from the runs named in the notes of ``doc/failures.rst`` and from the CI run
in README section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - At ss_cold every word reads 0: the read buffer's pfet (0.42/1 um)
       carries 18 nA with its gate at ground, too little to charge X and the
       output latch within the high phase.
     - Blocks function, read access and wake-up at ss_cold
     - Read buffer pfet 0.84/0.5 um, 250 nA at ss_cold; the trip point moves
       from 19 mV below mid-swing to 40 mV above it there (note 9). Reads
       then worked but took up to 535 ns at ss_cold, because the read stack
       pulled Q down; M8 now sits at the foot of the stack, and the
       function bench at ss_cold reads every bit with access 75.9 ns
       (note 15). The pfet's length later went to 0.6 um (162 nA at
       ss_cold), to halve what it leaks into VGND at fs and 70 C (note 17).
     - Function, margin and wake benches at ss_cold; the rbuf_delay row of
       ``signoff/etaram_rbuf.toml``.
   * - R3-2
     - The margin bench printed 229.9 mV at ss_cold while no code read back.
     - Hides a failed read
     - A margin after calibration is taken only at a code that read back;
       with none, margin_mv is printed as 0 with the reason, and the reset
       code's margin likewise.
     - ``tests/test_measure.py``
       (test_no_passing_code_gives_a_failing_margin_and_says_why,
       test_reset_code_that_fails_gives_no_uncalibrated_margin).
   * - R3-3
     - The README's results table had template words left in and figures
       from the wrong corner or sample.
     - Misstates results
     - ``tools/results_table.py`` writes the table from the CI run's own
       ``spec/table.md`` files; every row names its run and netlist. A
       figure that the table rounds is matched to its netlist in
       ``spec/values.csv`` by its printed digits.
     - ``tests/test_results_table.py``; README section 2.
   * - R3-4
     - The margin bench drove the phase generator's address and enable
       inputs from sources at VDDH level, where the macro has level shifters.
     - Bench departs from the macro
     - A0 to A6, WE and EN come from the node's VDD domain through nine
       etaram_ls, as in the array, function and wake benches.
     - ``benches/margin.sp`` and ``benches/search.sp`` (generated by
       ``tools/gen_netlists.py``).
   * - R3-5
     - Note 8 forced time points around every clock edge without showing
       whether the lost latch data was numerical or a race.
     - Costs CPU, may hide a race
     - Array bench with and without the points at tt and fs_cold, then both
       failing cases at reltol 1e-4 with points every 0.1 ns: the latches
       held, so the loss is numerical. The points stay at both edges, since
       with the rising edge's alone fs_cold lost 8 bits (note 8). After the
       read-stack change a closed address latch flipped at tt where the
       node inputs switch; runs without bypass, at reltol 1e-3 and with
       points at the input edges each cured it, so it too is numerical,
       and points for 8 ns after each input edge were added (note 16). A
       third numerical loss, 15 to 20 ns after the edge at the sf_cold
       crossing, was cured by the same three changes; points every 2 ns
       from 8 to 30 ns after each rising edge, the cheapest, were added,
       and the input-edge points kept only where an input switches
       (note 18).
     - The recorded runs of notes 8, 16 and 18; array and function
       benches at every corner in CI; ``make crossings`` of 568b2b8.
   * - R3-6
     - At 0.55 to 0.65 V the trim moves VGND by well under a millivolt and
       the margin by a few millivolts, which no figure said plainly.
     - Overstates the technique
     - The margin bench prints VGND, the trip point and pass or fail at
       every code, the span of VGND and of the trip point over the codes,
       and cal_gain_mv (chosen code's margin less the reset code's); the
       README states the effect.
     - Margin bench output at every corner; README section 2.
   * - R3-7
     - CI took 89.5 minutes and 414 CPU-minutes.
     - Blocks CI time
     - Device bypass on the array-size, margin and search decks, a search
       deck without ramps for the
       function and wake benches, a shorter wake sequence with trtol kept
       at 7 in the presence of XSPICE devices. The forced clock points
       stay (R3-5), with the input-edge points only where an input
       switches. The CI run of 568b2b8, drawn core extracted, took
       58 min 59.9 s of wall time and 267.8 CPU-minutes on eight cores.
       ``tools/cpu_minutes.py`` had counted the wake deck twice, since its
       log prints ngspice's cumulative time twice; it counts it once now,
       with a unit test.
     - README section 5, from that CI run.
   * - R3-8
     - Eight buffers share a VGND, but only checkerboards were read, so four
       of eight switched at once.
     - Untested worst case
     - The array and function sequences read 0xFEFE, 0x0101, 0xFFFF and
       0x0000; in the margin bench the six other buffers of the generator
       read 1 on three clones of column 1's bitline while column 0 reads 0;
       VGND's peak is printed for every read.
     - Array, function and margin benches (vgnd_peak_mv, per read);
       ``tests/test_measure.py``.
   * - R3-9
     - The retention figure was taken with every node input low and the
       clock stopped, the best case for the input level shifters.
     - Can hide a retention miss
     - leak_pa_per_bit is the worse of inputs all low and all high; the
       current of a running clock in retention is measured and stated in
       the port table.
     - Leakage bench.
   * - R3-10
     - The tt retention figure was read 10 us after uic, with the array rail
       still returning charge, and a returning rail counted as zero.
     - Misstates retention leakage
     - The currents are taken at equilibrium, and a rail that still returns
       current fails the bench with its reason.
     - Leakage bench; ``tests/test_measure.py``.
   * - DR-11
     - A 200 CPU-minute CI cannot hold the specification's runs.
     - Blocks CI
     - Target of 60 minutes and 300 CPU-minutes with the drawn core; the
       CI run of 568b2b8 took 58 min 59.9 s and 267.8 CPU-minutes.
     - README section 5.
   * - DR-12
     - Suggested faults that the design cannot catch: a width under the
       kit's bins, a schematic patch of a drawn block, a code-bit swap
       inside the margin's slack.
     - Blocks the planted-fault requirement
     - The storage-pair fault stays within the bins and closes the hold
       margin at fs_cold (0 mV); the layout fault is a patch of the drawing
       script, caught by LVS; the model-moving and logic faults follow in
       section 3.
     - ``[[fault]]`` entries of ``signoff/etaram.toml`` and
       ``signoff/etaram_rbuf.toml``.
   * - DR-13
     - The crossing "fast and hot at low supply" was missing.
     - Untested corner
     - ff at 70 C and 0.55 V with VDDH at 1.62 V and at 1.98 V are in the
       crossing runs.
     - ``make crossings``; ``doc/crossings.rst``.
   * - DR-14
     - Removing the forced clock points could bring back lost latch data.
     - Loses data
     - As R3-5.
     - Note 8.

3. Findings on the corners, the core and the model
==================================================

A review of the corners and the drawn core gave the cases R4-1 to R4-4, and
a review of the work on the model, the logic and the flow gave DR-15 to
DR-20. R4-5 was found while that work was done. The figures quoted come from
the CI run named in README section 2 unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - cal_gain_mv compared the chosen code's read with the first read,
       whose high bitline stands 8 mV below the later reads', so it showed
       the first read's history (+8.65 mV at tt) and not the trim, which
       moves the trip point by at most 0.6 mV.
     - Overstates the technique
     - cal_gain_mv takes the chosen code's and the reset code's trip
       points against the bitline levels of the chosen code's read;
       margin_change_mv keeps the raw difference with a comment saying what
       it holds.
     - ``tests/test_measure.py``
       (test_trim_gain_ignores_bitline_levels_that_differ_between_reads);
       margin bench at every corner; README section 2.
   * - R4-2
     - The port table said DOUT is held until the next read, while it
       follows the replica reads in calibration and is undriven in
       retention.
     - Misstates the interface
     - The port table and the datasheet give DOUT in each mode, from the
       array bench (read, write, idle), the wake bench (dout_cal_reads,
       last_read_errors, dout_retention_mv) and the model. The model drives
       DOUT unknown while VDDP is off.
     - Logic bench: one check a mode; wake bench figures at every corner.
   * - R4-3
     - The model's reference at reltol 2e-3 is good to about 5% at the slow
       corners, a third of the agreement row.
     - Weakens the agreement row
     - The transistor read path runs at reltol 1e-4 for two reads from
       ``.ic``; ``measure/read_path.py`` refuses a log whose reltol in force
       is looser.
     - Model bench (path_reltol); ``tests/test_read_path.py``.
   * - R4-4
     - The configuration's comment said the order of the benches sets the
       order of the runs; signoff follows the order of the rows.
     - Misleads CI planning
     - Comment corrected; README section 5 gives the start and end of each
       array-size deck of the CI run (``tools/run_times.py``).
     - README section 5.
   * - R4-5
     - The command benches (function, wake, leakage, power) listed the
       macro in ``cell``, so signoff gave them the whole hierarchy as
       schematics, and the drawn core was not simulated extracted there,
       though the results table said so. The read path showed it: 19.0 ns
       at tt and 80.2 ns at ss_cold on the schematic core, 21.6 and
       97.9 ns extracted (signoff sim).
     - Misstates the netlist of six rows
     - Every command bench lists the leaf blocks that its decks
       instantiate, never the macro (note 19).
     - Every command bench in CI; the results table's source column.
   * - DR-15
     - The state machine's leakage cannot come from another bench's routed
       netlist.
     - Blocks the retention figure
     - The leakage bench synthesises ``rtl/etaram_cal.sv`` itself (Yosys)
       and takes its leakage from OpenSTA's report_power at the Liberty
       nearest the run's temperature; the flow bench prints the routed
       design's leakage beside it.
     - Leakage bench (logic_vddh_na, logic_liberty_nw), flow bench
       (leakage_nw); datasheet section 5.
   * - DR-16
     - The model's VGND left out the eight read buffers that set it.
     - Blocks the model
     - The model's VGND balances 128 leakers and the buffers' current
       (tables with each bitline high and low, from a block simulation of
       etaram_rbuf) against 1 + code stacks and the 7 - code stacks held
       off. The model bench sweeps the drawn generator with its eight
       buffers from 0.20 to 0.65 V with 128, 512 and 1,024 leakers, every
       bitline high and seven low, beside the equation.
     - Model bench (vgnd_sweep_error_mv, VGND lines); datasheet plot.
   * - DR-17
     - An agreement reference without the clock path and seven of the
       eight buffers would agree with a model that left them out too.
     - Blocks the agreement row
     - The read path starts at the CLK pin through 1 kohm and holds the
       whole control block with its real loads, the accessed row's decoder
       path, column 0 with all 129 cells, and one generator with eight
       buffers reading 0xFEFE and 0x0101. The model takes its clock to
       wordline and latch delays from a block simulation of the control
       block.
     - Model bench at every corner (access_error_pct); datasheet plot.
   * - DR-18
     - The long records at each corner's parameters sat in a bench that
       runs at tt only.
     - Blocks the long records
     - The March C- and the calibration over every passing window run in
       the model bench at every corner, on the parameters it has just
       extracted, judged by the project's rows model_march and
       model_windows.
     - Model bench (march_failures, window_failures).
   * - DR-19
     - A code-table fault would move the logic bench's expectation with
       it.
     - Blocks the logic fault
     - The expected codes are written by hand in
       ``tests/cases/logic_windows.txt``; the model reports passing sets
       and never a code. The fault code_table_5_to_7 gives code 5 for codes
       5 to 7 passing; one signoff sim showed logic_bench failing with 2
       failures.
     - Logic bench; the ``[[fault]]`` entry code_table_5_to_7.
   * - DR-20
     - Every new run would land in CI's tail.
     - Blocks the CI budget
     - The lock's rows are ordered longest first; the model-moving fault is
       aimed at etaram_rbuf's own row; the read path runs two reads; the
       model bench took 2.0 to 2.4 CPU-minutes a corner, the logic bench
       seconds and the flow 2.5 CPU-minutes in signoff sim before they went
       into CI.
     - README section 5.

Note on DR-12: the four planted faults of the specification are now
``[[fault]]`` entries, each confirmed by one signoff sim before its entry
was written. The storage pair at minimum size closes the hold margin
(hold_snm); the calibration latch's clock pins exchanged in the drawing
script fail LVS; the DOUT driver's pfet drawn and netlisted at 1 um (within
the kit's bins, layout and schematic matching) gives 97.2 ns against the
80 ns of rbuf_delay at ss_cold, and moves the model's t_buf_rise with it, so
the agreement row alone could not have seen it; the code table's entry for
codes 5 to 7 fails logic_bench.

4. Findings on the drawn cell and array
=======================================

A review of the model, the logic and the datasheet gave R5-1 to R5-3, and a
review of the work that draws the cell and the array gave DR-21 to DR-28.
Figures without a run named come from the CI run named in README section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - DOUT and QCAL are driven from VDDP, which floats in retention, so
       their level depends on how long the macro has slept (88 to 92 mV in
       the wake bench).
     - Undefined output
     - Each read buffer clamps DOUT and QCAL to VSS with an nfet_01v8 whose
       gate is ISO, a VDDH signal from etaram_ctrl that is high while
       PWR_ON_WEAK is low, so in reset and in retention, and low in every
       cycle with VDDP up. The model drives DOUT low with VDDP off.
     - Wake bench rows wake_dout_retention and wake_qcal_retention (at most
       10 mV, every corner); logic bench; leakage bench.
   * - R5-2
     - The state machine's retention leakage at ff_hot came from the
       ff_100C_1v95 Liberty, 30 C hotter than the corner.
     - Figure is a bound
     - The leakage bench simulates the synthesised netlist on the kit's
       sky130_fd_sc_hd SPICE cells at each corner, held in SLEEP after a
       reset, checks every flop and output at a rail, and prints the
       Liberty figure beside it (note 21).
     - Leakage bench (logic_pa_per_bit, logic_liberty_pa_per_bit); the
       stretch row retention_leakage_hot.
   * - R5-3
     - The code table takes the lower of two equally long passing runs,
       and no document said so.
     - Undocumented rule
     - The datasheet's calibration section states the rule whole, tie
       included.
     - ``tests/test_cal.py`` (passing sets {0, 2} and {0, 1, 3, 4}, worked by
       hand, against the rule and the generated table).
   * - DR-21
     - Dropping the wire estimates would leave every reduced deck about half
       loaded.
     - Optimistic figures
     - ``tools/cell_loads.py`` takes one tile's wiring from its extraction
       and its whole load at each port from an AC run of the extraction;
       every deck adds the whole load of each tile it leaves out and the
       wiring alone where a replica leaker stands in for M7. The array
       netlist holds no capacitor.
     - ``make netlists`` (the loads against a fresh extraction, the decks
       against their generator); ``tests/test_cell_loads.py``; README
       section 4.
   * - DR-22
     - The storage-pair fault would patch only the schematic while every
       bench simulates the unpatched drawing.
     - Fault not caught
     - The fault patches ``layout/draw_array.py`` and the schematic
       together, rebuilds the drawing and is aimed at cell_hold_snm of
       ``signoff/etaram_cell.toml``; a signoff sim of the patched copy at
       fs_cold gave 0 mV.
     - CI's faults check of etaram_cell.
   * - DR-23
     - The model and the logic bench would keep DOUT unknown in retention
       after R5-1.
     - Contradicting views
     - The model drives DOUT to 0x0000 while VDDP is off, and the logic
       bench's retention checks expect 0x0000.
     - Logic bench.
   * - DR-24
     - The CI budget was already spent, and a drawn cell could add devices
       and a long configuration.
     - Blocks the CI budget
     - The tile keeps the schematic's ten devices with M8 in one finger;
       the array deck was timed before and after the cell's layout key;
       the whole array's DRC, LVS and extraction took 1 min 14 s and stay
       in CI; the drawn blocks' configurations run beside the models
       configuration; the forced clock points are 1 ns apart (note 22),
       and the CI decks leave out those over the delay chain and the QCAL
       level shifters where QCAL stays still (note 25). Still open: the
       clean-clone run of 63ee3d4 took 88.7 minutes and 431.2
       CPU-minutes, and the landing run of the same commit 67.3 minutes,
       against 62.5 and 300 with a sixth in hand; the row ci_time of
       ``signoff/pending`` lists it.
     - README section 5.
   * - DR-25
     - The first text of this work could not be done with its runs in the
       time given.
     - Scope
     - This work draws the cell and the array with R5-1 to R5-3. The column
       periphery at the array's pitch, the write driver and the core as one
       drawn block follow.
     - The scope of this work.
   * - DR-26
     - The tie case cannot be written in the logic bench's windows.
     - Minor
     - The tie is a unit test of the rule (R5-3).
     - ``tests/test_cal.py``.
   * - DR-27
     - A clamped output's figure sits microvolts above VSS and would be
       refused as not printed in mV.
     - Minor
     - The wake bench lists dout_retention_mv and qcal_retention_mv in
       as_printed.
     - ``signoff/etaram.toml``.
   * - DR-28
     - No deck holds a VGND strap, so the drawn core's strap has no
       estimate to replace.
     - Minor
     - README section 4 says that the models configuration joins the
       extracted generator and its eight buffers at an ideal VGND node
       until the core is drawn as one block.
     - README section 4.

5. Findings from the benches
============================

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F-27
     - Every address bit changing, state machine clocked in ACTIVE: 6.32 uW
       at tt.
     - Blocks active power
     - Gated state-machine clock; minimum-width select, predecoder and
       delay-chain devices.
     - Power bench, power_toggle (doc/failures.rst, note 27).
   * - F-28
     - cells/etaram.spice: ngspice cut VDDH and VDD, nodes past the 99th, from
       their nets; no read.
     - Top level fails
     - Rails first in the decoder's and array's ports; the generator refuses
       late rails.
     - Top bench, top_errors; tests/test_long_instance.py (note 28).
   * - F-29
     - No bench measured the delivered macro's power; its decoder buffered the
       enable lines again.
     - Delivered power unmeasured
     - Decoder enable buffers removed.
     - Power bench, power_top and active_power (note 29).
