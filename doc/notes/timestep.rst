==============================================
Transients stopped where a comparator switched
==============================================

1. Symptom
==========

In a whole clean-clone run, 10 of about 550 event transients stopped with
"timestep too small ... trouble with node vref": 9 threshold samples (three
at each corner, in the first to the fifth pass) and ratio sample 5 at
typical. Sign-off voids such a run, so gain_ratio, threshold_lo and
threshold_hi had no figure, and the run ended SIGNOFF FAIL. The same
stop had voided the threshold rows of the first channel (review D3).

2. What was found
=================

Each stop falls where a comparator switches: 1.3 to 1.9 us after the
threshold bench's events at 2 and 14 us, near the peak of OUT, and 3.3 us
after the ratio bench's 100 fC event, where OUT falls back through VTH_LO.
Run by hand from the sign-off folder, ratio sample 5 stopped at the same
time, 8.28872 us, on every try:

.. list-table::
   :header-rows: 1

   * - Change to that run
     - Result
   * - none
     - stops at 8.28872 us
   * - an op analysis before the transient, as the benches had before
     - stops at 8.28872 us
   * - itl4 = 100 (ten times the Newton iterations a time point)
     - stops at 8.28872 us
   * - VTH_LO at 3 V, so that the low comparator never switches
     - runs through
   * - reltol = 1e-4
     - runs through
   * - 5 fF on the comparator's hysteresis node
     - runs through, but a threshold sample that had run through now
       stopped (fast sample 2)
   * - the bench's VREF source through 100 Ohm instead of 1 kOhm
     - runs through

The stop is a convergence failure at one state, not a stiff stretch: more
Newton iterations do not help, and small changes anywhere move it. No
device was found whose model breaks there; the node named is the pin that
every block shares, driven by the benches through 1 kOhm alone.

3. Attempts on the ten stopped transients
=========================================

Each setting was run on the nine threshold samples and ratio sample 5, from
their sign-off folders with their seeds:

.. list-table::
   :header-rows: 1

   * - Setting
     - Stopped of ten
     - Left out because
   * - reltol = 1e-4 in the sign-off options
     - 0
     - in the next whole run, 7 other runs (ratio, noise, recovery) stopped
       at their first time step with the same message; that run was ended
   * - gmin = 1e-12 (the ngspice default)
     - 1 (typical sample 2, pass 4)
     -
   * - abstol = 1e-12 (the ngspice default)
     - 1 (slow sample 8, pass 1)
     -
   * - 100 pF from the VREF pin to ground in the benches
     - 0
     - kept, but in the next whole run 6 other runs stopped the same way
       (threshold fast samples 7, 15, 20 and 27, slow sample 21, recovery
       slow sample 9)

4. Where it stands
==================

Every event bench decouples the VREF pin with 100 pF beside its 1 kOhm
source, as a reference pin is decoupled on a board or by a pad capacitor;
the pin's time constant is 100 ns, far below the shaper's 0.8 us. That
moved the stops rather than removing them: the whole run with it stopped 6
of about 550 transients against 10 without it. reltol = 1e-4 made the rate
worse, and gmin and abstol at their defaults, which each left one of the ten
stopped, were not run whole. None of the four is a fix. The rows those runs feed, threshold_lo,
threshold_hi, recovery_a_samples and recovery_b_samples, stay in
signoff/pending with the figures of the runs that went through.

What the stops share: each falls where a comparator output switches, the
trouble node is always VREF, which is the first node of every bench's list
that no source fixes, and Newton fails at every step size down to 1e-20 s,
with ten times the iterations as well. That reads as a solution that is
not finite at that state rather than a stiff stretch, so the next step is
to stop one such run at its last good time point and evaluate every device
there, starting with the rhigh units, whose r3_cmc model warns that its
internal nodes exceed vmax during Newton trials, and the comparator's
output stage.

5. The channel start-up bench
=============================

The power-up transient stopped the same way at slow in its first runs, at
41 us, and has carried reltol = 1e-4 in its deck since. With that setting
and the 1 kOhm pin alone it still stopped at 4.5 ms at slow on the
schematic netlists (tools/run_deck.sh), while the run on the extracted core,
which sign-off makes, went through. With the 100 pF on the pin the
schematic run at slow went through and the one at typical stopped at
1.4 ms. This bench therefore keeps the pin without the capacitor, as in the
whole run where it passed at every corner on the extracted core; it is the
bench most exposed to the stop.
