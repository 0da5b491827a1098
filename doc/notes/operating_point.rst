================================================
Operating point of the channel did not converge
================================================

1. Symptom
==========

In the first cut, ngspice found no DC operating point for the whole channel at
any corner. Gmin and source stepping failed, and the transient operating point
that followed left IN near 0.2 V and the reset gate line near VREF. Every bench
of the whole channel stopped at its operating-point check.

2. Cause
========

The reset units (Mf) and the cancellation units (Mz) were wired with gate and
source swapped: the kit's hv PMOS takes its pins as drain, gate, source, bulk,
and the first cut gave PRE on the gate and the gate bias line on the source.
The units then never formed a resistor from IN to PRE, the loop had no DC
feedback apart from the picoampere servo, and no operating point existed near
the intended one. Solver settings could not help, and the sub-circuit runs of
the first attempt (listed below) pointed at the weak-inversion devices rather
than at the wiring.

.. list-table:: Sub-circuit runs made before the cause was found
   :header-rows: 1

   * - Circuit
     - Result
   * - preamp with a 50 MOhm resistor as feedback
     - converges
   * - preamp with 20 reset units on a fixed gate (swapped pins)
     - fails
   * - the same with diode-connected NMOS from IN to PRE
     - converges at all three corners
   * - adding the gain stage, the bias block and the comparators
     - fails

3. Fix
======

- Mf and Mz wired drain on IN (or on the cancellation node), gate on the gate
  bias line, source and well on PRE (range A units on the switched node PREA).
- A diode-connected NMOS pair clamps IN to PRE, and the cancellation node to
  PRE, beyond about 0.6 V. It stays off at the operating point and adds under
  1 fF from IN to PRE. It gives Newton's iteration a path while the loop is far
  from its operating point.
- Unit groups are single kit devices with m= (the kit's own subcircuit, not
  the project's), because 70 separate weak-inversion instances made the
  iteration wander. The cost is one mismatch draw a group (second review,
  case S1, in pending).
- Solver options in signoff/docafe.toml: method=gear, abstol=1e-14,
  gmin=1e-15, itl1=5000 and rshunt, first 1e14 and now 1e12 (section 4).
  `.nodeset` crashed ngspice 45 with these devices and is not used.

With these, the channel bench at typical reaches its operating point and
counts no decision error.

4. Transient fallback
=====================

Where gmin and source stepping fail, ngspice falls back to a 10 us transient
from the supplies, and signoff notes it. The reset gate line (20 pF on a
0.5 uA follower) and the servo integrator (5 pF on picoamperes) are then
unsettled while IN and PRE still pass the benches' check. In a whole run
with rshunt = 1e14 every ratio or threshold sample that took the fallback
gave a wrong figure (ratios of 8.3 and 11.8 to 13.1 against 9.5 to 9.65 for
the rest, threshold errors up to 16 fC), and preamp_loop at slow found no
unity crossing in range B. The slow corner took the fallback even without
mismatch.

.. list-table:: Solver settings tried on the failing cases
   :header-rows: 1

   * - Setting
     - Result
   * - optran with 50 us steps to 100 ms, or 1 us steps to 2 ms
     - fallback still taken, ratios 9.66 to 9.81, no crossing at slow
   * - gmin 1e-13 or 3e-13
     - some cases mended, others broken (the slow channel counted an error)
   * - rshunt 1e12 (kept)
     - no fallback in any nominal run at the three corners; one mismatch
       sample at slow still falls back
   * - rshunt 1e11
     - that sample converges too, but 10 pA a node is a servo offset of
       about 2.5 mV

The reset gate line tells a settled point from the fallback's: it sits
within 3 mV of its replica in a converged run (6 mV in one mismatch sample)
and 50 to 70 mV away after the fallback. Every bench of the channel now
solves the operating point at gmin 1e-15, and while the gate line is more
than 15 mV off its replica solves it again at 1e-13, 3e-13, 1e-12 and
3e-12. On five cases that had failed in a whole run (three ratio samples at
slow, recovery at slow, noise at typical and -40 C) the second or fourth
step converged. The transient recomputes its own operating point, so it is
accepted only if it also starts settled and reaches its end (see
bench_measurements.rst), and a bench that finds no settled point stops with
an error.

5. VREF pseudo-resistor filter, not built
=========================================

The plan puts the reference gate of the input pair behind a pseudo-resistor
and a MIM filter of VREF. Two attempts were run on the whole channel's
operating point at the three corners (a deck with only `op`, on a scratch copy):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - two back-to-back diode-connected hv PMOS (0.5/2 um), wells at VDD,
       5 pF MIM on the filtered node
     - filtered node at 14 mV (typical) and 1.8 mV (slow) instead of 0.9 V,
       at 2.05 V at fast; OUT at a rail
   * - the same with each device's source and well on the shared middle node
     - filtered node at 0.32 V (typical) and 0.12 V (slow), 0.89 V at fast;
       OUT at a rail at typical and slow

At near-zero bias the pseudo-resistor is above 1e13 ohm, so femtoamperes of
junction or gate leakage, or of the solver's rshunt, move the node by hundreds
of millivolts, and the DC solution is not the physical settled state. The
filter needs either a defined DC path for the solver that the transient then
removes, or a different filter. Until then the reference gate sits on the VREF
pin with 5 pF of MIM, and the filter is listed in signoff/pending
(preamp_vref_filter).
