================================================
Operating point of the channel did not converge
================================================

1. Symptom
==========

In the first cut ngspice found no DC operating point for the whole channel at
any corner, and after the first fix it still reached the point of about 150
sign-off runs (ratio, noise, recovery and threshold samples, mostly at slow)
only through its transient fallback. That fallback is a 10 us transient from
the supplies. It left the reset gate line, the servo integrator and, once it
existed, the VREF filter node far from their settled values, while IN and PRE
still passed a loose check, and those runs printed wrong figures.

2. Causes and fixes
===================

The table lists each cause in the order it was found, with its fix. The runs
are operating points of the whole channel at the three corners in both ranges
(a deck with only `op` and the slow nodes printed), on a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Cause
     - Fix and result
   * - The reset and cancellation units were wired with gate and source
       swapped (the kit's hv PMOS takes drain, gate, source, bulk), so the
       loop had no DC feedback but the picoampere servo.
     - Units wired drain on IN, gate on the gate line, source on PRE. A pair
       of diode-connected NMOS clamps between IN and PRE was added to give
       Newton a path; it has since been removed (third row).
   * - Every gmin and source step is limited by itl2, whose default is 50
       iterations. The channel's nanoampere nodes need more once gmin falls
       below a nanosiemens, so dynamic gmin, true gmin and source stepping
       all gave up at slow, and ngspice took the transient fallback.
     - itl2 raised in [spice] options. With 1000 every nominal operating
       point of the channel converged by gmin stepping at the three corners,
       in both ranges, with SETTLE high or low, with and without the clamps,
       where half of them had failed before. One mismatch sample of the
       recovery bench at slow (seed 9) still failed in range B, and
       converged with 5000, which is now set. gminfactor, gminsteps, srcsteps,
       reltol, vntol, a larger gmin and full .nodeset lists were tried first
       and did not help, apart from a .nodeset copied from the exact answer.
   * - The VREF filter's first replica carried 35 pA. While gmin stepping
       pulled that node down, the NMOS pseudo-resistor turned off, the
       filtered reference fell toward 0 V, and the loop latched with PRE at
       VSS and IN 0.5 V up. An ideal 1 GOhm in its place failed the same way
       and 100 MOhm converged.
     - The replica now has 7,600 times the pseudo-resistor's W/L and carries
       0.27 uA from the PTAT core, so its gate line stays up during the
       stepping. The pseudo-resistor then only grows stronger when the
       filtered node is pulled below VREF, and the point converges.
   * - With the preamplifier drawn and extracted, the noise bench's
       operating point at typical failed once more, and a plain op deck
       on the same netlist converged. The first plain Newton attempt, which
       fails on this circuit, leaves the devices' limiting state behind, and
       the gmin stepping that follows it failed too.
     - noopiter in [spice] options: ngspice goes straight to gmin stepping.
       That case converged, and so did the recovery sample above with itl2
       back at 1000. gminfactor=2 also mended both.
   * - rshunt=1e12 put 1 pS on every node. On the servo's 60 pA nodes, and
       on the MIM and device internal nodes beside them, that shifted the
       servo by 2 to 7 mV and the VREF filter node by 2 to 5 mV.
     - rshunt=1e14 (0.01 pS). The servo holds PRE within 0.7 mV of IN, and
       the filter node sits on the VREF pin within 0.1 mV.

3. Tool notes
=============

A second `op` in the same control block does not start from the first
answer, and neither does the operating point of a later `ac`, `noise` or
`tran`. A `dc` sweep does continue from point to point, but it uses itl2 as
well. `.nodeset` no longer crashed ngspice 45 here, but it only helped when
copied from the exact solution.
