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
bench of the channel checks the slow nodes at its operating point and runs
each transient once at the sign-off tolerances. A transient starts from the
operating point, so the transient benches check its first point rather than
an op analysis of their own, which cost as much again (ratio at slow: 67 s
with the op, 38.5 s without; recovery 83 and 64 s; same figures). The
channel start-up bench, whose transient starts from a supply at 0 V, runs
an op analysis for the final state:

.. list-table:: Checks on the operating point and the transient
   :header-rows: 1

   * - Check
     - Limit
   * - IN against the VREF pin
     - 5 mV
   * - PRE against IN (the servo holds PRE on IN; its offset reaches
       10 mV at 4 sigma over mismatch)
     - 15 mV
   * - reset gate line against its replica (the gate buffer's offset)
     - 15 mV
   * - VREF filter node against the VREF pin
     - 1 mV
   * - threshold: first point of each later pass against the first pass's,
       summed over IN, PRE, the gate line, the servo integrator and the
       filter node
     - 1 mV
   * - last transient point against the end time
     - 0.1 %

A bench that misses any of them stops with its reason and no figure. The
channel benches run with steps of at most 50 ns (20 ns in the ratio bench,
10 ns in the noise bench's gain transient, 10 us in the channel start-up
bench).

Two transients did stop, both in first cuts of the channel start-up bench,
and both with "timestep too small" on VREF:

- With the VREF pin held at 0.9 V from the start of the supply ramp, the
  transient stopped 4 us after the ramp, at the same time with 20 us and 2 us
  step limits. With the pin ramped with the supply, as a reference made from
  it would be, it ran through. With reltol = 1e-4 it ran through as well, but
  the sign-off tolerances were kept.
- With a 100 us step limit, the range B channel at slow stopped at 4.4 ms. Its
  preamplifier sits at the lower rail until the servo integrator, charging at
  0.35 V/ms, takes the detector leakage off the two reset units, and the step
  collapsed where the preamplifier leaves the rail. With 10 us it ran through.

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

Fix: until a bracket is found a step is at most 2 fC (3 fC at first),
doubled after each pass, and always toward the threshold. Inside a bracket a
secant step that leaves it becomes the bracket's middle, and the search
stops once both brackets are within 0.5 fC. The operating point is checked
on the first transient's first point rather than in an op analysis of its
own, which cost as much as a pass. At typical a sample took 79 s in six
transients and a separate op with 3 fC steps, and 68 s in five transients
with neither, the same firing charges to within the 0.5 fC bracket (single runs,
schematic).

7. Measurements without known-answer tests
==========================================

Cause: the benches' figures are worked out in ngspice control code, which
had no test with a known answer, so a wrong window, sign or fit would have
shown only as a wrong row.

Fix: tests/test_bench_measurements.py runs every bench on stand-ins with
known answers and compares what it prints with figures worked out in the
test. The stand-ins in tests/cases/ are listed in the table below.

.. list-table:: Stand-ins of the measurement tests
   :header-rows: 1

   * - Stand-in
     - Benches
     - Known answer
   * - standin_docafe.spice
     - transfer, recovery, ratio, power, channel, channel_startup,
       supply_step
     - OUT and comparator outputs are PWL waveforms, supply current set
   * - standin_docafe_loop.spice
     - preamp_loop
     - two-pole gain in each range, reset resistor, servo transconductor
       and capacitor with an optional pole, the kit's sink and level shift
   * - standin_docafe_noise.spice
     - noise
     - one rhigh across a capacitor, close to kT/C in the bench's band;
       every other named device present with its pins on ground
   * - standin_docafe_threshold.spice
     - threshold
     - single-pole charge gain near 3.5 mV/fC, comparators with set offsets
   * - standin_preamp.spice, standin_reset_block.spice
     - preamp_block, reset_block
     - set gain, feedback capacitors and reset resistors
   * - standin_preamp.spice with standin_preamp_ratio_cells.spice
     - preamp_ratio
     - set gain and feedback capacitors; the reset sinks the leakage and
       holds PRE through 100 GOhm, the bias lines are resistors
   * - standin_gain_stage.spice
     - gain_loop, gain_ota_block
     - two-pole gain; the network's transfer comes from the test's own AC
       run of the bench's network lines
   * - standin_comparator.spice, standin_bias.spice, standin_bias_block.spice
     - comparator_block, startup, bias_block
     - trip points and output pole; settling time constants; currents and
       line change
   * - standin_docafe.spice, standin_docafe_op.spice
     - op_seeds (tests/test_op_seeds.py)
     - OUT set in each range; a node with no real DC solution in range B

The cases are a compressive transfer, single high and low peaks in both
orders, an inverted output, bumps of both signs at the window's edge, a range
with no pulse, no supply current, comparator pulses that are right, missing,
doubled, between events, inside or just after the blanking after the range
change, margins where either main range or the servo is the worse and no
loop gain or no servo, settling where either supply ramp or the PTAT outputs
are the worse and a bias that never starts, a channel start-up run in each
range (a run a range, set by range_select) with either range the later, one
that never settles and one with no range given, supply steps with and without
comparator pulses in either range and in range B alone, threshold offsets of both signs on both
comparators and one that never fires, feedback capacitors right and swapped, a preamplifier with a known charge
gain in each range and one with none,
decay constants with either range the slower and one that never decays, and
comparators that fire, fire late or never switch.

The inverted output ends the transfer bench with an ngspice division error,
exit code 0 and no figure printed; every other missing or garbled input ends
its bench with exit code 1 and no figure, except a range B without pulse in
the ratio bench, which gives a ratio of 0, outside the row's window. The
start-up figure is the last time step outside 2 %, so it falls short of the
true settling by up to one step (0.2 us with the 1 ms ramp), far inside the
50 us limit. The channel start-up figure is the first time step back inside
2 mV, so it is late by up to one step. The threshold search ends with a
bracket of 0.1 to 0.7 fC on a comparator that is nearly a step, and the
figure is good to that width. The swing and step figures of gain_ota_block
are not tested, because the stand-in has no output limits.

The first recovery case expected 0.6 % and 0.5 % because its bumps at 14 us
were taken to lie before the window, but they are 4 us wide and still at
half height at 15 us; the bench's 0.9955 % was right and the case's figures
were corrected.

8. Supply current lost to the save list
=======================================

Cause: with a save list the power bench no longer kept the supply's branch
current, the measure of its average failed, and the guard value of -1 A gave
3300 mW. The known-answer test showed it.

Fix: the save list holds vdd#branch, and the guard is +1 A, which gives a
negative power and stops the bench.

9. Recovery window opened between time steps
============================================

Cause: a measure of the largest deviation in a window reads the time steps
inside it, so with 50 ns steps the value at 15 us, where the tail is
steepest, was missed. The known-answer test read 0.975 % for 1 %.

Fix: the value at 15 us is read on its own and taken into the extremes.

10. Noise contributions by device
=================================

Cause: the earlier bench summed six generators of each MOS device in squares.
The kit's PSP model has fifteen, two of them named "flicker", so the sum left
out the second flicker generator and eight others. The rhigh generators have
spaces in their names.

Fix: each MOS device's own total is read, whose name ends in a space and
which holds every generator, and R1 is the sum in squares of its six
generators, read by their quoted names. The rhigh device total is not a sum
in squares (in a small test deck it read 4.0e-4 V against 6.3e-5 V from its
generators and 6.4e-5 V in all) and is not used.

11. Figures printed from two plots
==================================

Cause: a print of vectors from more than one plot puts the plot's name before
each (const.tau_a_0na_us), which the known-answer tests did not read as a
figure.

Fix: the reset_block, preamp_block and threshold benches return to the
constant plot before their results.

12. A crossing that must not happen
===================================

Cause: the comparator block bench measured the output crossing of the pulse 7
mV below the threshold, which must not fire. The failed measure is an ngspice
error, which voids the run.

Fix: the peak of each output is read and compared with half the supply, and
a missing trip or edge now stops the bench instead of printing 999.
