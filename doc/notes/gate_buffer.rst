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
   * - pair 8 by 8 um, mirror 20 by 2 um
     - 3.35 mV
     - 3.41 mV
     - -3.06 to 9.27 mV
   * - pair 4 by 4 um, mirror 20 by 4 um
     - 1.94 mV
     - 2.72 mV
     - -3.52 to 8.79 mV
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

The pair and the mirror were first made 8 by 8 um and 20 by 8 um. In the
clean-clone run that followed, every bench found its points, but the
channel start-up run in range B at slow stopped at 2.21 ms with 'Timestep
too small' on node vref. At that time PRE sat at 0 V and IN 17 mV above
VREF, a state that the start-up passes through and recovers from; the
same deck with the buffer of before, with the larger pair alone, with the
longer mirror alone, and with a 4 by 4 um pair on a 20 by 4 um mirror ran
to its end (settle_ms 20.43 to 20.57). Why that one size stalls the
step control was not found.

The buffer is now a 4 by 4 um pair on a 20 by 4 um mirror
(circuits/reset.spice): 2.72 mV sigma and 8.79 mV at most over the 24
seeds, against 4.65 and 15.76 mV before. Resizing keeps every device's
place in the netlist, so the other devices' mismatch draws are unchanged.
Over the same seeds the servo's offset (PRE less IN) is 0.35 mV mean and
2.59 mV sigma, and IN is within 1.22 mV of VREF. The benches' comments now
give 11 and 13 mV at 4 sigma (mean included) for the servo and the buffer,
under their 15 mV check; IN's 5 mV check keeps about 7 sigma. The runs
that followed the change are listed in the README.
