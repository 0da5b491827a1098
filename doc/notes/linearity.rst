==========================================
Range A compression from the reset gate line
==========================================

1. Symptom
==========

The transfer bench read an INL of 2.1 % at typical, 3.2 % at slow and 1.7 %
at fast, against 1 %. OUT per fC was 3.74 mV at 20 fC and 3.27 mV at 380 fC
(12.6 % compression). The threshold bench then put the high threshold
16.5 fC away from the charge predicted by the sample's own gain at slow, and
the channel bench missed the DISC_HI pulse of the 341.3 fC event at slow.

2. Cause
========

A two-event deck at typical (20 fC and 380 fC, range A) printed the step of
each node. PRE stepped by 0.49 mV/fC at 20 fC and 0.46 mV/fC at 380 fC, and
the reset gate line followed PRE by 82 % and 73 %. The gates of the 70 reset
and cancellation units couple to their wells on PRE, and the gate buffer's
0.5 uA follower cannot hold the line during a 20 ns event. When PRE falls
below IN, IN is the units' source, so a falling gate line raises their
source-gate voltage by tens of millivolts and every unit conducts many times
its quiescent current while the event is shaped. The cancellation units see
only a small voltage across them, since the cancellation node follows PRE
through Cd, so the shaper does not undo the loss.

3. Attempts and fix
===================

.. list-table::
   :header-rows: 1

   * - Attempt (typical unless named)
     - Gate line follows PRE
     - OUT per fC, 20 / 380 fC
     - INL
   * - first cut, no decoupling
     - 82 %
     - 3.74 / 3.27
     - 2.13 %
   * - 10 pF MIM from the gate line to VSS
     - 10 %
     - 3.75 / 3.58
     - not run
   * - 20 pF MIM (kept)
     - 6 %
     - 3.76 / 3.61
     - 0.76 % (1.25 % at slow, 0.58 % at fast)

With the gate line held, range A gain rose from 3.24 to 3.60 mV/fC at
typical. R1 was then made 3 % longer (124 um) to centre the gain at
3.53 mV/fC: the MIM's absolute tolerance moves the charge gain by about
-10 % at slow and +11 % at fast, and the channel's events at 266.3 and
341.3 fC around the 304 fC threshold leave only about 2 % of room each side.
With 20 pF and R1 at 124 um the channel bench counted no error at the three
corners (single nominal runs).

4. Still open
=============

The slow corner still compresses by 1.25 %. The remaining loss is in the
first 100 ns, while the follower's 100 uA sink slews PRE and IN moves up by
17 mV, and in the units' forward-biased wells on PRE (IN above PRE) during
the event. The next steps are a stiffer gate buffer within the reset's 5 uA
and the follower's sink current.

5. Third attempt: wells on VREF
===============================

The remaining loss came from the units' wells on PRE. A full-scale step takes
PRE 0.2 V below IN, which forward-biases each unit's IN junction against its
well and lowers the unit's threshold through the body effect, so a large
event is reset faster than a small one (and the gate line, coupled to the
wells, dipped as well). A three-charge deck at slow (20, 200 and 380 fC)
gave 3.40, 3.35 and 3.21 mV/fC.

The wells of every reset unit, of the cancellation units and of the replica
now sit on the VREF pin, so a unit's body effect no longer changes during an
event and the gate line no longer sees PRE. The same deck then gave 3.42,
3.49 and 3.51 mV/fC: the compression became an expansion, because a
weak-inversion unit saturates at its forward current once PRE is a few Ut
below IN, so a large event decays more slowly than a small one while it is
shaped. The expansion grows with the ratio of peaking time to decay
constant. Halving the replica current doubled the decay constant (21 us at
typical, 10.3 us at fast, 45 us at slow) and brought the transfer bench to:

.. list-table::
   :header-rows: 1

   * - Corner
     - INL, wells on PRE (first channel)
     - INL, wells on VREF, decay constant doubled
   * - slow
     - 1.27 %
     - 0.25 %
   * - typical
     - 0.77 %
     - 0.49 %
   * - fast
     - 0.58 %
     - 0.86 %

The same saturation sets how fast PRE returns after a large event (about
300 us for 340 fC at slow). OUT is unaffected, since the cancellation units
saturate alike, but a range change must wait for PRE (range_switch.rst,
section 4).
