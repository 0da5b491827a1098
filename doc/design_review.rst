=============================
Docafe design review findings
=============================

1. Findings of the plan review
==============================

The plan was reviewed before any circuit existed. The table below keeps each
finding, what the design does about it and the run that covers it. A run
marked "not yet passing" exists as a bench but does not reach a result while
the channel's operating point fails to converge (see doc/notes/operating_point.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The folded cascode loaded by the shaper's R1 loses loop gain in range B,
       so the range B peak falls 6.7 % and the ratio reaches 9.40.
     - Breaks gain_ratio
     - NMOS source follower drives PRE inside the loop (preamp.spice).
     - preamp_loop (open_loop_db with the shaper as load) and ratio, not yet passing
   * - R2
     - 1 nA through the range B reset lifts the range B baseline by 95 mV, so no
       fixed decision holds for a 30 fC event.
     - Breaks main rows
     - Leakage servo (reset.spice), range B event of 20 fC, VTH_LO at least VREF + 50 mV.
     - channel, which prints baseline_b_mv, not yet passing
   * - R3
     - One gate bias cannot give both ranges the same decay constant when the
       leakage is shared by 2 or 20 units.
     - Breaks gain_ratio
     - The servo removes the leakage, so every unit works at Vds = 0.
     - reset_block (both decay constants at 0 and 1 nA, spread printed), not yet passing
   * - R4
     - At 2.7 V with low-corner MIM the range B full scale needs OUT at 2.55 V.
     - Risk at the crossings
     - Servo removes the baseline term; gain stage linear to VDD - 0.2 V.
     - Crossing runs of transfer and recovery, not run yet (listed in pending)
   * - R5
     - A 1 us nominal peaking time leaves a 3 % tail at 10 us at the slow corner.
     - Breaks recovery rows
     - Nominal peaking time 0.75 us.
     - recovery at every corner, not yet passing
   * - R6
     - At a 70 dB floor and fast-corner peaking the ratio errors add to 5.2 %.
     - Risk to gain_ratio
     - 80 dB target, range A compensation switched in, budget at fast.
     - preamp_loop at every corner, ratio with samples, not yet passing
   * - R7
     - Bisection needs about 20 transients a threshold sample.
     - Risk to CI time
     - Threshold bench with at most seven transients a sample, both comparators in each.
     - threshold bench time in the CI log, not yet passing
   * - R8
     - Unused reset units tied to VREF and a MOhm VREF filter add 330 and 620 e-.
     - Risk to enc_b_typical
     - Unused units off with gates at VDD; VREF filter of 20 reset units in
       series (2 GOhm) with 5 pF.
     - noise; per-device contributions are not printed yet (listed in pending)

2. Cases from the second review
===============================

These cases were found by reading the plan. None has been simulated yet,
because the channel does not reach an operating point.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 42

   * - Case
     - Failing case
     - Severity
     - Status
   * - S1
     - Range B recovery depends on two Mf units matching 50 Mz units, and the
       recovery rows carry no mismatch samples.
     - Breaks recovery_b on real parts
     - Not built: the unit groups are one mismatch draw each (m=), so a
       sampled recovery row would be pessimistic. Listed in pending.
   * - S2
     - A few fF from IN to PRE raise the gain ratio, and the extracted core is
       never held to it.
     - Breaks gain_ratio after layout
     - Partly handled: the reset wells now sit on VREF, so the unused units'
       IN diffusions load VREF and not PRE. The loop clamp adds under 1 fF.
       The extracted ratio run comes with the layout. Listed in pending.
   * - S3
     - An offset between IN and PRE leaves the baseline wrong long after a
       change to range B.
     - Breaks main rows with offsets
     - Partly handled: the servo compares PRE with IN, so the preamplifier
       offset carries no current through the units. The servo's own offset
       still does. The offset run is listed in pending.
   * - S4
     - The servo's undershoot after a full-scale pulse is missing from the
       recovery budget.
     - Risk to recovery rows
     - The recovery bench searches from 10 us to 300 us after each pulse.
       The servo crossover has not been measured yet. Listed in pending.
