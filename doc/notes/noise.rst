==============================================
Bias noise through the input pair's reference
==============================================

1. Symptom
==========

The first channel gave 772 e- in range B at typical, of which the bias core
gave 507 e- and the bench's 1 kOhm VREF source 261 e-. Neither path was in
the noise budget.

2. Cause
========

The reference gate of the input pair sat on the VREF pin, a low impedance,
while the inverting gate sat on IN, a 12 pF node. The tail current noise of
the bias core moves the pair's common source, and with one gate held and the
other floating on its capacitance the common-mode motion turned into a
differential input. The pin's source resistance entered the reference input
directly.

3. Fix
======

The reference gate now sits behind the VREF filter (a weak-inversion NMOS
pseudo-resistor of 0.58 GOhm at typical, 1.09 GOhm at slow and 0.34 GOhm at
fast, on 12 pF), so both gates float on similar capacitances. Runs of the
noise bench at typical, 27 C, range B:

.. list-table::
   :header-rows: 1

   * - Channel
     - Bias core (e-)
     - VREF pin (e-)
     - Total (e-)
   * - first channel
     - 507
     - 261
     - 772
   * - VREF filter
     - 109
     - 49
     - 452
   * - and 1 MOhm, 5 pF on the tail gate
     - 33
     - 49
     - 434
   * - and the same on the sink gates as well
     - 160
     - 49
     - 471

A filter on the folded-cascode sinks' gate line made the bias term worse,
because the two sinks' common noise then no longer cancels in the mirror, so
only the tail gate is filtered. With the final preamplifier and reset the
bench gives 416 e- at typical (bias core 31 e-). The filter resistance keeps
1 pS to ground under 1 mV of offset at slow (0.98 mV) and R C^2 at least
3.9e-14 ohm F^2 at fast.

4. Tail gate filter taken out
=============================

The tail gate filter's resistor was in fact 3 MOhm at typical (6.3 at slow),
not the 1 MOhm of the table above, and while ngspice stepped gmin its line
sank far enough that the tail outgrew the folding sinks and the loop lost
its gain: the turning point behind the lost operating points
(doc/notes/comparator_op.rst, sections 10 and 11). The filter was taken out
and the tail's gate sits on the reference diode. On that core, with the
plate hold and the 300 nA leakage servo (doc/notes/leakage.rst), the noise
bench at typical printed 364.8, 408.1 and 442.2 e- at -40, 27 and 85 C,
against the 1500 e- limit, and the bias core's share is 4.5 to 6.2 e-:
with the VREF filter in place its noise no longer reaches the input through
the tail in any measurable amount. The servo's sink and drive give 86 to
112 e- each.
