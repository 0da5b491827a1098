===============================================
Operating point of the channel does not converge
===============================================

1. Symptom
==========

ngspice finds no DC operating point for the whole channel at any corner. Its
gmin and source stepping fail, and the transient operating point that follows
leaves IN near 0.2 V and the reset gate line near VREF, far from the real
operating point. Every bench of the whole channel therefore stops at its
operating-point check and prints no figure.

2. Cause
========

The reset units, the gate replica, the VREF filter and the leakage servo
conduct picoamperes to nanoamperes in weak inversion. The kit's PSP devices
come through OSDI, and the Newton iteration wanders far from the solution on
these exponential paths. The following was run on sub-circuits at the three
corners:

.. list-table::
   :header-rows: 1

   * - Circuit
     - Result
   * - preamp with a 50 MOhm resistor as feedback
     - converges
   * - preamp with 20 reset units on a fixed gate
     - fails
   * - the same with diode-connected NMOS from IN to PRE
     - converges at all three corners
   * - preamp and reset with ideal bias currents
     - converges at all three corners
   * - the same with the shaper's 50 Mz units as 50 instances
     - fails
   * - the same with Mz as one device of m=50
     - converges at typical
   * - adding the gain stage, the bias block and the comparators
     - fails

3. Changes made
===============

The zero-bias pseudo-resistor on the VREF filter was replaced by 20 reset
units in series on the reset gate line, wells of the reset and cancellation
units moved from PRE to VREF, a diode-connected NMOS pair clamps IN to PRE
and the cancellation node to PRE beyond about 0.6 V, and the unit groups use
m= on the kit device. `.nodeset` crashes ngspice 45 with these devices, so it
cannot be used.

4. Still open
=============

The whole channel still does not converge. The next step is to find which of
the bias block, the gain stage and the comparators breaks the iteration, in
the same way as above.
