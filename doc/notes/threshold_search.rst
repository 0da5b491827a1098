================================================
Threshold search in one transient
================================================

1. Design
=========

The threshold bench finds, for each comparator, the charge at which it
fires, and prints that charge less the one predicted from the sample's own
gain. It used to run one transient a pass, each with its own operating
point, for up to seven passes a sample. The operating point of the channel
costs far more than a pass (13,000 to 21,000 Newton iterations, against
about 1,700 for a pass's two events), so the 90 samples of the two rows
took 150 of the whole run's 276 CPU-minutes.

The search now runs in one transient from one operating point. Each pass
is 5 ms long: an event near the low threshold 2 us into it and one near the
high threshold at 14 us. The deck stops the transient after each pass
(`stop when time > T`), sets the next pass's charges on two DC sources with
`alter`, and resumes it. The charge is a B-source current, 50 nA per
femtocoulomb times a unit pulse shape, so one pass's charges follow the
sources' values. Breakpoints every 100 ns from 0.2 to 1.7 us after each
event and every 250 ns on to 6 us keep the steps short across the peak and
while the comparators switch back; between passes the steps reach 20 us.
The search is the one of before, with a closer start: the first pass at the
nominal 44 and 304 fC gives the sample's gain and the predicted charges,
the second pass tries 2 fC above them (the overdrive that a comparator
needs on a shaped pulse), then a secant search with steps of at most 1 fC,
doubled after each pass, until a bracket is found, and the bracket's middle
when a secant step leaves it. It ends when both brackets are within 0.2 fC,
and the high comparator gets no more events once its own is.

Both events of a pass are counted from OUT just before the low event, so
the high event rides on the low event's tail as in the old search. What is
left of the passes before moves that level a little, so its offset from the
operating point, over the gain, is added to both charges. The bench prints
the largest such offset as drift_fc.

2. Failures met on the way
==========================

The table lists what went wrong in the first versions, each found by a run
named in it, and what was done.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Symptom
     - Cause
     - Fix
   * - On the test stand-in, events of a pass were 15 % too large or missing
       (a pulse of 44 fC into 1 pF read 49.5 or 0 fC in two passes of eight).
     - ngspice's periodic PULSE source loses or stretches pulses when the time
       steps are long against its period; the same happened in a plain
       transient without stop and resume.
     - Every pass's pulse is written out as PWL corners by
       tools/threshold_events.py (benches/threshold_events.spice, generated,
       not edited by hand); ten passes then gave 44 fC each.
   * - Without extra time points, the gain of the first pass read 1.5 %
       low at typical (predicted 46.22 against 46.85 to 46.90 fC).
     - Steps of up to 1 us left the peak of OUT between time points.
     - Flat PWL corners every 100 ns from 0.2 to 1.7 us after each event are
       breakpoints that keep the steps there under about 40 ns, and the peak
       is read from a parabola through the highest time point and its two
       neighbours.
   * - The high threshold read 0.07 to 0.22 fC above the reference on five of
       six samples at fast (table of section 3, first try).
     - The first version put the high event 20 us after the low one and took
       its baseline just before it; the old search put it 12 us after, on
       the low event's tail, and took both from before the low event.
       Neither finer steps (100 or 20 ns at most: 3.225 and 3.216 fC
       against 3.213 fC on fast sample 1), nor a tighter bracket, nor the
       servo left to settle for 150 us with SETTLE high between passes
       (3.275 fC) moved it; the old event pattern gave 2.982 fC against the
       reference's 2.992 fC.
     - The bench keeps the old pattern. The remaining part of this error came
       from the spacing of the passes (next row).
   * - With passes 66 us apart the high threshold still read up to 0.28 fC
       below the reference at fast, and at slow two samples of ten gave
       brackets the wrong way round, after OUT's baseline had drifted by 3 to
       4 fC.
     - A high event pulls PRE down by about 170 mV, and the saturated reset
       units bring it back at about 1 nA at slow, so PRE needs about 400 us
       to return. A run of slow sample 5 with passes 200 us apart, all node
       voltages written out, showed PRE walking down 0.1 V a pass until it
       sat at VSS after 2.3 ms. Each high event also kicks the leakage
       servo, whose loop needs milliseconds to forget it, and that kick
       moves the reset's operating point and with it the gain.
     - Passes 5 ms apart. Fast sample 4 then read 1.100 fC against the
       reference's 1.121 fC (0.839 fC with 66 us), and slow sample 5
       converged in eight passes with a drift of 0.46 fC (2.05 fC with
       600 us).
   * - Counting each event's charge from its own peak instead of from the
       baseline before it read the high threshold 0.7 fC low.
     - The parabola through three time points is not accurate to the 0.1 %
       that this needs on the sharper peaks at fast.
     - Not kept.

3. Comparison with the old search run to 0.1 fC
=================================================

The old search stops after seven passes whether or not its brackets reached
0.5 fC, so it is no reference as it stands. It was run as it was (the bench
of the last landing, one transient and one operating point a pass), with
three changes: up to 14 passes, until both brackets are within 0.1 fC, and
time steps of at most 20 ns instead of 50 ns. Both methods ran on the same
netlists (the extracted core as Magic wrote it, the schematics of the other
blocks, the comparator without its 50 fF hysteresis capacitor) and the same
ten mismatch seeds at slow and at fast, each sample as a deck of its own
with the sign-off solver options.

The table gives each sample's figures in fC, the final bracket in
parentheses, and the new method's figure less the reference's.

.. list-table::
   :header-rows: 1

   * - Sample
     - Low, reference
     - Low, one transient
     - Difference
     - High, reference
     - High, one transient
     - Difference
     - Passes
   * - slow 1
     - 1.272 (0.016)
     - 1.190 (0.193)
     - -0.082
     - 2.094 (0.062)
     - 1.975 (0.135)
     - -0.119
     - 6
   * - slow 2
     - -0.511 (0.054)
     - -0.544 (0.124)
     - -0.033
     - 0.637 (0.030)
     - 0.543 (0.139)
     - -0.094
     - 8
   * - slow 3
     - 1.154 (0.062)
     - 1.149 (0.188)
     - -0.005
     - 1.781 (0.063)
     - 1.582 (0.145)
     - -0.199
     - 6
   * - slow 4
     - 0.031 (0.062)
     - 0.102 (0.167)
     - +0.070
     - 0.405 (0.062)
     - 0.246 (0.108)
     - -0.159
     - 8
   * - slow 5
     - 0.031 (0.062)
     - 0.091 (0.158)
     - +0.060
     - 0.717 (0.062)
     - 0.537 (0.141)
     - -0.180
     - 8
   * - slow 6
     - 1.027 (0.060)
     - 1.016 (0.103)
     - -0.011
     - 1.842 (0.063)
     - 1.704 (0.081)
     - -0.138
     - 7
   * - slow 7
     - -0.232 (0.051)
     - -0.260 (0.082)
     - -0.028
     - 0.543 (0.031)
     - 0.396 (0.157)
     - -0.147
     - 8
   * - slow 8
     - -1.020 (0.013)
     - -1.051 (0.102)
     - -0.031
     - -0.249 (0.073)
     - -0.392 (0.176)
     - -0.143
     - 8
   * - slow 9
     - 0.032 (0.062)
     - 0.074 (0.049)
     - +0.043
     - 1.592 (0.063)
     - 1.420 (0.168)
     - -0.173
     - 10
   * - slow 10
     - 0.589 (0.062)
     - 0.566 (0.176)
     - -0.023
     - 1.593 (0.062)
     - 1.455 (0.172)
     - -0.138
     - 9
   * - fast 1
     - 1.781 (0.002)
     - 1.747 (0.125)
     - -0.034
     - 2.992 (0.076)
     - 3.100 (0.121)
     - +0.108
     - 8
   * - fast 2
     - -0.349 (0.002)
     - -0.355 (0.119)
     - -0.006
     - 1.352 (0.067)
     - 1.407 (0.136)
     - +0.056
     - 8
   * - fast 3
     - 1.567 (0.010)
     - 1.533 (0.161)
     - -0.034
     - 2.595 (0.085)
     - 2.718 (0.124)
     - +0.123
     - 6
   * - fast 4
     - 0.252 (0.001)
     - 0.225 (0.162)
     - -0.027
     - 1.121 (0.083)
     - 1.100 (0.127)
     - -0.021
     - 8
   * - fast 5
     - -0.001 (0.002)
     - -0.022 (0.158)
     - -0.021
     - 1.237 (0.085)
     - 1.352 (0.139)
     - +0.114
     - 8
   * - fast 6
     - 1.399 (0.015)
     - 1.386 (0.132)
     - -0.013
     - 2.708 (0.077)
     - 2.726 (0.124)
     - +0.018
     - 6
   * - fast 7
     - 0.072 (0.015)
     - 0.101 (0.093)
     - +0.029
     - 1.565 (0.076)
     - 1.498 (0.114)
     - -0.067
     - 8
   * - fast 8
     - -0.399 (0.016)
     - -0.408 (0.089)
     - -0.009
     - 0.962 (0.077)
     - 1.051 (0.127)
     - +0.089
     - 8
   * - fast 9
     - 0.565 (0.007)
     - 0.524 (0.170)
     - -0.041
     - 2.401 (0.076)
     - 2.380 (0.097)
     - -0.021
     - 8
   * - fast 10
     - 1.182 (0.012)
     - 1.189 (0.189)
     - +0.007
     - 2.471 (0.081)
     - 2.466 (0.143)
     - -0.005
     - 5

The new method is within 0.08 fC of the reference on the low comparator
and within 0.20 fC on the high one, on every sample, against the 0.25 fC
asked of it. The high figure reads 0.09 to 0.20 fC low at slow: its
prediction is 0.07 % higher than the reference's, because the first pass's
peak is simulated on longer steps (one pass of the old deck at slow sample
5 gave a high peak 0.46 mV lower on 0.5 us steps with the breakpoints than
on 20 ns steps), while the firing charge itself agrees within 0.05 fC.

The runs shared the machine with other work, so their CPU times are loose:
320 to 666 s a sample for the reference (up to 14 passes
on 20 ns steps) and 39 to 112 s for the one-transient search, both
on Magic's unmerged netlist. The old search as it was, with its seven
passes at most, cost about 100 s a sample in the CI run that the review
timed.
