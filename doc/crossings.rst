==================
Crossing corners
==================

``make crossings`` runs the short benches of ``crossings/etaram_crossings.toml``
at the corners that the specification's ranges allow beyond the five locked
ones: ff at 70 C and 0.55 V with VDDH at 1.62 and 1.98 V, ss at 70 C, sf at
0 C, fs at 70 C (VDDH 1.98 V), tt with VDDH 1.62 V and VDD 0.65 V and with
VDDH 1.98 V and VDD 0.55 V, and res/cap high with ff devices at 0.65 V and
70 C, low with ss devices at 0.55 V and 0 C. The run is outside CI.

The run recorded here is ``make crossings`` of commit 568b2b8 (read pfet
0.84/0.6 um; the clock sources force points every 2 ns from 8 to 30 ns
after each rising edge, and at the input edges only where an input
switches), on a clean clone with nothing else running: 26 min 2 s of wall
time and 7624 CPU-s of user and system time on eight cores. Every row was
met at every crossing (``PASS spec 7 of 7``; the verdict line reads
SIGNOFF PARTIAL because the run is ``--only spec``). Its figures come from
``build/crossings/spec/values.csv`` of that run, which labels every figure
schematic; the configuration gives the drawn precharge, read buffer and
VGND generator their layouts.

.. list-table:: Crossing results (``make crossings`` of 568b2b8, 7624 CPU-s)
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
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - read_access (at most 350 ns)
     - 18.36
     - 15.89
     - 45.70
     - 90.14
     - 29.58
     - 17.97
     - 31.64
     - 11.03
     - 107.61
   * - sensing_margin (at least 50 mV)
     - 173.79
     - 175.89
     - 234.07
     - 230.30
     - 102.12
     - 271.46
     - 226.07
     - 210.45
     - 261.10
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

Two runs before it missed rows; each miss is mended.

The run of 45d0d66 missed function at ss_hot (106 bits) and the VGND
disturbance at fs_hot (12.92 mV):

* ss_hot, function. The address latch AL0 (a 1.8 V
  sky130_fd_sc_hd__dlxtn_1) flipped as the node inputs switched 100 ns
  after the clock edge, with the latch closed, at the decks' reltol of
  2e-3; at reltol 1e-4 over the first 3 us it held, so the loss was
  numerical. The same loss showed at tt (doc/failures.rst, note 16), where
  runs without bypass, at reltol 1e-3 and with forced points at the input
  edges each cured it. With those points the run of 8353a77 read every
  bit at ss_hot (access 43.93 ns), and the run of 568b2b8 does (45.70 ns).
* fs_hot, VGND disturbance, against the 10 mV that the plan budgets
  (Etaram architecture, section 5). VGND fell at the strobe, from 14.6 to
  1.7 mV: each read buffer's pfet leaked 44 nA there into VGND while its
  output was low, and seven of eight outputs rose (note 17). With the pfet
  at 0.84/0.6 um the run of 8353a77 gave 6.29 mV and a sensing margin of
  101.96 mV there (93.71 before); the run of 568b2b8 gives 6.29 mV and
  102.12 mV.

The run of 8353a77 missed function at sf_cold:

* sf_cold, function, 14 bits: the read at 35 us returned 0x0101 for
  0xffff. The deck, run again with the same settings and the address
  latches, wordlines and phase signals saved, shows AL0 and AL1 jumping
  from 0 to about 1.57 V some 15 to 20 ns after the rising edge, with the
  latches closed and their inputs steady, and AL2 at 1.67 V, above VDDH,
  while RWLEN and LATO stay near 0.02 V, so no wordline fires and DOUT
  keeps the word before. Runs without bypass, at reltol 1e-3 and with
  forced points 7 to 30 ns after each rising edge each read every bit, so
  the loss is numerical (doc/failures.rst, note 18). The clock sources now
  force a point every 2 ns from 8 to 30 ns after each rising edge, the
  cheapest of the cures weighed there, and the run of 568b2b8 reads every
  bit at sf_cold (access 90.14 ns).
