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
       sensing_margin_050 rows; logic bench (``logic_bench``, pending).
   * - DR-4
     - Input latches and write drivers released while WWL is still high.
     - Blocks function
     - Wordline enables fall with CLK, the write window ends about 6 ns later
       (D1), and precharge and input latches start at D2, about 20 ns after
       the falling edge.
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
     - Wake bench (vdd_min_mv); the run at sf_hot with WAKE two cycles
       ahead and 20 pF is ``wake_dr8`` in ``signoff/pending``.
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
     - Not built yet: the state machine has no routed netlist, so its
       leakage is not in leak_pa_per_bit.
     - ``flow`` and ``leakage_logic`` in ``signoff/pending``.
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
