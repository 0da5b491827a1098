==============================================
Transients stopped where a comparator switched
==============================================

1. Symptom
==========

In a whole clean-clone run, 10 of about 550 event transients stopped with
"timestep too small ... trouble with node vref": 9 threshold samples (three
at each corner, in the first to the fifth pass) and ratio sample 5 at
typical. Sign-off voids such a run, so gain_ratio, threshold_lo and
threshold_hi had no figure, and the run ended SIGNOFF FAIL. The same
stop had voided the threshold rows of the first channel (review D3).

2. What was found
=================

Each stop falls where a comparator switches: 1.3 to 1.9 us after the
threshold bench's events at 2 and 14 us, near the peak of OUT, and 3.3 us
after the ratio bench's 100 fC event, where OUT falls back through VTH_LO.
Run by hand from the sign-off folder, ratio sample 5 stopped at the same
time, 8.28872 us, on every try:

.. list-table::
   :header-rows: 1

   * - Change to that run
     - Result
   * - none
     - stops at 8.28872 us
   * - an op analysis before the transient, as the benches had before
     - stops at 8.28872 us
   * - itl4 = 100 (ten times the Newton iterations a time point)
     - stops at 8.28872 us
   * - VTH_LO at 3 V, so that the low comparator never switches
     - runs through
   * - reltol = 1e-4
     - runs through
   * - 5 fF on the comparator's hysteresis node
     - runs through, but a threshold sample that had run through now
       stopped (fast sample 2)
   * - the bench's VREF source through 100 Ohm instead of 1 kOhm
     - runs through

The stop is a convergence failure at one state, not a stiff stretch: more
Newton iterations do not help, and small changes anywhere move it. No
device was found whose model breaks there; the node named is the pin that
every block shares, driven by the benches through 1 kOhm alone.

3. Attempts on the ten stopped transients
=========================================

Each setting was run on the nine threshold samples and ratio sample 5, from
their sign-off folders with their seeds:

.. list-table::
   :header-rows: 1

   * - Setting
     - Stopped of ten
     - Left out because
   * - reltol = 1e-4 in the sign-off options
     - 0
     - in the next whole run, 7 other runs (ratio, noise, recovery) stopped
       at their first time step with the same message; that run was ended
   * - gmin = 1e-12 (the ngspice default)
     - 1 (typical sample 2, pass 4)
     -
   * - abstol = 1e-12 (the ngspice default)
     - 1 (slow sample 8, pass 1)
     -
   * - 100 pF from the VREF pin to ground in the benches
     - 0
     - kept, but in the next whole run 6 other runs stopped the same way
       (threshold fast samples 7, 15, 20 and 27, slow sample 21, recovery
4. Cause
========

Four findings, each from a run named here:

- The stopped solution is not finite. With ngspice's debug output on
  (``set ngdebug``), the stopped threshold run (typical sample 5, pass 2,
  rerun alone from its sign-off folder) and the comparator runs below print
  "non-convergence, node ... is nan" for the first node of the list that no
  source fixes: that is why the node named is always VREF in the channel
  benches (and the bias pin in a comparator alone).
- ngspice does not recover from one such solution. Read in its source
  (dctran.c, niiter.c): after a time point fails, the next try starts from
  the failed Newton iterate, not from the last accepted point, and each
  time point gets at least 100 Newton iterations whatever itl4 says. One
  non-finite iterate therefore fails every later try down to 1e-20 s, which
  is what the logs show, and itl4 = 100 changed nothing.
- The kit's device models return non-finite values only far outside the
  supply: op sweeps of one device (outside the project) gave finite
  currents for the hv MOS up to 1e4 V on a junction and none at 3e4 V, and
  for rhigh up to 1e7 V and none at 1e8 V. A Newton iterate of that size
  needs a node that one step can move almost freely.
- The comparator alone stops the same way. A run of 200 shaped pulses
  (CR-RC, 0.8 us) through the two comparators of the channel (thresholds at
  154 mV and 80 mV above the baseline, a third of the pulses within 2 %
  of the first), 2 ms with steps of at most 50 ns, at typical, fast and
  slow with 24 mismatch seeds each (decks kept outside the project),
  stopped in 28 of 72 runs, most 0.3 us or 2.2 to 2.5 us into a pulse, where an
  output switches. With the hysteresis sink off it stopped in none of 24.

The hysteresis loop closes through the output inverters, whose edges take
about 1 ns, so a time step of 10 to 50 ns that spans a decision has to
find, in one Newton solve, the state in which the sink has moved to the
other summing node. While both switches are off, the node between them and
the sink has about 1 fF and no other path. Trials on the comparator alone,
each over 24 runs unless marked:

.. list-table::
   :header-rows: 1

   * - Change to the comparator
     - Runs stopped
   * - none (72 runs)
     - 28
   * - sink off (no hysteresis)
     - 0
   * - 5 fF or 50 fF on the sink node
     - 5, 2
   * - 50 fF on the second stage or on the first inverter's output
     - 3, 6
   * - switches 2 by 1 um instead of 0.5 by 0.45 um
     - 4
   * - sink as an ideal current source
     - 14
   * - one switch gate at a fixed bias
     - 5
   * - switch gates driven by current-starved inverters, 50 fF (72 runs)
     - 49
   * - switch gates through 10 MOhm and 50 fF (72 runs)
     - 0
   * - switch gates through 0.5 or 2 MOhm and 50 fF
     - 0, 2
   * - as built: 1 MOhm rhigh and 200 fF MIM (72 runs)
     - 1

Two trials on the whole channel, before this was found, did not help: the
threshold bench with steps of at most 10 ns instead of 50 ns stopped in 0,
0 and 3 of 30 runs at fast, slow and typical, and ngspice's cshunt = 1e-15
(1 fF on every node) in 3 of 30 at typical.

5. Fix
======

The hysteresis switches' gates follow the outputs through 1 MOhm of rhigh
and 200 fF of MIM (circuits/comparator.spice), so the sink changes sides
about 0.2 us after a decision, over many time steps, and no single step
holds the whole loop. The decision itself, its delay and the hysteresis are
those of before: comparator_block at typical gave hysteresis 3.36 mV
(3.32 before), 5.16 mV at the upper threshold (5.11) and delay 54.0 ns
(53.5). Hysteresis that engages 0.2 us after the decision is still far
inside the shaped pulse (peaking time 0.44 to 1.2 us) and its noise
(0.2 mV rms at OUT against 3 mV of hysteresis).

On the whole channel, the threshold bench through sign-off's sim command
on the extracted core, 30 samples at each corner, went through in 90 of 90
runs: threshold_lo within -1.99 to 3.68 fC and threshold_hi within -1.48 to
4.62 fC (mean +-3 sigma of each corner). The channel start-up bench, rerun
from the last whole run's folders with the new comparator, went through at
the three corners with the same figures (range A 24.7, 36.7 and 42.4 ms at
slow, typical and fast). The whole run's figures are in the README.

The 100 pF at the benches' VREF pin stays: it is how the pin is driven on
a board, and it did no harm.

output stage.

6. The channel start-up bench
=============================

The power-up transient stopped the same way at slow in its first runs, at
41 us, and has carried reltol = 1e-4 in its deck since. With that setting
and the 1 kOhm pin alone it still stopped at 4.5 ms at slow on the
schematic netlists (tools/run_deck.sh), while the run on the extracted core,
which sign-off makes, went through. With the 100 pF on the pin the
schematic run at slow went through and the one at typical stopped at
1.4 ms. This bench therefore keeps the pin without the capacitor, as in the
whole run where it passed at every corner on the extracted core; it is the
bench most exposed to the stop.

With the comparator's lagged hysteresis (section 5), the bench was rerun
from the last whole run's folders without reltol = 1e-4: at slow and
typical it stopped at 16.6 and 14.9 us, during the supply ramp, so that
stop has another cause, and the setting stays in the deck.

7. The operating point of supply_step at slow
=============================================

In the whole run after the fix (section 5), every transient went through,
but the supply_step bench at slow, which holds two channels in one deck,
found no operating point: dynamic and true gmin stepping and source
stepping failed, and range B's channel ended as nan. The run before, with
the comparator driving its switches directly, had found it. Rerun alone
from that folder (op only), it failed again with gmin = 1e-12, with
reltol = 1e-4, with source stepping only, with the two rhigh resistors at
100 kOhm and with them twice as wide; with the old comparator it went
through, and with an ideal 1 MOhm resistor in place of each rhigh as well.
The kit's rhigh model warns, during that stepping, that the shaper's
resistors' internal nodes exceed its vmax about a thousand times each.

Two more trials on the same op-only deck: a transmission gate that is
always on (NMOS 0.45 by 20 um, PMOS 0.45 by 5 um, 0.12 to 0.8 MOhm) in
place of each rhigh failed the same way, so the element of the lag is not
the cause; the deck with range B's channel alone went through with the
comparator as built. The stepping fails on the pair of channels, which
share nothing but the supply and the bench's sources, so the bench was
changed rather than the comparator:

Fix: supply_step holds one channel and runs it in range A, then in range B
(alterparam and reset, as the recovery bench does); RANGE_B high follows
the stepped supply as before. The transient's first point is still each
range's operating point and is checked on the slow nodes. Rerun at the
three corners from the last whole run's folders (extracted core): every
operating point found by dynamic gmin stepping, 0 false pulses, and
baseline excursion in range A 4.1, 4.6 and 5.3 mV, in range B 19.4, 25.4
and 33.8 mV at slow, typical and fast; typical and fast are the two-channel
deck's figures to three digits.

8. The channel start-up run at fast
===================================

Symptom: the channel start-up bench at fast took 15 minutes on the
extracted core, against 3 at typical and 2 at slow, and ran alone for the
last 12 minutes of the whole check. Range A took 36 s of it; range B kept
24,055 time points against 5,000 to 6,400 at the other corners, with about
30 Newton iterations a point while SETTLE was high (0 to 15 ms).

Cause: in range B the compensation capacitor's bottom plate COMP hangs on
the open switch alone. During the supply ramp it followed OUTA up to 2 V,
and at fast it then ran down at 20 mV/ms on the switch's leakage, a
saturated subthreshold current that gives the node no conductance for
Newton to work with. Trials over the first 6 ms of range B at fast
(single runs kept outside the project, ngspice's own counts):

.. list-table::
   :header-rows: 1

   * - Change
     - Time points
     - Newton iterations
     - Seconds
   * - none
     - 9,670
     - 218,664
     - 266
   * - SETTLE held low throughout (not the bench's case)
     - 2,708
     - 10,432
     - 28
   * - default reltol instead of 1e-4
     - 3,693
     - 77,413
     - 107
   * - 100 pF on the VREF pin
     - 6,362
     - 127,139
     - 167
   * - both comparators taken out
     - 4,635
     - 100,144
     - 103
   * - COMP to VSS through 1 GOhm, 10 GOhm (ideal)
     - 4,232, 2,935
     - 65,381, 25,890
     - 92, 45
   * - COMP to VREF through a pseudo-resistor biased from the VREF filter
     - 3,023
     - 27,878
     - 47
   * - COMP held at VSS while SETTLE is high (trial below)
     - 3,855
     - 55,496
     - 75

The whole bench at the three corners with the 100 pF on the pin was not
faster at fast (range B 828 s) and, with the default reltol as well, it
stopped at 17 us at slow and 64 us at typical; both stay as they were.

Trial (reverted): a second switch, the same 10 by 0.45 um NMOS, held COMP
at VSS while SETTLE was high, drawn at the end of the core's lower row. The
4 pF was then in both ranges while no event counts, and COMP left SETTLE at
VSS in either range, so a later change to range A would move no charge onto
OUTA. A pseudo-resistor from COMP to VREF ran as fast in the trial above,
but it would leave COMP at VREF in range B, and the next change to range A
would then pull OUTA down at once, by about 0.8 V as estimated from 4 pF
sharing its charge with the 0.4 pF on OUTA (not simulated). On the
re-extracted core the start-up bench went through at the three corners
with the figures of before to 0.1 % (range A 24.71, 36.70 and 42.35 ms,
range B 17.92, 16.92 and 17.41 ms at slow, typical and fast), and the run
at fast took 4 minutes (range B 8,249 time points). drawn_gain_ratio gave
9.666 to 9.764 with DRC and LVS passing. The channel bench at typical, which
changes to range B with SETTLE high for 40 us, gave 0 decision errors; after
SETTLE's fall OUT moved -26.8 to +58.9 mV about VREF against -35.2 to +52.8
mV without the switch, and the range B event peaked at 662.2 mV against
661.8 mV.

The whole run on a clean clone with the switch took 37.7 minutes, but the
ratio and recovery benches at typical sample 5 found no operating point in
range B: dynamic gmin stepping stalled at 1.06e-9 S, true gmin and source
stepping failed, and the transient's own fallback stopped with 'timestep too
small'. The switch is off at that point and is not the cause in any direct
way: op-only decks of range B at typical (single runs kept outside the
project) show that the gmin stepping of this channel fails on a few
mismatch seeds whatever is changed, and on other seeds each time:

.. list-table::
   :header-rows: 1

   * - Netlist (range B, typical, op only)
     - Seeds whose gmin stepping failed
   * - without the switch (as built), seeds 1 to 16
     - 13
   * - with the switch, seeds 1 to 32
     - 5, 16, 19, 31
   * - with the switch and .nodeset of OUT at 0.9 V, seeds 1 to 32
     - 26, 30 (and slow seed 8 of 1 to 10)
   * - with the switch, gminfactor = 2, seeds 1 to 16
     - 8, 13
   * - with the switch, both comparators without their hysteresis switches, seeds 1 to 32
     - 3, 8, 17, 30
   * - with the switch, both comparators without their cross pair, seeds 1 to 32
     - 27, 29, 30
   * - with the switch, VTH_LO and VTH_HI at VDD, seeds 1 to 32
     - 23, 30
   * - with the switch, both comparators taken out, seeds 1 to 32
     - none

The sign-off samples are seeds 1 to 10, and the benches' transient falls
back on ngspice's own short transient when the stepping fails, which
sometimes finds the point and sometimes stops. The comparators take part
(none of 32 failed without them), but no single part of them does, and the
comparators alone, with OUT fixed at 0.89 V or at their thresholds, found
every point. With the switch in, typical sample 5 is lost; without it, the
ten seeds of each corner went through in the whole runs before and after
the trial. The switch is therefore not in the circuit. Instead the start-up
bench runs each range as a run of its own (the row's at = {range_select =
[0, 1]} in signoff/docafe.toml) and its row comes first among the project's
rows: in the whole run after, range B at fast ran from minute 25.8 to 41.9
(16 minutes, about 7 of them beside other runs) and ended the spec check,
whose other runs had ended at 33.2. Left open then: COMP floated in range
B and rose with OUTA at a power-up in range B, and the channel's operating
point in range B is found by gmin stepping on about nine seeds in ten.

Fix: a pseudo-resistor now holds COMP at VSS in both ranges (the plate
hold in circuits/preamp.spice). Two NMOS in series, MHR (0.5 by 8 um) on
COMP and MHS (0.5 by 120 um) on VSS, share a gate line set by the replica
MHQ (100 by 4 um, 6,400 times their W/L), which carries 0.22 uA from MHP, a
0.5 by 10 um PMOS on the preamp's bias mirror. In weak inversion the pair
conducts at zero bias its saturation current over Ut, about 1 GOhm. The
replica carries tenths of a microampere so that its gate line stays up
while gmin is stepped, as the VREF filter's must (operating-point note,
section 2). The table gives the hold from DC runs of the bias cell, the
mirror, the replica and the hold at the sign-off corners (decks kept
outside the project).

.. list-table::
   :header-rows: 1

   * - Corner
     - Replica current
     - Saturation current
     - Hold
   * - typical
     - 0.22 uA
     - 29 pA
     - 0.92 GOhm
   * - slow
     - 0.11 uA
     - 11 pA
     - 1.82 GOhm
   * - fast
     - 0.47 uA
     - 74 pA
     - 0.45 GOhm

The replica follows the preamp's bias current, which spreads by 4.5 over
the corners, so the hold spreads by 4. With the 4 pF its corner lies
between 22 and 88 Hz, five decades below the loop's crossover. Drawn first
as one 0.5 by 128 um device, the hold cost range B 1.8 % of its crossover
on the schematic at typical (8.92 to 8.77 MHz): the models are
quasi-static and put 10.6 fF of the long channel on COMP. The 8 um piece
on COMP, whose 56 MOhm parts it from the rest at loop frequencies, leaves
the extra wiring on COMP (about 8 fF, layout note) as the only load. The
table gives preamp_loop on the extracted core before and after the hold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossover A (MHz)
     - Crossover B (MHz)
     - Margin A (deg)
     - Margin B (deg)
     - Open loop B (dB)
   * - typical
     - 9.452, 9.440
     - 7.741, 7.661
     - 71.50, 71.52
     - 75.20, 75.39
     - 87.741, 87.749
   * - slow
     - 5.922, 5.915
     - 4.963, 4.916
     - 74.38, 74.40
     - 78.02, 78.17
     - 87.977, 87.971
   * - fast
     - 16.235, 16.211
     - 12.875, 12.723
     - 67.55, 67.58
     - 71.23, 71.50
     - 84.800, 84.800

Range A's open-loop gain and the servo loop (crossover 85 to 99 Hz,
margin 87 to 89 degrees) did not move.

The channel start-up bench in range B at fast, as sign-off writes it with
`rusage all` added, on the extracted core before and after the hold, both
on a machine whose eight cores were busy throughout:

.. list-table::
   :header-rows: 1

   * - Core
     - Time points (rejected)
     - Newton iterations
     - Seconds
     - settle_ms
   * - before
     - 24,055 (7,613)
     - 802,968
     - 2,298
     - 17.398
   * - with the hold
     - 8,708 (2,174)
     - 208,095
     - 551
     - 17.403

The same deck at slow and the range A decks (with the hold) gave the
figures below. settle_ms stays within 0.1 ms of the last whole run's.

.. list-table::
   :header-rows: 1

   * - Run
     - settle_ms
     - Time points
     - Seconds
   * - range A, slow
     - 24.638
     - 6,191
     - 71
   * - range A, fast
     - 42.333
     - 6,048
     - 69
   * - range B, slow
     - 17.914
     - 5,278
     - 171

COMP still follows OUTA up to 3.1 V in the supply ramp. The hold lets it
down at its saturation current alone, but it conducts freely once COMP is
pulled below VSS, so a dip of OUTA during the start-up leaves the plate
charged higher. At fast COMP was at 1.10 V at 15 ms and 0.58 V at 30 ms
(1.38 and 1.10 V before), falling at 35 mV/ms, so it reaches VSS about
45 ms after the ramp. At slow it was at 1.76 V at 15 ms and 1.73 V at 30 ms
and falls at 2.4 mV/ms, which takes about 0.7 s. In the operating point
COMP sits at VSS, so a change from range B to range A moves no charge;
within that time after a power-up in range B it still moves up to 4 pF
times COMP's voltage onto OUTA.

Operating point: op-only decks of the whole channel in range B (sign-off
options, optran's fallback deselected, extracted core, single runs kept
outside the project) found every point by dynamic gmin stepping with the
hold at slow and fast, seeds 1 to 10, but not every one at typical:

.. list-table::
   :header-rows: 1

   * - Netlist (range B, op only)
     - Seeds whose gmin stepping failed
   * - with the hold, slow and fast, seeds 1 to 10
     - none
   * - with the hold, typical, seeds 1 to 32
     - 2, 22, 25, 29
   * - without the hold, typical, seeds 1 to 32
     - 13, 18, 30
   * - with the hold as one 128 um device, seeds 1 to 10 at fast and
       typical, 1 to 6 at slow
     - slow 3

The hold leaves the rate of failed seeds about where it was (4 and 3 of
32), but on other seeds. At typical seed 2 the stepping stalled at gmin =
1.08e-9 S, near the 1.06e-9 S at which the trial's sample 5 had stalled.
With the hold's gates tied to VSS in the same netlist, which keeps every
device's mismatch draw, seed 2 found its point, and so did the same netlist
with an ideal 1 GOhm in place of the hold (a trial only) and the same
netlist with the hold's devices listed last in the core, which draws the
mismatch anew. An extra 1 TOhm from COMP to VSS beside the hold changed
nothing: seed 2 still failed. The debug output of the stepping
(`set ngdebug`) shows non-finite iterates on this seed with and without the
hold, as in section 4. Every extraction lists the devices in another order, and
each device's mismatch is a random draw made as the netlist is read, so a
seed is another sample on each new core. At DC the hold carries no
current, as COMP, hold_mid and VSS sit at one potential and its gate line
draws nothing, so it changes the stepping only through the matrix that
ngspice factors.

That left typical seed 2 without an operating point in range B on that
core, and the ratio bench through sign-off's sim command at typical lost
its sample 2 in range B as well (gmin and source stepping and the transient
fallback failed, 'timestep too small'), so the hold waited. The turning
point behind those losses was the tail's filtered gate line, not the hold
(operating-point note, sections 10 and 11). The hold went into the core
together with the removal of that filter, and the figures of the whole run
on that core are in the README.

On the core without the tail filter and with the hold (before the new
servo went in), `signoff sim signoff/docafe.toml channel_startup --corner
fast` took 22.9 minutes of wall time for the range B run, on a machine
whose eight cores were busy with other runs, and 36 seconds for range A;
settle_ms was 17.388 and 42.332 ms. A first 2 ms of the range B run
(power-up and the first swing of OUTA) took 2,669 time points, 716 of them
rejected, and 32,331 Newton iterations. As the run's wall time depends on
the machine's load and is close to sign-off's 30-minute default, the bench
allows 60 minutes (minutes = 60 in signoff/docafe.toml); why the range B
start-up at fast needs so many more steps than range A is not found. In the
clean-clone run with the present servo, the 4 by 4 um gate buffer and
itl2 = 500 the range B run at fast took 5.8 minutes and range A 16 seconds.
