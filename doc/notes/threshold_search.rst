================================================
Threshold search in one transient
================================================

1. Design
=========

The threshold bench finds, for each comparator, the charge at which it
fires, and prints that charge less the one predicted from the sample's own
gain. It used to run one transient a pass, each with its own operating
point, for up to seven passes a sample. The operating point of the channel
costs far more than a pass (13,000 to 21,000 Newton iterations, against
about 1,700 for a pass's two events), so the 90 samples of the two rows
took 150 of the whole run's 276 CPU-minutes.

The search now runs in one transient from one operating point. Each pass is
66 us long: an event near the low threshold 2 us into it, one near the high
threshold at 14 us, and 52 us for the high event's tail. The deck stops the
transient after each pass (`stop when time > T`), sets the next pass's
charges on two DC sources with `alter`, and resumes it. The charge is a
B-source current, 50 nA per femtocoulomb times a unit pulse shape, so one
pass's charges follow the sources' values. The search itself is the one of
before: the first pass at the nominal 44 and 304 fC gives the sample's gain
and the predicted charges, then a secant search with capped steps until a
bracket is found and the bracket's middle when a secant step leaves it.
It ends when both brackets are within 0.2 fC, and the high comparator gets
no more events once its own bracket is.

Both events of a pass are counted from OUT just before the low event, so
the high event rides on the low event's tail as in the old search. A pass
rides on what is left of the passes before it as well, mostly the servo's
response to the high events, so OUT's offset from the operating point just
before the pass, over the gain, is added to both charges. The bench prints
the largest such offset as drift_fc.

2. Failures met on the way
==========================

The table lists what went wrong in the first versions, each found by a run
named in it, and what was done.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Symptom
     - Cause
     - Fix
   * - On the test stand-in, events of a pass were 15 % too large or missing
       (a pulse of 44 fC into 1 pF read 49.5 or 0 fC in two passes of eight).
     - ngspice's periodic PULSE source loses or stretches pulses when the time
       steps are long against its period; the same happened in a plain
       transient without stop and resume.
     - Every pass's pulse is written out as PWL corners by
       tools/threshold_events.py (benches/threshold_events.spice, generated,
       not edited by hand); ten passes then gave 44 fC each.
   * - Without extra time points, the gain of the first pass read 1.5 %
       low at typical (predicted 46.22 against 46.85 to 46.90 fC).
     - Steps of up to 1 us left the peak of OUT between time points.
     - Flat PWL corners every 100 ns from 0.2 to 1.7 us after each event are
       breakpoints that keep the steps there under about 40 ns, and the peak
       is read from a parabola through the highest time point and its two
       neighbours.
   * - The high threshold read 0.07 to 0.22 fC above the reference on five of
       six samples at fast (table of section 3, first try).
     - The first version put the high event 20 us after the low one and took
       its baseline just before it; the old search put it 12 us after, on
       the low event's tail, and took both from before the low event.
       Neither finer steps (100 or 20 ns at most: 3.225 and 3.216 fC
       against 3.213 fC on fast sample 1), nor a tighter bracket, nor the
       servo left to settle for 150 us with SETTLE high between passes
       (3.275 fC) moved it; the old event pattern gave 2.982 fC against the
       reference's 2.992 fC.
     - The bench keeps the old pattern.
   * - Counting each event's charge from its own peak instead of from the
       baseline before it read the high threshold 0.7 fC low.
     - The parabola through three time points is not accurate to the 0.1 %
       that this needs on the sharper peaks at fast.
     - Not kept.

3. Comparison with the old search run to 0.1 fC
=================================================

The old search stops after seven passes whether or not its brackets reached
0.5 fC, so it is no reference as it stands. It was run as it was (the bench
of the last landing, one transient and one operating point a pass), with
three changes: up to 14 passes, until both brackets are within 0.1 fC, and
time steps of at most 20 ns instead of 50 ns. Both methods ran on the same
netlists (the extracted core as Magic wrote it, the schematics of the other
blocks, the comparator without its 50 fF hysteresis capacitor) and the same
ten mismatch seeds at slow and at fast, each sample as a deck of its own
with the sign-off solver options.
