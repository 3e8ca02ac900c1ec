=======================
Etaram design failures
=======================

Each note gives what failed, the cause and the fix, in the order met.

1. Hold SNM of a minimum-size storage pair
==========================================

With both storage devices at 0.42/0.15 um the hold SNM at 0.40 V was 0 mV at
fs_cold and 0 mV in 3 of 30 mismatch samples at tt (``signoff sim`` of the snm
bench). At 0.40 V the pfet_01v8 at minimum length is stronger than the nfet
even at tt, and at fs_cold the inverters lose bistability. The nfet was made
0.84/0.5 um (the RSCE raises its current) and the pfet 0.42/0.25 um, which also
cuts its leakage by three orders. The SNM is now 126 to 163 mV over the
corners and at least 98 mV in every mismatch sample at every corner.

2. Write drivers on VDDP against retention keepers
==================================================

The plan put the write drivers on VDDP and separate keepers on VDD. In
retention the drivers' inputs fall with VDDP, so each pull-up pfet conducts
from a kept bitline into VDDP and feeds the array domain around the power
switch. The drivers now pull up from VDD, outside the write phase, and serve
as the keepers; only their data latch is on VDDP.

3. Margin bench left the clock input undriven
=============================================

The first margin run read nothing: every code failed with the bitlines at
VDDP. The bench fed CLK to the phase generator through a clock buffer that it
never instantiated, so the generator's clock floated at 0.35 V. The bench now
has the macro's clock buffer.

4. Initial conditions without uic
=================================

With ``.ic`` on the cells and an operating point, ngspice took 0.2 to 0.4 s a
Newton iteration on the 3,400-device margin deck, ten times more than with
``uic``. Every bench now starts with ``uic`` from rails and cells set by
``.ic``; the other latches resolve in the first microsecond, before the first
clock edge.

5. The whole macro does not fit one ngspice run
===============================================

A deck of the whole macro (about 25,000 devices) was killed by the kernel for
lack of memory while parsing. The kit's models define their bins inside each
device's subcircuit, so every instance carries its own model cards, about
0.6 MB a device. Leakage and power are now taken from three decks that hold
each device of the macro once (``measure/macro.py``), each under 4 GB.

6. Calibration level shifters float in retention
================================================

The first whole-macro leakage run drew 2.47 uA from VDDH in retention, 5.4 nA
a bit. The sixteen level shifters of Q_CAL had their input side on VDDP,
which is off in retention, so both input devices were off, the cross-coupled
pair floated to mid-rail, and each output buffer and its receiver conducted.
Their input side is now on VDD, which stays at the retention level, while
Q_CAL still comes from the VDDP domain and falls to 0 V with it.

7. Bench time
=============

At the default reltol of 1e-3 the array bench took about 37 CPU-minutes at
tt, with 5.5 Newton iterations a time point and one step in five rejected
(``rusage`` on its first 4 us). With reltol at 2e-3 it took a third fewer
iterations, and the margin bench's figures moved by 0.2 mV (sensing margin
293.09 against 292.88 mV, trip point 313.68 against 313.97 mV at tt), so
every bench runs at 2e-3. Device bypass then moved the trip point by 6 mV
with the first read buffer and was left out.

With the read buffer of note 9 bypass was tried again, one bench at one
corner with and without it. On the margin bench (drawn core extracted) the
sensing margin moved from 229.09 to 229.31 mV at tt and from 247.21 to
247.34 mV at ss_cold, the trip point by under 0.05 mV, for 18 to 24% less
CPU time. On the array bench at tt (schematic, without the forced points of
note 8) the error count stayed at 232 and the access time moved from 65.89
to 66.02 ns, for 24% less. The array, margin, search, crossing and wake
decks now run with ``bypass=1``. Raising abstol to 1e-11 changed nothing
and trtol at 10 saved 5% over the first 12 us of the array bench; neither
is used.

8. Input latches lost their data at a clock edge
================================================

The first array run at tt read row 4 back as 0xaa00 against 0x5555 (12 of
2,112 checked bits wrong). At the rising edge that began the write of row 5,
all nine input latches of etaram_ctrl (sky130_fd_sc_hd__dlxtn_1) fell to 0
together within one 0.6 ns time step, with their inputs steady at VDDH, so
that cycle wrote nothing and the next row's data reached row 4 in part. The
benches' clock sources then got extra points along and just after each
edge, which hold the time step under 0.5 ns there.

Whether this was numerical or a race was then tested on the array bench at
CI's settings (schematic, reltol 2e-3). With the points it read every bit
right at tt and fs_cold (access 71.56 and 136.10 ns); without them it got
232 bits wrong at tt and 16 at fs_cold, and took 29% less CPU time. Both
failing cases were run again at reltol 1e-4 with points every 0.1 ns for
6 ns after each edge, over the stretch where their first losses showed (tt
to 21 us, the writes of all sixteen rows and the first four reads; fs_cold
to 30 us, through the read of row 12): every bit was right, so the loss is
numerical and not a race between PRE_I and the latch inputs. The points
therefore stay, at both edges: with points at the rising edge alone the
array bench (drawn core extracted, bypass) still read every bit right at tt
(access 79.30 against 78.47 ns) but got 8 bits wrong at fs_cold (row 12 read
as 0xffff). They cost about 29% of each array-size run.

9. Read buffer too slow at ss_cold
==================================

In the CI run of 2026-12-21 the function bench at ss_cold read every word
as 0, and the margin circuit at ss_cold failed all eight codes although its
margin was 230 mV: column 1's bitline fell to 38 mV by the strobe, yet the
read inverter's output had risen only to 0.13 V. Its pfet_01v8_lvt of
0.42/1 um carries 18 nA with its gate at ground at 0.55 V, ss, 0 C (an
operating point in ``tools/read_inverter_sweep.py``), too little to charge the output
and the output latch's input within the high phase, though enough for the
slow ramp that gives the static trip point.

The pfet is now 0.84/0.5 um, 250 nA at ss_cold. DC sweeps of the inverter
alone (``tools/read_inverter_sweep.py``) put its trip point 19 mV below mid-swing at ss_cold with the old pfet
and 40 mV above it with the new one, and 120 against 176 mV above it at
fs_cold, where the pfet is fast. A pfet of 0.42/0.5 um gave 87 nA at
ss_cold and a trip point only 10 mV lower at fs_cold, so the wider one was
kept. With it the margin bench (schematic, before the core was drawn) read
all eight codes right at every corner, with margins from 117.5 mV at
fs_cold, where the high trip point sets it, to 275.9 mV at sf_hot.

10. XSPICE devices cut the truncation tolerance
===============================================

The wake deck took 260 to 380 time steps a microsecond against 162 for the
same powered cycles without XSPICE devices. ngspice lowers trtol from 7 to
1 for the whole circuit as soon as the deck holds an A device (its log says
"Reducing trtol to 1 for xspice 'A' devices"), and one adc_bridge on a
static node was enough. The bridges and d_cosim integrate nothing, so the
wake deck sets ``xtrtol=7`` and its transistors get the step control of the
other benches. The wake run at tt fell from 28.4 to 15.0 CPU-minutes on the
same sequence with every pass or fail figure unchanged; the peak of a 1 ns
VDDH current spike now reads 782 instead of 914 uA, with the same charge.


11. Retention operating point left the cells metastable
=======================================================

The first attempt at a retention figure at equilibrium took an operating
point of the core deck steered by ``.nodeset`` on every latch. Each Newton
iteration took 1.7 s, and gmin stepping then let go of the nodesets and left
every cell at q = qb = 0.19 V. The leakage bench now settles from ``.ic`` for
10 ms in steps of up to 1 ms, takes two 5 ms windows that must agree within
1% of the figure, and checks every cell and latch of the deck against its
stored state at every time point of both windows.

12. Retention decks stalled at ff_hot
=====================================

With 1 ohm rails the core retention deck took 41 Newton iterations a time
point at ff_hot and did not reach 300 us in 15 minutes: 1 S of source
against junctions of 1e-15 S left the matrix badly conditioned. The
retention rails and bias sources are now fed through 100 ohm, and the whole
leakage bench takes about 2.5 CPU-minutes at tt.

13. Clock current in retention read wrong
=========================================

The charge that a running clock draws in retention came out 29% low from
``meas integ`` over the source current with 100 ohm rails (43% high with
1 ohm), and 19% high from the simulation itself at reltol 2e-3 even with
short steps; ``meas avg`` over a window that does not end on a time point
also runs on to the next point. Each measured source now feeds a charge
meter (a copy of its current into 1 pF, outside the circuit), the run with
the clock goes last at reltol 1e-4, and only ``integ`` is used. A small deck
of the clock buffer and etaram_ctrl with 0.2 ns steps agreed within 0.5%.

14. First drawing of the core
=============================

LVS of the first VGND generator reported VGND, C0, C1 and VDDH shorted to
VSS: the metal 1 pads on the stack and switch gate contacts overlapped the
VSS and VGND straps. Local interconnect now carries each contact 0.4 um
inwards before its via. In the read buffer the left dummy diffusion
overlapped the read inverter's source and shorted VGND to VSS; dummies are
now placed from the neighbouring island's edge with 0.31 um of space. Gates
centred in a column sized for the longer device gave the read pfet a
0.45 um2 drain on X; they are now aligned to the drain side, which brings it
back to 0.24 um2.

15. Read access at ss_cold: storage node kicked by the read stack
=================================================================

With the read buffer of note 9 the function bench at ss_cold read 25 bits
wrong and its slowest read took 535 ns (signoff sim, drawn core extracted):
column 0's bitline fell only 1 mV a nanosecond and reached 100 mV some
400 ns into the read. The cause was in the cell. M8 sat in the middle of
the read stack, so when RWL rose its source fell from VDDP to ground, and
its gate capacitance pulled Q down by 73 mV at ss_cold. The storage pfet
(pfet_01v8, 0.42/0.25 um) restores Q only over microseconds there, so the
read current stayed about a tenth of a cell's. M8 now sits at the foot of
the stack with its source on VSS, and M9 between node A and M8; the
replica stacks of etaram_vgnd follow in schematic and drawing.
``tools/read_port_kick.py`` (one cell on 90 fF) gives the bitline's fall to
100 mV as 18 ns against 331 ns at ss_cold and 57 against 205 ns at fs_cold.
The price is a 13 to 35 mV rise of a stored 0 while it is read, held by the
0.84/0.5 um storage nfet, against a hold margin of over 98 mV at 0.40 V.

16. Wrong words at tt after the read-stack change
=================================================

After note 15's change the array bench at tt read 0x5555 for 0xaaaa in one
read (57 us, 16 bits) and the function bench read 8 bits wrong in one read
(signoff sim of 24e3405 at tt, schematic with the drawn core extracted,
1204 and 1199 CPU-s; the last CI run on record printed the same counts).
A complement read back is what a changed address bit gives in this
pattern, as in note 8; this run's waveforms were not traced to the latch.
The likely mechanism is the one seen at the ss_hot crossing: the address latch AL0, a
1.8 V sky130_fd_sc_hd__dlxtn_1, flips as the node inputs switch 100 ns
after the edge with the latch closed, and holds at reltol 1e-4 over the
first 3 us. Note 8's forced clock points do not cover the input edges.
Three runs of the array bench at tt, each with one numerical change from
28eab06 and all five started together on eight cores (signoff sim,
schematic with the drawn core extracted), read every bit right, and the
function bench did in the two of them in which it was run:

- without device bypass: array 0 errors, access 19.92 ns, 1708 s; function
  0 errors, access 17.74 ns;
- at reltol 1e-3 in place of 2e-3: array 0 errors, access 20.20 ns,
  1701 s;
- with forced points, as at the clock edges, for 8 ns where the node
  inputs switch: array 0 errors, access 19.92 ns, 1503 s; function
  0 errors, access 17.74 ns.

Since each purely numerical change cures it, the loss is numerical and not
a race; the circuit is unchanged. The forced points at the input edges
cost least of the three, under the same load, and are kept: the clock
source of every array-size deck carries twelve more points 100 to 108 ns
after each rising edge (``tools/gen_netlists.py``).

17. VGND disturbance at the fs_hot crossing: read pfet leakage
==============================================================

At the fs_hot crossing (fs, 70 C, VDD 0.55 V, VDDH 1.98 V) the vgnd bench
printed 12.92 mV against the plan's 10 mV (``make crossings`` of 45d0d66).
VGND did not rise at the strobe but fell, from 14.6 mV before the read to
1.7 mV. An operating point of that deck (signoff sim of 28eab06, run again
with device currents) showed why: with its gate at VDDP, each read
buffer's pfet_01v8_lvt of 0.84/0.5 um leaks 44 nA there, and while the
buffer's output X is low that current flows through its nfet into VGND.
Eight such buffers set VGND's level before the read; when seven outputs
rise, their share stops and VGND falls. The 128 replica leakers carry
0.2 pA each there and play no part.

The pfet's length went from 0.5 to 0.6 um. Operating points of the device
alone give 162 against 258 nA with its gate at ground at ss, 0 C, 0.55 V,
and 22 against 44 nA off at fs, 70 C; lengths of 0.55 and 0.65 um gave
8.69 and 4.81 mV in the same bench (schematic). The read inverter's trip
point falls by 11 to 17 mV at the five corners (``tools/read_inverter_sweep.py``),
which moves it towards mid-swing where it was high. With the new pfet the
vgnd bench at fs_hot prints 6.29 mV (drawn core extracted), and the margin
bench gives 242.58 (tt), 260.92 (ss_cold), 210.75 (ff_hot), 137.04
(fs_cold), 264.74 (sf_hot) and 101.96 mV (fs_hot crossing, 93.71 before);
these are signoff sim runs of 28eab06 with this change and note 16's
points, the drawn core extracted.
In the same runs the function bench read every bit at ss_cold (access
78.14 against 75.9 ns with the shorter pfet) and at tt (18.56 ns), and the
array bench at tt (21.10 ns) and fs_cold (62.76 ns).

18. Lost read at the sf_cold crossing
=====================================

``make crossings`` of 8353a77 read 0x0101 for 0xffff at 35 us at sf_cold
(sf, 0 C, VDD 0.55 V, VDDH 1.62 V), 14 bits; the run of 45d0d66 had read
every bit there. The deck, run again by itself with signoff's ngspice
settings and more nodes saved, fails the same way: some 15 to 20 ns after
the rising edge, with the input latches closed and their inputs steady,
AL0 and AL1 jump from 0 to about 1.57 V and AL2 reaches 1.67 V, above
VDDH, while RWLEN and LATO, which should rise with D1, stay near 0.02 V.
No wordline fires and DOUT keeps the word before. The same deck run once
without signoff's settings (ngbehavior=hsa among them) read the word
right, and a node above the rail with every latch moving at once is the
mark of a wrong Newton solution rather than of the circuit, so the loss is
likely numerical, like those of notes 8 and 16; it falls after the forced
points of the rising edge end (6 ns) and before the input edge's begin.

Three runs of the crossing bench at sf_cold, each with one numerical change
from 8353a77 and three started together (signoff sim), read every bit:
without device bypass (access 93.69 ns, 958.6 s), at reltol 1e-3 (95.73 ns,
857.4 s), and with the clock source forcing a point every nanosecond from
7 to 30 ns after each rising edge (94.87 ns, 903.1 s). So the loss is
numerical. None of the three is adopted yet: each would reach the CI decks
too, and needs a CI run to weigh its cost.

Fix: the clock sources force a point every 2 ns from 8 to 30 ns after each
rising edge, which spans the delay chain's D1 and D2 edges at the slowest
crossing; to pay for part of it, the points at the input edges (note 16)
are now forced only after the edges where some node input switches, which
drops them from the wake deck's idle cycles and from all but one cycle of
the margin and search decks. Weighed at tt with ``signoff sim``, five runs
at once, against the same decks without the change: the function bench's
block deck took 84336 Newton iterations against 76374 (+10.4%; reltol
1e-3 took 96388 and points every nanosecond 95312), and its search deck
7776 against 8163; the wake deck 37581 against 39440 (CI of 24e93b2); the
margin deck 9049 against 9420. Every error count stayed at 0, the access
time went from 18.56 to 18.67 ns, the chosen code stayed 3, READY stayed
at 25 cycles, and the margins moved by -0.10 mV (242.48 mV), +0.33 mV at
0.50 V and -1.95 mV uncalibrated (233.84 mV). The crossing bench at sf_cold
reads every bit with it (access 90.14 ns), and ``make crossings`` of
568b2b8 meets every row at every crossing (doc/crossings.rst).

The CI run of 568b2b8 (58 min 59.9 s) moved the read access time by more
than at tt: 78.14 to 83.50 ns at ss_cold and 56.75 to 52.48 ns at fs_cold.
At ss_cold its reads scatter from 75.4 to 83.5 ns where the run before gave
76.9 to 78.1 ns. The function bench at ss_cold at reltol 1e-4 gives 79.97 ns
with the old clock points and 79.94 ns with the new (reads 76.0 to 79.9 ns,
4003 and 4109 s), so at reltol 2e-3 the access time of a slow corner is
good to about 5%, the old points reading low and the new high; every error
count is unchanged.

The power bench moved most: 3.1825 against 2.7981 uW (CI of 24e93b2).
Run at reltol 1e-4, the decks before and after the change give 3.2645 and
3.2641 uW, so the figure at reltol 2e-3 read 14% low before the change and
reads 2.5% low with it: VDDH's charge over the four measured cycles is
sensitive to the time points around the edges, as the clock's charge in
retention was (note 13). The power bench stays at reltol 2e-3 for its CPU
time, and the README gives its figure with the 1e-4 run beside it.

19. Command benches simulated the drawn core as a schematic
===========================================================

The function, wake, leakage and power benches listed the macro, etaram, in
their ``cell`` key. signoff then gives the command the whole hierarchy as
schematics, and a listed parent hides its children's layout, so those
benches never simulated the extracted precharge, read buffers and VGND
generators, while the README's results table said they did. The read path
of the model bench showed the difference: 19.00 ns at tt and 80.23 ns at
ss_cold with the schematic core, 21.55 and 97.86 ns with the drawn core
extracted (signoff sim of each, reltol 1e-4). Most of it is in the read
buffer, whose extracted wiring adds 18.5 fF, so at ss_cold the inverter
trips 5.3 ns later and X to DOUT takes 12.4 ns longer. Every command bench
now lists the leaf blocks that its decks instantiate (no deck instantiates
the macro or the array), and signoff's message for those runs names the
schematic blocks alone.

20. Model access time at fs_cold 18% high
=========================================

The first model took the read buffer's delay from a block simulation whose
bitline fell as a straight ramp with the column's 90 to 10% fall time. At
fs_cold the real bitline falls faster than that ramp near the trip point,
which lies high at the slow-nfet corner (435 mV at 0.55 V), and the
inverter's slow input lengthened the delay: t_buf_rise came out 51.7 ns,
and the model's access time 71.0 ns against 60.2 ns on the read path, 18%
over the agreement row's 15% (signoff sim of the model bench; tt 0.9%,
ss_cold 4.2%, ff_hot 8.7%, sf_hot 1.2%). The buffer block now drives its
bitline with the column block's own bitline waveform from the wordline's
rise, taken from the same run, so the inverter sees the edge that it gets
in a read. t_buf_rise fell to 45.9 ns and the agreement to 8.3% at fs_cold,
and to 0.7, 2.4, 1.2 and 1.2% at tt, ss_cold, ff_hot and sf_hot.

The model's bitline capacitance is an effective figure. The column block's
transient gives 41 to 61 fF over the corners against about 82 fF of
junctions and wire, because the wordline's rise lifts the accessed cell's
Q by about 50 mV through the read stack, and the read current during the
fall is 1.6 to 1.9 times the DC table's at the same bitline level. Fitted
to the column's own fall from 0.8 to 0.4 VDD, the effective capacitance
puts the model's bitline at the trip point 13.4 ns after the wordline's
rise at fs_cold (the first model's 71.0 ns less t_clk_rwl and t_buf_rise),
against 15.0 ns in the column block's waveform.

21. Retention at 0 C and at fast and hot
========================================

The retention current at typical process and 0 C, added for the plot of
retention current against temperature, stalled the CI run of b9e998a: the
core deck at 0 C had run 25 CPU-minutes without reaching the 10 ms at which
the currents are taken (at 27 and 70 C it takes under two minutes), and it
was stopped. The currents at 0 C are a few femtoamperes a device
against gmin of 1e-15 S, so the matrix is as badly conditioned as it was at
ff_hot before note 12. The point was dropped; the plot holds 27 and 70 C
at tt and 70 C at ff_hot.

The state machine's leakage now counts in the retention figure. At tt it
adds 1.16 pA a bit (0.95 nW at tt_025C_1v80), which the row holds with room.
At ff_hot the kit's nearest fast Liberty is ff_100C_1v95, 30 C hotter than
the corner, and the synthesised logic leaks 2.71 uW there, 3309 pA a bit,
which with the transistors' 111 pA misses the 500 pA stretch row by itself.
Three attempts were recorded: the synthesis as built (3420 pA a bit in the
CI run of b9e998a); a mapping for least area (abc with a 500 ns delay
target), which gave the same 327 cells and 2.71 uW; and the bound set by
the 35 flops alone, 35.4 nW each at ff_100C_1v95, 1513 pA a bit. Scaling the
Liberty's leakage exponentially between -40 and 100 C puts the logic near
0.5 uW at 70 C, still over the row. Meeting it needs the state machine
power-gated in retention behind a small always-on wake detector, and the kit
has no switch cell; the row stays printed as missed, and it gates nothing.

The leakage bench now takes the state machine's share from a transient of
the synthesised netlist on the kit's sky130_fd_sc_hd SPICE cells at the
corner's own process, VDDH and temperature, held in SLEEP after a reset,
with the Liberty figure printed beside it. In ``signoff sim`` runs at tt
and ff_hot the transistors give 1.318 and 23.07 pA a bit for the logic
against 1.160 and 3308.8 pA from the Liberty, so the whole macro comes to
2.917 and 134.44 pA a bit, and the stretch row is met. At 100 C the kit's
SPICE cells leak 25 to 44 times less than its Liberty files say (tt_100C_1v80
and ff_100C_1v95, same netlist), so the Liberty bound, not the logic, had
missed the row.

22. Forced clock points cost more steps than they were meant to
===============================================================

The array deck took 42.6 minutes at tt on this machine (``signoff sim``
of 9bcea12, 88537 Newton iterations in 21557 time points), against 27.3
minutes in the CI run of 0c16e22 on another machine. The margin deck at tt
took the same 9049 iterations here as in the run of note 18, in 2.94
minutes, where CI's 30 margin runs of 0c16e22 averaged 1.84 minutes, so
each iteration costs about 1.6 times as much here and so does every
figure of the CPU budget. A histogram of the deck's time
points showed 222 of its 273 steps a cycle inside the windows of forced
points (notes 8, 16 and 18). ngspice cuts the step after each forced point
to a tenth of the gap to the next one, so points 0.5 ns apart gave steps of
0.13 ns on average, four times finer than the 0.5 ns that the points were
meant to hold, while the longest step in each window stayed about 0.5 ns.

Fix: the points along and after each edge and at the input edges are now
1 ns apart, which keeps the same longest step in each window (0.52 ns
after the rising edge, 0.83 ns at the input edges, against 0.51 and 1.02 ns
before) with mean steps of 0.20 ns. Over the deck's first 13 cycles this
took 12275 Newton iterations against 14067. Without any forced points the
same stretch took 8225, which notes 8 and 18 showed to lose data; steering
the step with a windowed sine on a dummy capacitor gave 23% fewer time
points but 9% more iterations and was dropped; reltol at 3e-3 and trtol at
10 saved 3% each and were not adopted. The power and read path decks keep
the 0.5 ns points, because the power figure is VDDH's charge around the
edges (note 18) and the read path is the model's reference.

23. Latch-up rule on the whole array only
=========================================

The first drawing of the bit cell passed Magic's and KLayout's DRC alone
and as a 4 by 4 block, but the whole 129 by 16 array failed Magic's
latch-up rule LU.2 at 13040 places. Each column's n-well runs the array's
full height, Magic does not reach a substrate tap across it, and the read
strip's side of the column had none within 15 um. A substrate tap on the
read side of each tile, with its own VSS line, cleared it; the array is
now clean in both decks and matches ``cells/etaram_array.spice``.

24. Model access 12% off at tt with the drawn cell
==================================================

With the cell extracted in every bench, the model bench at tt gave an
agreement of 12.02% against 0.74% before (signoff sim while this work was
in progress). The column block, ``benches/model_column.sp``, holds all 129
cells of its column, which now arrive as extracted tiles with their own
wiring, and it still carried the 38.7 fF bitline wire estimate, so its
bitline held the wire twice: the fitted c_bitline went from 47.9 to 88.6 fF
while the read path, generated with the tiles' loads, saw the wire once.
The estimate is gone from the column block, and the other hand-written
benches take a bitline's and a row's load from the extracted tile
(``tests/test_cell_loads.py`` checks the marked values against
``layout/etaram_cell_loads.json``). The model bench then agreed within 0.80,
1.85, 1.13, 9.32 and 1.66% at tt, ss_cold, ff_hot, fs_cold and sf_hot, with
c_bitline from 54.3 to 84.5 fF (signoff sim at each corner).

25. CI on this machine near two hours
=====================================

The first clean-clone CI run with the cell extracted (b731214) passed every
row but took 1 h 57 min 38 s of wall time and 580.9 CPU-minutes, against
60 minutes and 295 CPU-minutes for 0c16e22 on a faster machine. Two causes
add up. Each Newton iteration costs about 1.6 times as much here (note 22),
and five array-size decks at once slow each other by about a third, since
every device carries its own model cards (3.7 GB a deck) and the decks
contend for memory: the first five function and array decks took 58 to 60
minutes each, the sixth, which ran beside smaller decks, 43.5. The
extracted cell adds 55 capacitors a tile, 21,000 in an array-size deck,
which cost 22% of each iteration over the schematic cell in a 13-cycle
run of the array deck (31.5 against 25.7 ms an iteration, five such runs at
once).

Fix: the forced points every 2 ns over the delay chain (note 18), which
cost 12% of the array deck's iterations (10827 against 12324 over its first
13 cycles) and about a fifth of a margin run's (7134 against 8727 at
ss_cold, 260.94 against 260.97 mV), stay in the crossing deck, whose
sf_cold case they were added for, and leave the CI decks, which read every
bit without them in every CI run before 568b2b8. The array and function
decks leave out the sixteen QCAL level shifters and their receivers, whose
input stays still with CAL low, as the read path deck does. Dropping the
tile's coupling capacitors under 50 aF saved 7% of an iteration and 8% of
the tile's capacitance, and turning every coupling capacitor into two
grounded ones cost 12% more; neither is used.

Result: the clean-clone run of 63ee3d4 read every bit and passed every row
in 1 h 28 min 40 s and 431.2 CPU-minutes; its first five array-size decks
took 30.7 to 33.4 minutes each. The landing run of the same commit took
67.3 minutes. Both are over the 62.5 minutes and 300 CPU-minutes that a
sixth in hand of CI's 75 and 360 leaves, so the budget stays open in
``signoff/pending`` (README section 5).

26. Retention run at tt and 70 C does not finish
================================================

``make retention`` of 63ee3d4 gave the leakage bench at tt and 50 C
(7.53 pA a bit) but its run at 70 C had not finished after the bench's 40
minutes, still in the first of the core deck's two 10 ms windows; the
core deck at 50 C took about 4 minutes, and at ff_hot, also 70 C, 2.2
minutes in CI. Copies of the 70 C core deck cut short, run alone with
signoff's ngspice settings, reached 30 us and 50 us in under 600 Newton
iterations each (about 53 s, the model cards' loading included), with
steps growing to 14 us, but did not reach 80 us in 15 minutes: the run
stalls somewhere between 50 and 80 us. The step sizes there were not
recorded, and where, and on which node, it stalls was not found in this
work. The rows of the specification are not touched: CI runs the
leakage bench at tt (27 C) and ff_hot, and both settle.

Fix: none yet. The datasheet's retention plot has no point at tt and 70 C,
and ``signoff/pending`` lists it (retention_70c).

27. Active power over 5 uW with every address bit changing
==========================================================

Writing row 0 and reading row 127 in turn changes every address bit in
every cycle. With the state machine clocked in ACTIVE counted, signoff sim
of the power bench at tt gave 6.3155 uW (5.7016 uW on the macro's pins,
0.6138 uW of the state machine) against 5 uW; rows 5 and 6 gave 4.2282 uW.
A copy of the deck with VDDH split by block gave the predecoders and their
lines 1.05 uW, the wordline enable drivers 0.90, the delay chain 0.74, the
input level shifters 0.66 and the input latches 0.48.

Cause: the state machine's 35 flops took the clock in every cycle of
ACTIVE, although nothing changes there until WAKE falls; the predecoders
and the row-select gates that load their lines were sized wider than their
timing needs (1 um pfets), and the delay chain's long-channel pfets, at
0.84 um, drew crowbar current on their slow edges. The reduced decks also
loaded every left-out row-driver input with a guessed 2 fF and left out
the lines' wire.

Fix: the state machine's clock goes through the kit's clock gate
(sky130_fd_sc_hd__dlclkp_1), enabled in SLEEP only when WAKE is high and
in ACTIVE only when WAKE is low; the state is kept binary so that the
benches find its flops. The row-select pfets, the predecoders' complement
and NAND devices and the delay chain's pfets are at the minimum width
0.42 um. The reduced decks load each line with the measured inputs of the
row drivers left out (0.95 fF a select input, 0.73 fF an enable input,
tests/cases/row_input.sp) and 33 fF of wire (222 um down the drawn
tiles' 1.72 um pitch); the toggle pattern reads a row that holds 0xFFFF,
so every read bitline discharges. signoff sim at tt: 4.7542 uW (4.7398 uW
on the pins, 0.0144 uW of the state machine); rows 5 and 6 give 3.3018 uW.
The function bench at ss_cold read 0 bits wrong with 109.31 ns access
(108.44 ns before), and the routed state machine holds 394.77 ns of setup
and 0.1801 ns of hold slack.

The same change stalled the leakage bench's core deck at tt in its first
microseconds. ngspice sizes its first step from the print step, which was
1 us: a copy run to 10 us took 48 Newton iterations a time point over its
first 0.35 us, and did not reach 10 us in 400 s. Copies with any one
of the new control block, predecoders or line loads stalled, and with all
three old they ran, so the start was marginal before. The retention decks
now print at 10 ns, and a copy reached 10 us in 15 s. In the clean-clone
CI run of d764cfc the leakage core decks at tt and ff_hot took 2.3 and 2.4
minutes, and the retention figure at tt is 3.067 pA a bit (2.901 before
the fix). The CI run gave the same power figures as signoff sim.

28. The delivered top level loses the decoder's VDDH and the array's VDD
=========================================================================

``cells/etaram.spice`` instanced the decoder on a line of 271 nodes that
ended in VDDH VSS, and the array on one of 309 that ended in VDD VDDP VSS.
No bench instanced the top level; the benches build the macro from its
blocks. The top bench (``benches/top.sp``), which includes the file as
delivered with the delivered decoder, a stand-in array with the delivered
array's ports and the corner's parameters from signoff, wrote rows 0 and
127 and read them back: signoff sim at tt gave no read that changed DOUT,
so its row had no value.

Cause: ngspice 45 takes a node from the 100th on of a subcircuit instance
line as a parameter when a ``.param`` has its name, and so cuts it from
its net without an error or a warning; the expanded listing shows the
node as ``{vdd}``. Every corner sets ``.param vdd``, ``vddh`` and
``vret``, so the decoder had no supply and the array's VDD was a net of
its own. ``tests/cases/long_instance.sp`` shows the limit: a rail named
vdd reaches its load through node 99 and not through node 100. Continuation
lines do not help, since ngspice joins them first; the same rail name
anywhere on the ``.subckt`` line is read correctly.

Fix: the rails come first in the ports of ``etaram_decoder`` (VDDH VSS)
and ``etaram_array`` (VDD VDDP VSS), and so on the macro's instance lines;
the pins, the blocks and their devices are unchanged, and LVS of the drawn
array against its netlist passes (signoff run of
``signoff/etaram_cell.toml``). ``tools/gen_netlists.py`` refuses to write
an instance line that carries a rail or a corner parameter's name from
node 100 on, and ``tests/test_long_instance.py`` checks every file under
``cells/``, ``benches/`` and ``tests/cases/`` the same way. The top bench at
tt then read back both words with 0 bits wrong and 22.73 ns of access
(signoff sim), and in the clean-clone CI run of 17b1377 with 0 bits wrong
at all five corners. The other benches build the macro from its blocks and
do not instance these lines.

29. Active power of the macro as delivered had no bench
=======================================================

The power decks build the decoder again from its predecoders and 18 row
drivers, drive every row's enable gates straight from the control block's
sky130_fd_sc_hd__buf_8 cells, and load the rows left out as capacitance.
The delivered decoder, ``cells/etaram_decoder.spice``, put a two-stage
buffer of its own (2/1 um, then 8/4 um) behind each of those buf_8 cells,
and no bench measured the power of ``cells/etaram.spice`` as delivered. A
fault report gave 5.08 uW on the delivered macro's pins at tt and reltol
1e-4 (5.10 uW with the state machine).

``benches/power_top.sp`` now runs the power bench's toggle pattern (row 0
written with 0x5A5A and 0xA5A5 in turn, row 127 holding 0xFFFF read
between) on ``cells/etaram.spice`` with the top bench's stand-in array, and
the power bench adds the idle cells deck for the stand-in's 2,016 cells and
the state machine in ACTIVE, checks the three reads on DOUT and on the
read bitlines, and judges the figure in ``active_power`` and in its own
row, ``power_top``. Copies of the deck
run at tt by hand, on the header and netlist of ``signoff sim``, gave on the
macro's VDD and VDDH pins, over cycles 2 to 5:

- with the old decoder: 5.0285 uW at reltol 2e-3 and 4.5718 uW at 1e-4;
- with the old decoder and the report's node conditions (each input from
  two lvt inverters on the node's rail, the last pfet_01v8_lvt 1/0.35 um and
  nfet_01v8_lvt 0.65/0.15 um, changing 20 ns after each rising edge; each
  DOUT into such an inverter and 20 fF; VDD through 100 ohm, VDDH through
  10 ohm; CLK from sky130_fd_sc_hd__clkbuf_4 on its own rail): 4.5772 uW at
  1e-4;
- with the fixed decoder: 4.8087 uW at 2e-3, 4.4524 uW at 1e-4 and
  4.4481 uW at 5e-5 (4.4483 uW with the report's node conditions at 1e-4).

So at a settled tolerance the delivered macro met the 5 uW row before the
fix, and the deck reads over 5 uW only at the benches' usual reltol 2e-3,
where it reads 8 to 10% high; the report's 5.08 uW at 1e-4 was not found
again here. The deck runs at 1e-4, which agrees with 5e-5 within 0.1%.

A copy with the VDDH of each group of devices fed through its own 0 V
source (old decoder, 1e-4, charge from the saved currents, which add up to
the source's within 0.01%) split the 3.753 uW on VDDH: control block
1.698 uW (delay chain 0.525, input latches 0.302, precharge driver 0.269,
write phase 0.140, wordline enables 0.132, data latch clocks 0.128, read
latches 0.083, cycle decode 0.065, clock gate 0.055), decoder 1.562 uW
(predecoders and their lines 0.768, the two enable buffers 0.547, row
drivers 0.246), input level shifters 0.456 uW and the clock buffer
0.037 uW.

Cause: the decoder's enable buffers repeated the control block's buf_8
drivers, which then drove one 3 um inverter input each, so both paid for
every enable pulse; the benches that build the decoder from its blocks had
left the buffers out.

Fix: the decoder has no enable buffers. RWLEN and WWLEN run from the
control block's buf_8 cells to the 128 rows' enable gates and their 33 fF
of wire, as every bench that builds the decoder from its blocks drove them.
In the split the wordline enables then draw 0.560 uW and VDDH falls by
0.119 uW. The top bench, the only other bench that holds the delivered
decoder, read both words with 0 bits wrong at all five corners (signoff
sim), with access 22.69 ns at tt, 121.05 at ss_cold (124.94 in the CI run
of 17b1377), 10.94 at ff_hot, 65.75 at fs_cold and 30.86 at sf_hot.
``signoff sim`` of the power bench at tt gave power_top 4.4666 uW: 4.4523 uW on the pins (0.8172
on VDD, 3.6346 on VDDH), 0.0005 uW of the idle cells and 0.0144 uW of the
state machine, with the three reads right. The reduced decks, which hold no
delivered decoder, gave 4.7542 and 3.3018 uW again, so active_power, the
worst of the three decks, stays 4.7542 uW. The clean-clone CI run of
12e386e gave the same power and top bench figures.

That run checked the reads on DOUT alone, which holds 0xFFFF from the first
read on, so it could not have shown a read that the macro missed. The power
bench now also requires every read bitline to fall below VDD/2 in each read
and to stay above it in each write; ``signoff sim`` of the power bench at
tt passed it in 3 reads and 2 writes and gave the same figures.
