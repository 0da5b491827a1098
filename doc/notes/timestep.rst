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
device was found whose model breaks there, and the node named is the one
that every block shares.

3. Fix
======

reltol = 1e-4 in the sign-off options of both configurations. All ten
stopped transients ran through with it (the nine threshold samples rerun
from their sign-off folders, and ratio sample 5). The channel start-up bench
had carried the same setting in its deck since its first power-up runs,
where the supply ramp stopped the same way at slow; the setting now lives
in the options alone. It costs about a fifth more time a run.

The hysteresis capacitor and the stiffer VREF source were not kept: the
first moved the stop to another sample, and the second would only describe
a different reference. The channel start-up bench still stops at 4.5 ms at
slow on the schematic netlists with these options (tools/run_deck.sh), where
the run on the extracted core, which sign-off makes, goes through; the stop
stays a risk that any change to the netlists can bring back, and every bench
fails plainly when it happens.
