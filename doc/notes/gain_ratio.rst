=====================================
Gain ratio low from IN to PRE strays
=====================================

1. Symptom
==========

The ratio bench read 8.90 to 8.93 over corners and mismatch against 9.5 to
10.5, and the reset block bench put the range B decay constant 9.3 % above
range A's (12.5 us against 11.5 us), against 3 %.

2. Cause
========

Any fixed capacitance from IN to PRE adds to both 2 pF and 0.2 pF and lowers
the ratio (second review, case S2). Two-point runs on the first cut put it
near 21 fF plus 4.4 fF a unit. The largest part was the leakage servo: its
PMOS pair takes IN and PRE on its gates, and with the wells tied to the
common tail, the gate-to-well capacitances in series coupled IN to PRE.
The gate line following PRE (doc/notes/linearity.rst) also turned the units'
gate-to-drain capacitance into IN-to-PRE capacitance.

3. Attempts (typical, nominal)
==============================

.. list-table::
   :header-rows: 1

   * - Attempt
     - Ratio
     - Decay constants apart
     - Result
   * - 20 pF on the reset gate line (kept, for linearity)
     - 9.05
     - 9.2 %
     -
   * - servo pair shrunk to 1/4 um
     - 9.49
     - not run
     - not kept: offset rises with the smaller area
   * - 2 pF from the servo tail to VDD
     - 9.59 (9.62 slow, 9.51 fast)
     - 2.5 %
     - not kept: range B baseline 179 mV low 60 us after a range change
   * - servo pair wells on VDD (kept)
     - 9.61
     - 2.7 %
     - channel: no error, baseline 4 mV low
   * - longer folded-cascode devices for 81 dB open-loop gain
     - 12.2
     - not run
     - not kept: the operating point was reached only by ngspice's
       transient fallback, with the reset gate line unsettled

4. Still open
=============

At the fast corner the ratio sits near 9.5, with almost no margin. The
remaining errors are the finite open-loop gain (75 dB, about 1 % in range
B), the rest of the IN-to-PRE strays and the range B units' diffusions in
wells on PRE. The plan's 80 dB needs longer cascodes and an operating point
that ngspice reaches without its transient fallback.
