==============================================
Offset of the reset's gate buffer over samples
==============================================

1. Failing case
===============

The clean-clone `.ci/run` on the core without the tail filter, with the
plate hold and the 300 nA servo, lost slow sample 1 in the ratio, threshold
and recovery benches. Each found the same operating point and stopped on
its own check of the slow nodes: the reset gate line sat 15.76 mV from its
replica, over the 15 mV that the benches allow (IN 0.98 mV from VREF, PRE
3.65 mV from IN). The benches' comments claimed that the gate buffer's
offset reaches 10 mV at 4 sigma.

2. Cause
========

The gate buffer is a five-transistor follower with a PMOS pair of 2 by 2 um
and an NMOS mirror of 20 by 2 um, both in weak inversion. Op-only runs of
the channel in range B at slow (sign-off options, seeds 1 to 24, decks kept
outside the project) gave its offset, the gate line less the replica:

.. list-table::
   :header-rows: 1

   * - Buffer
     - Mean
     - Sigma
     - Range over 24 seeds
   * - pair 2 by 2 um, mirror 20 by 2 um
     - 3.24 mV
     - 4.65 mV
     - -5.91 to 15.76 mV
   * - pair 8 by 8 um, mirror 20 by 8 um
     - 1.25 mV
     - 1.59 mV
     - -1.93 to 4.99 mV

On seed 1 alone, the larger pair gave 9.27 mV and the longer mirror alone
11.65 mV, so both shared the offset. The claim of the comments was not
checked when the buffer was sized. The offset is common to every Mf and Mz
unit, so it moves the reset's decay constant, not the pole-zero
cancellation, but an offset of 16 mV in weak inversion is a factor of about
1.8 on the units' conductance at -40 C.

3. Fix
======

The pair is 8 by 8 um and the mirror 20 by 8 um (circuits/reset.spice).
Resizing keeps every device's place in the netlist, so the other devices'
mismatch draws are unchanged. Over the same seeds the servo's offset (PRE
less IN) is 0.35 mV mean and 2.59 mV sigma, and IN is within 1.22 mV of
VREF, so the benches' 15 mV and 5 mV checks keep about 4 and 7 sigma; their
comments now say 11 and 8 mV at 4 sigma for the servo and the buffer.
The runs that followed the change are listed in the README.
