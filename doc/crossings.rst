==================
Crossing corners
==================

``make crossings`` runs the short benches of ``crossings/etaram_crossings.toml``
at the corners that the specification's ranges allow beyond the five locked
ones: ff at 70 C and 0.55 V with VDDH at 1.62 and 1.98 V, ss at 70 C, sf at
0 C, fs at 70 C (VDDH 1.98 V), tt with VDDH 1.62 V and VDD 0.65 V and with
VDDH 1.98 V and VDD 0.55 V, and res/cap high with ff devices at 0.65 V and
70 C, low with ss devices at 0.55 V and 0 C. The run is outside CI.

The run recorded here is ``make crossings`` of commit 45d0d66 (read stack with
M8 at its foot), 7620 CPU-s, verdict SIGNOFF FAIL. Its figures come from
``build/crossings/spec/values.csv`` of that run; the benches simulated the
schematic netlists.

.. list-table:: Crossing results (``make crossings`` of 45d0d66, schematic, 7620 CPU-s)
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
     - 106 (missed)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - read_access (at most 350 ns)
     - 16.74
     - 15.00
     - 41.51
     - 74.20
     - 26.70
     - 17.18
     - 30.60
     - 10.67
     - 96.32
   * - sensing_margin (at least 50 mV)
     - 172.06
     - 171.36
     - 216.31
     - 239.91
     - 93.71
     - 258.77
     - 213.22
     - 206.82
     - 249.73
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
     - 14.51
     - 14.51
     - 32.94
     - 36.23
     - 22.06
     - 17.86
     - 29.99
     - 9.26
     - 49.02
   * - vgnd_disturbance (at most 10 mV)
     - 1.51
     - 1.49
     - 0.03
     - 0.00
     - 12.92 (missed)
     - 0.01
     - 0.02
     - 0.90
     - 0.00

Failures and reruns
===================

Both failures of that run are mended. The cases were run again, one
``signoff sim`` each of ``crossings/etaram_crossings.toml`` with the changes
of doc/failures.rst notes 16 and 17 (the commit that records them), drawn
core extracted; the rest of the table was not run again.

* ss_hot, function: 106 bits in the run above. The address latch AL0 (a
  1.8 V sky130_fd_sc_hd__dlxtn_1) flipped as the node inputs switched
  100 ns after the clock edge, with the latch closed, at the decks' reltol
  of 2e-3; at reltol 1e-4 over the first 3 us it held, so the loss was
  numerical. The same loss showed at tt (note 16), where runs without
  bypass, at reltol 1e-3 and with forced points at the input edges each
  cured it. With those points the crossing bench at ss_hot reads every
  bit: 0 errors, access 43.93 ns, VGND peak 50.03 mV.
* fs_hot, VGND disturbance: 12.92 mV against the 10 mV that the plan
  budgets (Etaram architecture, section 5). VGND fell at the strobe, from
  14.6 to 1.7 mV: each read buffer's pfet leaked 44 nA there into VGND
  while its output was low, and seven of eight outputs rose (note 17).
  With the pfet at 0.84/0.6 um the vgnd bench at fs_hot prints 6.29 mV, and
  the margin bench there 101.96 mV (93.71 before).

Every other row at every crossing was met in the run of 45d0d66.
