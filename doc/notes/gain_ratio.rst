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

6. Ratio at PRE and at OUT
==========================

drawn_gain_ratio (preamp_ratio, PRE 1 us after the step, preamp core alone)
read 9.66 to 9.76, while the ratio bench at OUT read 10.02 to 10.09 on the
same corners, a gap of about 3.5 %. The runs below explain it. They are
single runs of a design-time deck, nominal, on the whole channel with the
extracted core, its parallel fingers merged by tools/merge_fingers.py (the
same circuit as Magic's netlist, not the netlist that the sign-off runs): 100 fC in range A (50 mV at PRE) and 20 fC in range B
(100 mV at PRE), as the two benches use, PRE sampled after the step, the
apparent decay constant taken from PRE between 10 and 30 us after it, and
the OUT peak. A third run at fast gave range A 200 fC, the same 100 mV step
at PRE as range B.

The table gives PRE's drop per femtocoulomb in mV/fC at each time after the
step, and the ratio of range B over range A.

.. list-table::
   :header-rows: 1

   * - Run
     - 0.5 us
     - 1 us
     - 2 us
     - 3 us
     - 5 us
     - Apparent decay
     - OUT, mV/fC
   * - fast, A, 100 fC
     - 0.560
     - 0.547
     - 0.521
     - 0.494
     - 0.444
     - 12.2 us
     - 3.592
   * - fast, B, 20 fC
     - 5.457
     - 5.385
     - 5.228
     - 5.073
     - 4.767
     - 19.5 us
     - 36.17
   * - fast, ratio B over A
     - 9.75
     - 9.85
     - 10.04
     - 10.26
     - 10.74
     -
     - 10.07
   * - fast, A, 200 fC
     - 0.554
     - 0.547
     - 0.531
     - 0.516
     - 0.484
     - 19.7 us
     - 3.688
   * - fast, ratio with equal steps
     - 9.85
     - 9.85
     - 9.84
     - 9.84
     - 9.84
     -
     - 9.81
   * - slow, A, 100 fC
     - 0.452
     - 0.450
     - 0.446
     - 0.441
     - 0.432
     - 86 us
     - 3.094
   * - slow, B, 20 fC
     - 4.483
     - 4.471
     - 4.446
     - 4.421
     - 4.370
     - 160 us
     - 31.07
   * - slow, ratio B over A
     - 9.91
     - 9.93
     - 9.98
     - 10.02
     - 10.12
     -
     - 10.04

PRE has settled by 1 us in both ranges. It peaks within 0.5 us and is
already decaying when the row samples it, so the row measures the charge
gain less each range's decay over that microsecond. The two decays differ
because the benches' charges give unequal steps at PRE: a reset unit's
current grows less than linearly with its drain voltage once that passes a
few Ut, so the 100 mV step of range B decays more slowly at first than the
50 mV step of range A (19.5 against 12.2 us at fast). The ratio at PRE
therefore rises with the sampling time, from 9.75 at 0.5 us to 10.74 at
5 us at fast, and much less at slow, where both decays are long. With equal
100 mV steps the two decays agree (19.7 and 19.5 us) and the ratio at PRE is
9.84 to 9.85 at every sampling time, which is the charge gain ratio of the
drawn array with its strays.

At OUT the pole-zero cancellation takes out each range's decay, so the OUT
ratio does not depend on a sampling time. It is lifted instead by range A's
own nonlinearity at fast: range A's OUT peak is 3.592 mV/fC at 100 fC and
3.688 mV/fC at 200 fC, 2.6 % apart (the transfer bench's 0.83 % of full
scale at fast), so the ratio bench, with 100 fC in range A, reads 10.07 at
fast where equal steps read 9.81. No range's pole-zero residue lifts OUT
measurably: both ranges' OUT peaks follow their charges.

The gap between the two rows is thus 2.2 % at fast in these runs (9.85 at
PRE, 10.07 at OUT), split between range A's faster decay at PRE and its
lower gain at 100 fC at OUT. drawn_gain_ratio runs the core alone with Cd
into R1 as its load and Magic's unmerged netlist, and reads a further 1 %
lower; that part was not separated here. Both rows keep their charges: each
is inside its limits at every corner, and the drawn core's row errs on the
low side of the charge gain ratio.
