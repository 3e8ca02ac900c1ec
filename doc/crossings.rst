==================
Crossing corners
==================

``make crossings`` runs the short benches of ``crossings/etaram_crossings.toml``
at the corners that the specification's ranges allow beyond the five locked
ones: ff at 70 C and 0.55 V with VDDH at 1.62 and 1.98 V, ss at 70 C, sf at
0 C, fs at 70 C (VDDH 1.98 V), tt with VDDH 1.62 V and VDD 0.65 V and with
VDDH 1.98 V and VDD 0.55 V, and res/cap high with ff devices at 0.65 V and
70 C, low with ss devices at 0.55 V and 0 C. The run is outside CI.

The run recorded here is ``make crossings`` of commit 8353a77 (read pfet
0.84/0.6 um, forced points at the input edges), 24 min 49 s of wall time
and 7259 CPU-s of user and system time on eight cores, verdict SIGNOFF
FAIL. Its figures come from ``build/crossings/spec/values.csv`` of that
run, which labels every figure schematic; the configuration gives the
drawn precharge, read buffer and VGND generator their layouts.

.. list-table:: Crossing results (``make crossings`` of 8353a77, 7259 CPU-s)
   :header-rows: 1

   * - Row (limit)
     - ff_hot_low_vddh_low
     - ff_hot_low_vddh_high
     - ss_hot
     - sf_cold
     - fs_hot
     - tt_vddh_low_vdd_high
     - tt_vddh_high_vdd_low
     - ff_rc_high
     - ss_rc_low
   * - function (at most 0 bits)
     - 0
     - 0
     - 0
     - 14 (missed)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - read_access (at most 350 ns)
     - 17.63
     - 15.92
     - 43.93
     - 89.95
     - 29.73
     - 18.01
     - 31.89
     - 11.13
     - 105.15
   * - sensing_margin (at least 50 mV)
     - 176.67
     - 175.82
     - 234.26
     - 230.31
     - 101.96
     - 271.77
     - 225.88
     - 210.75
     - 260.92
   * - hold_snm (at least 40 mV)
     - 156.92
     - 156.92
     - 161.50
     - 85.52
     - 111.80
     - 163.22
     - 163.22
     - 156.92
     - 137.15
   * - precharge_time (at most 480 ns)
     - 9.55
     - 9.30
     - 26.25
     - 115.53
     - 10.16
     - 13.26
     - 18.52
     - 7.40
     - 65.14
   * - rbuf_delay (at most 80 ns)
     - 15.08
     - 15.07
     - 32.74
     - 40.37
     - 22.53
     - 18.22
     - 29.70
     - 9.31
     - 48.05
   * - vgnd_disturbance (at most 10 mV)
     - 0.71
     - 0.70
     - 0.01
     - 0.00
     - 6.29
     - 0.00
     - 0.01
     - 0.42
     - 0.00

Failures and reruns
===================

The run of 45d0d66 before it missed two rows, function at ss_hot
(106 bits) and the VGND disturbance at fs_hot (12.92 mV); both are since
mended:

* ss_hot, function. The address latch AL0 (a 1.8 V
  sky130_fd_sc_hd__dlxtn_1) flipped as the node inputs switched 100 ns
  after the clock edge, with the latch closed, at the decks' reltol of
  2e-3; at reltol 1e-4 over the first 3 us it held, so the loss was
  numerical. The same loss showed at tt (doc/failures.rst, note 16), where
  runs without bypass, at reltol 1e-3 and with forced points at the input
  edges each cured it. With those points the run of 8353a77 reads every
  bit at ss_hot (access 43.93 ns).
* fs_hot, VGND disturbance, against the 10 mV that the plan budgets
  (Etaram architecture, section 5). VGND fell at the strobe, from 14.6 to
  1.7 mV: each read buffer's pfet leaked 44 nA there into VGND while its
  output was low, and seven of eight outputs rose (note 17). With the pfet
  at 0.84/0.6 um the run of 8353a77 gives 6.29 mV, and a sensing margin of
  101.96 mV there (93.71 before).

The run of 8353a77 misses one row:

* sf_cold, function, 14 bits: the read at 35 us returned 0x0101 for
  0xffff. The deck, run again with the same settings and the address
  latches, wordlines and phase signals saved, shows AL0 and AL1 jumping
  from 0 to about 1.57 V some 15 to 20 ns after the rising edge, with the
  latches closed and their inputs steady, and AL2 at 1.67 V, above VDDH,
  while RWLEN and LATO stay near 0.02 V, so no wordline fires and DOUT
  keeps the word before. Runs without bypass, at reltol 1e-3 and with
  forced points 7 to 30 ns after each rising edge each read every bit, so
  the loss is numerical (doc/failures.rst, note 18); no cure is adopted
  yet. Listed in signoff/pending as ``crossing_sf_cold_function``.

Every other row at every crossing was met in the run of 8353a77.
