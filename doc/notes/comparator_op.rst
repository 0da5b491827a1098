==================================================
Operating point of the channel over mismatch seeds
==================================================

1. Symptom
==========

The channel's operating point in range B fails gmin stepping on about one
mismatch seed in ten, and ngspice then falls back on a short transient that
can leave a latch or the servo anywhere. The earlier op study (Transients
stopped where a comparator switched, section 8) pointed at the comparators:
the channel without them failed none of 32 seeds, and no part of them taken
out on its own cured it.

Every run below is an op-only deck of the whole channel on the extracted
preamplifier core and the schematics of the other blocks, with the sign-off
solver options and ngspice's transient fallback deselected (optran 0 1 1 0
10u 0), so that a failure ends as one. The deck has the pins, loads and
sources of the recovery bench. Range B at typical, seeds 1 to 32, failed on
seeds 13, 18 and 30. The runs and decks were kept outside the project.

2. Where the stepping stops
===========================

With ngspice's debug output on, seed 13 steps the diagonal gmin down to
1.0238e-9 S, then fails every smaller step until the step factor runs out at
1.0237e-9 S. The nominal run crawls to the same place (1.0362e-9 S) and gets
past it. Operating points with gmin held at two values (gshunt, seed 13,
range B, typical) show what changes there:

.. list-table:: Node voltages on either side of the stop
   :header-rows: 1

   * - Node
     - gmin 1.5e-9 S
     - gmin 1.03e-9 S
   * - IN
     - 0.013 V
     - 0.019 V
   * - VREF filter node (preamp vrf)
     - 0.487 V
     - 0.531 V
   * - preamp input pair tail
     - 2.935 V
     - 1.177 V
   * - preamp folding nodes fold1, fold2
     - 2.934 V, 2.934 V
     - 1.174 V, 0.937 V
   * - OUT
     - 1.290 V
     - 1.173 V

The stepping holds IN near ground and pulls the VREF filter node, which sits
behind the 0.58 GOhm pseudo-resistor, down to about 0.5 V, so the
preamplifier's input pair is fully steered. On one branch its folding nodes
sit on the tail near the supply. That branch ends near 1.02e-9 S, close to
the pseudo-resistor's own conductance, and Newton has to jump to the branch
where the tail sits at 1.18 V. Where that jump fails, every later step
fails too. The comparators do not switch at the jump: on both branches OUT
lies between the thresholds, with DISC_LO high and DISC_HI low. A found
point has IN, the VREF filter node and OUT within a few millivolts of VREF.

3. Bisection
============

Each row changes one thing in both comparators or around them, range B at
typical. Rows marked diagnostic use ideal elements that the product cannot
have.

.. list-table:: Failed seeds with one change at a time
   :header-rows: 1

   * - Change
     - Seeds run
     - Failed
   * - none (as built)
     - 1 to 32
     - 13, 18, 30
   * - PMOS input pair, its tail, its bias and its folding mirrors taken out
     - 1 to 32
     - 3, 22, 24, 25
   * - inputs through ideal unity buffers (diagnostic)
     - 1 to 13, 18, 22, 24, 25, 30
     - 8, 13
   * - ideal buffers, and each comparator on an ideal 5 uA bias of its own
       with the bias pin loaded by a copy of its diode (diagnostic)
     - 8, 13
     - none
   * - comparators replaced by a 60-node resistor ladder behind an ideal
       buffer (diagnostic)
     - 8, 13, 18, 30
     - none
   * - comparators taken out, their bias diodes kept
     - 13, 18, 30, 33 to 64
     - 35
   * - 1 GOhm from DISC_LO to ground
     - 13, 18, 30
     - 13
   * - 1 TOhm from the VTH_HI pin to ground
     - 13, 18, 30
     - none
   * - itl2 = 3000 instead of 1000
     - 13, 18, 30
     - 13, 30

The earlier study's rows (hysteresis switches out: 4 of 32; cross pair out:
3 of 32; thresholds at VDD: 2 of 32; a nodeset of OUT: 2 of 32) fit the same
picture: every change moves the failures to other seeds, and none removes
them.

4. Cause
========

The turning point belongs to the channel, not to the comparators:

- Without comparators the channel stops at the same place. Seed 35 stalls at
  1.0138e-9 S, and seed 13 crawls to 1.0234e-9 S before it gets through.
- With the comparators' inputs behind ideal buffers, so that no comparator
  device sits on OUT or on the threshold pins, seed 13 stops at 1.0237e-9 S
  exactly as it does as built.
- A 1 TOhm resistor on the VTH_HI pin, which is driven through 1 kOhm and
  moves by nothing measurable, turns all three failing seeds into passing
  ones, and 1 GOhm on DISC_LO turns two of them.
- More Newton iterations at each step do not help: with itl2 = 3000, seeds
  13 and 30 still stop, seed 13 at the same 1.0237e-9 S.

Whether Newton lands on the far branch at the turning point is therefore
decided by rounding and by the order of the sparse matrix, which any added
node or device changes. The comparators add nodes, so they move the odds on
a given seed, but the channel without them fails on its own (seed 35), and
the earlier "none of 32" was a run of good seeds.

5. Fix
======

The comparator is not changed. A change to it would only move the failures
to other seeds, which is not a fix, and its figures (hysteresis, delay,
offset, current) stay those of the last whole run.

The repair has to remove the turning point from the stepping path in the
preamplifier or its VREF filter, which this work did not touch. Not tried
here, and left to that block: keeping IN and the VREF filter node near VREF
while gmin is large (both are GOhm nodes that the stepping pulls toward
ground), or a solver setting that steps past such a point. The compensation
plate COMP (preamp node comp) sits at exactly 0 V in every range B point
printed here, found or held at a fixed gmin.

6. Cost of the operating point
==============================

Almost all of the cost is retried gmin steps. In the nominal run of range B
at typical, 18 of 89 steps failed, each after the full itl2 of 1000
iterations, which is about 18,000 of the run's 20,277 iterations. Most of
the failed steps sit at the turning point near 1.03e-9 S and at a second
one near 6.5e-11 S. The comparators add little:

.. list-table:: Operating point of range B at typical (iterations from rusage)
   :header-rows: 1

   * - Netlist, seeds
     - Found
     - Iterations of a found point
     - Iterations of a failed point
   * - as built, nominal
     - 1 of 1
     - 20,277 (38.9 s)
     -
   * - as built, seeds 1 to 32
     - 29 of 32
     - 16,060 to 23,762, mean 20,038
     - 55,413 to 67,991
   * - comparators taken out, nominal
     - 1 of 1
     - 21,132 (34.3 s)
     -
   * - comparators taken out, seeds 33 to 64
     - 31 of 32
     - 12,542 to 21,511, mean 16,991
     - 60,193

The two comparators alone, with OUT held by a source and each biased by an
ideal 5 uA, found every point, but retried at least one gmin step in 39 of
80 runs (seeds 1 to 40, OUT at 0.9 and 1.17 V, typical), so each of those
costs about 1,000 iterations more than it needs. In the channel that is
inside the spread over seeds.

A found point took 32 to 59 s as built. The seconds depend on what else ran
on the machine at the time, so the iterations are the figure to compare.
With the comparator unchanged, there is no figure after a fix.

7. Count over seeds
===================

`make opseeds` counts the operating points that ngspice finds in both ranges
over mismatch seeds, with the sign-off solver options and the extracted
core: tools/op_seeds.py runs benches/op_seeds.spice (a bench without a row)
through `signoff sim ... op_seeds --corner C --samples 64` at each corner,
reads every run's log and prints the count for each corner and range, the
failed seeds, and any found point more than 50 mV from VREF or with a
discriminator up. The bench deselects the transient fallback. A log that
cannot be read stops the count (exit 2), and a failed point gives exit 1.
The target is not part of `make check`. With every core it takes about 35
minutes a corner on a loaded machine. OPSEEDS_FLAGS passes options, for
example "--corners typical --samples 4 -j 2" for a short try (4 of 4 found
in both ranges at typical, range B 19,066 to 20,020 iterations).

The counts of the whole run, 64 seeds at each corner, on the netlist that
landed (the extracted core as Magic writes it, the comparator, servo and
other blocks as in the last clean-clone run). Found points took 7,960 to
26,660 Newton iterations. The sign-off seeds, 1 to 10 in both ranges and 1
to 30 in range A, are all found.

.. list-table:: Operating points found, 64 seeds a corner
   :header-rows: 1

   * - Corner
     - Range A
     - Range B
   * - typical
     - 64 of 64
     - 58 of 64 (13, 18, 30, 40, 42, 58 failed)
   * - slow
     - 64 of 64
     - 63 of 64 (23 failed)
   * - fast
     - 64 of 64
     - 64 of 64

8. Not run
==========

Range A was not bisected, and the bisection ran at typical only. The checks
that follow a change to the comparator (comparator_block at three corners,
threshold, channel at slow) were not run, because it was not changed.

9. The VREF filter node held during the operating point, not kept
===================================================================

The counts above leave about one operating point in twenty unfound, on
seeds that move with every change to the netlist, because the kit draws
each device's mismatch in netlist order. The sign-off seeds are no
exception: after the compensation-plate hold and the merged fingers,
`make opseeds` with 10 seeds lost slow seed 6 in range B, and after a new
leakage servo slow seed 8 in range A, while the other 59 points of each run
were found.

The VREF filter node is one of the two nodes that the stepping drags through
the turning point, and its value is known: it sits behind 0.6 to 1.1 GOhm
and carries no DC current. Holding it at the pin's 0.9 V with
`.ic v(xdut.xpre.vrf)=0.9`, which ngspice applies while it finds a
transient's operating point, found slow seed 8 in range A where the free
point was not, and on slow seed 1 the held point put IN, PRE and OUT within
0.07 mV of the free one. In the whole run that followed, with the new servo,
the channel and recovery benches at slow and four of ten ratio samples at
slow lost their points all the same, so the hold was taken out again with
the netlist changes above. The landed netlist is the one whose sign-off
seeds converged in the last clean-clone run, and the repair of the
turning point in the drawn preamplifier is listed in signoff/pending.

10. The cause: the tail gate filter
===================================

Sections 2 to 4 looked at IN and the VREF filter node. Holding the shunt
conductance at fixed values (`.option gshunt`, range B, typical, seed 13,
landed netlist, one op each) and printing every node showed what takes the
preamplifier's gain away before that point: the tail's filtered gate line,
pbf, which hung on the PMOS reference diode through a 0.5 by 55 um triode
PMOS and carried a 5 pF MIM to VDD.

.. list-table:: Preamplifier nodes with the shunt held (V)
   :header-rows: 1

   * - gshunt (S)
     - 1e-7
     - 1e-8
     - 3e-9
     - 1.5e-9
     - 1.1e-9
     - 1.03e-9
     - 1e-9
   * - pbias
     - 1.824
     - 2.063
     - 2.094
     - 2.101
     - 2.103
     - 2.103
     - 2.103
   * - pbf
     - 0.056
     - 1.310
     - 1.933
     - 2.023
     - 2.046
     - 2.050
     - 2.052
   * - tail
     - 3.142
     - 3.173
     - 3.051
     - 2.935
     - 1.836
     - 1.177
     - 1.180
   * - fold1, fold2
     - 3.140
     - 3.172
     - 3.050
     - 2.934
     - 1.834
     - 1.174, 0.937
     - 0.776
   * - IN
     - 0.000
     - 0.002
     - 0.006
     - 0.013
     - 0.017
     - 0.019
     - 0.535
   * - VREF filter node
     - 0.045
     - 0.239
     - 0.398
     - 0.487
     - 0.524
     - 0.531
     - 0.535

The filter resistor is not the 1 MOhm its comment gave: a DC run of the
device alone gives 3.0 MOhm at typical, 6.3 at slow and 3.3 at fast. pbf
sank below pbias by about 5e7 V per siemens of shunt, 51 mV at 1e-9 S, as
a dozen shunted nodes (the line, the MIM's inner node, the gate nodes of
the six tail fingers) pulled on it. The tail, whose gm/ID is near 4, then
carried more than the 360 uA of the two folding sinks, so both folding
nodes rode up on the tail, both cascodes were off and OUTA hung at 1.1 V
with no gain. IN stayed near ground, held by the shunt. Where the tail
current fell back below the sinks' the loop came back with its full gain,
and Newton had to jump from IN near 0 to IN at the VREF filter node: that
jump is the turning point of section 2, and where it failed, the point was
lost.

Trials on the failing seeds, each a change to the landed netlist in an
op-only deck (sign-off options, fallback deselected, runs kept outside the
project):

.. list-table:: Failing seeds with the tail gate line changed
   :header-rows: 1

   * - Change
     - Seeds run
     - Found in both ranges
   * - ideal 100 kOhm beside the filter resistor (diagnostic)
     - typical 13, 18, 30, 40
     - 4 of 4
   * - ideal 1 MOhm, or 300 kOhm, beside it (diagnostic)
     - typical 13, 18, 30, 40
     - 4 of 4 each
   * - filter resistor 0.5 by 7 um (0.38 MOhm at typical, 0.78 at slow)
     - typical 13, 18, 30, 40, 42, 58; slow 6, 23
     - 7 of 8: slow seed 23 lost range A, with pbf 143 mV low and both
       folding nodes on the tail at 1e-8 S
   * - ideal 1.5 kOhm degeneration under the tail, 22.5 kOhm under the
       reference diode (diagnostic)
     - typical 13, 18, 30, 40
     - 0 of 4 (not studied further)
   * - filter taken out, tail gate on pbias
     - typical 1 to 18, 30, 40, 42, 58; slow 1 to 9, 23; fast 1 to 8
     - 37 of 37

A shorter filter resistor only moves the loss of gain to a larger shunt:
any resistance that the stepping can pull on lets the tail outgrow the
sinks somewhere on the way down. Without the filter the line is the diode's
own node, a few kilohms, and no point was lost. The found points also cost
less: 2,573 to 10,553 Newton iterations in range A and 4,326 to 16,645 in
range B, against 13,234 and 19,904 for the landed netlist's seed 1 at
typical. (The seeds in the last row draw other mismatch than the same
seeds in the rows above, because the netlist lost two devices.)

11. Fix
=======

The tail's gate now sits on the reference diode (circuits/preamp.spice,
tail gate), and the drawn core lost the filter's PMOS and its 5 pF MIM. The
filter had cut the bias core's share of the range B noise from 109 to
33 e- of about 434 e- at typical (noise note); the range B ENC limit is
1500 e-. The noise bench's figure on the new core is in the noise note.
The compensation plate's hold (timestep note, section 8) went in with the
same change.

12. Count over seeds on the new core
====================================

`make opseeds` (64 seeds a corner, both ranges) on the netlist that landed
with the fix: the core without the tail filter and with the plate hold,
extracted and with its fingers merged, and the 300 nA leakage servo in the
reset block. Every point was found, and none was off VREF by more than
50 mV or had a discriminator up.

.. list-table:: Operating points found, 64 seeds a corner, new core
   :header-rows: 1

   * - Corner
     - Range A (Newton iterations)
     - Range B (Newton iterations)
   * - typical
     - 64 of 64 (7,846 to 18,250)
     - 64 of 64 (9,522 to 16,181)
   * - slow
     - 64 of 64 (10,334 to 21,440)
     - 64 of 64 (10,163 to 19,816)
   * - fast
     - 64 of 64 (6,861 to 15,370)
     - 64 of 64 (8,307 to 13,551)

The whole count took 115 CPU-minutes (18 minutes on seven cores). The
servo's integrator and catch add failed gmin steps of their own: the same
core with the old servo found its points in 2,573 to 16,645 iterations
(section 10).

A trial with itl2 = 300 instead of 1000 (24 seeds a corner) cut the found
points to 2,664 to 8,116 iterations but lost slow seed 24 in range A, so
the option stayed at 1000 then. The count above ran before the reset's
gate buffer was resized (doc/notes/gate_buffer.rst), which draws the
mismatch anew; section 13 gives the counts on the netlist with the resized
buffer.

13. Where the stepping spends its iterations, and itl2
======================================================

A whole CI run on the netlist with the resized gate buffer took 179
CPU-minutes, and a timed run of single samples showed the operating point
as most of each channel run: 17 s of a 43 s threshold sample at typical,
20 s of each 23 s range of a ratio sample, 20 to 25 s of each 40 s range
of a recovery sample.

To see where the iterations go, one deck (typical, seed 1, range A,
without rshunt) ran the operating point with the shunt held at fixed
values, as in section 10, counted the Newton iterations of each point and
printed every node. Each point steps down from 1e-2 S on its own, so the
difference between two rows is the cost of the stretch between them.

.. list-table:: Newton iterations to reach each shunt, and what moved
   :header-rows: 1

   * - gshunt (S)
     - Iterations
     - Largest change from the row above
   * - 1e-7
     - 1,184
     -
   * - 1e-8
     - 2,560
     - both comparators' second-stage outputs, 0 to 3.3 V
   * - 3e-9
     - 5,821
     - the gain stage's first-stage node, 0.90 to 1.66 V
   * - 3e-11
     - 5,837
     - the servo mirror by 0.34 V and the VREF filter node by 0.27 V
   * - 1e-11
     - 11,951
     - the servo integrator sint, 0 to 2.66 V, and the sink's source
       node, 1.4 to 3.3 V
   * - 1e-12
     - 15,987
     - sint and the sink mirror, by 0.07 V
   * - 1e-14
     - 15,997
     - under 10 mV

Two thirds of the cost is the servo: its input pair runs on about 40 pA a
side, so a shunt of a few 1e-11 S on its mirror nodes carries as much as
the pair, and the integrator has no gain until the shunt falls below
that; then sint jumps from VSS to its working level, and the steps about
the jump are the ones that take hundreds of iterations each. The
comparators and the gain stage add the rest. A larger servo current would
move the jump to a larger shunt but also raise the servo's
transconductance, which F1 of the design review holds under 1/R; it is
not tried here.

ngspice's dynamic gmin stepping widens its step after one that took under
a quarter of itl2 and narrows it after one that took over three quarters,
and gives a step up to itl2 iterations before it calls it failed. With a
smaller itl2 a step that is going badly is cut short and retried narrower
sooner. `make opseeds` (64 seeds a corner, both ranges) on the netlist
with the resized buffer, with itl2 changed in the [spice] options of
signoff/docafe.toml and nothing else:

.. list-table:: Operating points found with each itl2
   :header-rows: 1

   * - itl2
     - Found
     - Newton iterations (mean)
     - CPU time of the count
   * - 1000 (seeds 1 to 16 only)
     - 96 of 96
     - 7,764 to 20,059 (12,427)
     - 20 minutes
   * - 500
     - 384 of 384
     - 3,460 to 13,170 (6,762; 6,705 on seeds 1 to 16)
     - 47 minutes
   * - 400
     - 384 of 384
     - 2,860 to 10,495 (5,677; 5,630 on seeds 1 to 16)
     - 41 minutes
   * - 200
     - 358 of 384: lost typical 58 in range A, typical 22 and 27 in
       range B, 11 slow seeds in range A and 12 in range B
     - 1,658 to 17,731 on the points found
     - 35 minutes

A lost point at itl2 = 200 cost 17,800 to 19,500 iterations before it
failed, as the steps narrow to nothing, so a fast first try with a slower
second one would not pay. No found point was off VREF by more than 50 mV
or had a discriminator up, and the points that both settings found agree
within a microvolt or so (typical seed 1 with 500 and with 1000: IN
1.1049 mV off VREF in range A with both, 1.1069 and 1.1072 mV in range B;
OUT in range B 0.5749 and 0.5747 mV off). The [spice] options of both sign-off
configurations now set itl2 = 500, one step above the lowest setting that
found every point; the drawn core's ratio bench gave the same 9.70 to
9.76 with it in 11.0 minutes of run time, against 19.9.
