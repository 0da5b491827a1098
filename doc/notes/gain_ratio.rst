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

4. Left open after these attempts
=================================

At the fast corner the ratio sat near 9.5, with almost no margin. The
remaining errors are the finite open-loop gain (75 dB, about 1 % in range
B), the rest of the IN-to-PRE strays and the range B units' diffusions in
wells on PRE. The plan's 80 dB needs longer cascodes and an operating point
that ngspice reaches without its transient fallback.

5. Fix: open-loop gain and the remaining strays
===============================================

The plan's second reading (P5) priced the ratio: 73.6 dB of open-loop gain
costs 1.5 % of it, and each femtofarad from IN to PRE 0.5 %. Three changes
closed it, each kept with the operating point reached by gmin stepping
(operating_point.rst):

- Longer folded-cascode devices (NMOS cascodes 40 by 1 um, PMOS load cascodes
  and mirror loads at 2 um), with their bias diodes lengthened to keep each
  device saturated. That gave 86 dB at typical, but 62 dB at fast MOS, 85 C
  and 2.7 V, where the mirror loads left saturation. Wider loads and load
  cascodes, 30 uA output branches and a wider follower (preamp.spice)
  restored the headroom: 84.8 to 88.4 dB at the locked corners and the four
  crossings (crossings.rst).
- The diode clamps between IN and PRE went, once the operating point no
  longer needed them, and the reset units' wells left PRE for the VREF pin
  (linearity.rst, section 5).
- The estimated wire loads of the schematic gave way to the drawn core's
  extraction, which adds 0.73 fF from IN to PRE and nothing measurable from
  IN to the folded-cascode output (layout.rst).

preamp_block now prints each range's effective feedback capacitance and the
stray they imply: 2.4 to 2.8 fF on the schematic over corners and crossings,
inside the plan's 3 fF. The ratio bench gave 9.96 to 10.17 over corners and
samples on the schematic, and 10.04 at slow on the extracted core (single
run, `signoff sim ... ratio --corner slow --samples 0`); preamp_ratio on the
drawn core gave drawn_gain_ratio 9.69 to 9.77 over its 30 samples. The two
decay constants stay within 2.3 % of each other at the locked corners
(reset_block single runs: 0.82 % at typical, 2.27 % at fast).
