==================================
Measurement slips in the benches
==================================

These slips in the benches gave wrong figures, or none, from a working
circuit. Each was found by comparing a printed figure with a hand
calculation or by reading the log of a failed run.

1. Charge pulses 25 % short
===========================

Cause: the detector charge was a PWL pulse with 5 ns edges and a 10 ns flat
top, whose area is the peak current times 15 ns, while its comment and the
charge list assumed 20 ns. Every charge was 25 % low, so the range A gain
read about 25 % low and the channel's thresholds looked wrong.

Fix: 15 ns flat tops (area = peak x 20 ns) in channel, transfer, ratio,
recovery, noise and threshold, with the rule written beside each source.

2. Results lost between analyses
================================

Cause: a vector made with `let` inside a control block belongs to the current
plot. When a loop runs a second analysis (range B after range A), ngspice
makes a new plot and the first range's result is no longer found, or a name
shared with a plot vector is read from the wrong plot.

Fix: each result is made with a guard value (-1) before the first analysis,
so it lives in the constant plot, and the bench stops with an error if a
guard value is still there at the end.

3. Noise with no input
======================

Cause: `.noise` refers the output noise to the named input source, and the
charge source had no AC value, so the input-referred figures were undefined.

Fix: the charge source carries `dc 0 ac 1` beside its PWL.

4. Transients that stop early
=============================

A transient that ends with "timestep too small" still leaves vectors up to
the stop, and a measurement after it may print a figure from a cut-off run.
Every transient bench now checks that its last time point reaches the end
time and stops with an error if not.

The earlier benches retried a stopped transient with other tolerances and
steps, and an operating point with larger gmin. Sign-off voids a run whose log
holds any ngspice error, so a retry never mends a run, and since the solver
options of signoff/docafe.toml (itl2 = 1000, rshunt = 1e14) ngspice finds the
channel's operating point by Newton and gmin stepping at every corner. Every
bench of the channel now runs one plain operating point, checks its slow
nodes, and runs each transient once at the sign-off tolerances:

.. list-table:: Checks on the operating point and the transient
   :header-rows: 1

   * - Check
     - Limit
   * - IN against the VREF pin
     - 5 mV
   * - PRE against IN (the servo holds PRE on IN)
     - 5 mV
   * - reset gate line against its replica
     - 5 mV
   * - VREF filter node against the VREF pin
     - 1 mV
   * - first transient point against the checked operating point, summed
       over IN, PRE, the gate line, the servo integrator and the filter node
     - 1 mV
   * - last transient point against the end time
     - 0.1 %

A bench that misses any of them stops with its reason and no figure. The
channel benches run with steps of at most 50 ns (20 ns in the threshold
and ratio benches, 10 ns in the noise bench's gain transient), and none has
stopped with these circuits at the three corners.

One transient did stop, in the first cut of the channel start-up bench: with
the VREF pin held at 0.9 V from the start of the supply ramp, the transient
stopped 4 us after the ramp with "timestep too small" on VREF, at the same
time with 20 us and 2 us step limits. With the pin ramped with the supply,
as a reference made from it would be, it ran through. With reltol = 1e-4 it
ran through as well, but the sign-off tolerances were kept.

5. Noise result lost
====================

Cause: the noise bench made `noise_rms` in the noise plot and read it after
the transient, in another plot, so every noise run ended with no figure.

Fix: a guard value in the constant plot, as in item 2.

6. Threshold search running away
================================

Cause: the comparator output is nearly a step in charge. When two passes
fell on the same side of the threshold, the secant through them was almost
flat and sent the next charge thousands of fC away (error_hi_fc of 6833 fC
in one sample), and the seven passes could not come back.

Fix: until a bracket is found a step is at most 3 fC, doubled after each
pass, and always toward the threshold. Inside a bracket a secant step that
leaves it becomes the bracket's middle.

7. Measurements without known-answer tests
==========================================

Cause: the benches' figures are worked out in ngspice control code, which
had no test with a known answer, so a wrong window, sign or fit would have
shown only as a wrong row.

Fix, in part: tests/test_bench_measurements.py runs benches on stand-ins
with known answers and compares what they print with figures worked out in
the test. The transfer, recovery, ratio, power and channel benches run on a
stand-in channel (tests/cases/standin_docafe.spice) whose OUT and comparator
outputs are PWL waveforms and whose supply current the test sets; the
preamp_loop bench on a stand-in with a known two-pole gain in each range
(standin_docafe_loop.spice); the startup bench on a stand-in bias that
settles with a known time constant (standin_bias.spice). The cases are a
compressive transfer, single high and low peaks in both orders, an inverted
output, bumps of both signs at the window's edge, a range with no pulse, no
supply current, comparator pulses that are right, missing, doubled, between
events or inside the blanking after the range change, margins where either
range is the worse and no loop gain, settling where either supply ramp is
the worse and a bias that never starts.

The inverted output ends the transfer bench with an ngspice division error,
exit code 0 and no figure printed; a range A without pulse ends the recovery
bench with exit code 1; a range B without pulse gives a ratio of 0, outside
the row's window; no supply current ends the power bench with exit code 1.
The start-up figure is the last time step outside 2 %, so it falls short of
the true settling by up to one step (0.2 us with the 1 ms ramp), far inside
the 50 us limit.

The first recovery case expected 0.6 % and 0.5 % because its bumps at 14 us
were taken to lie before the window, but they are 4 us wide and still at
half height at 15 us; the bench's 0.9955 % was right and the case's figures
were corrected. The noise, threshold, gain_loop and block benches have no
such test yet (signoff/pending, bench_tests).
