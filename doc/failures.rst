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
