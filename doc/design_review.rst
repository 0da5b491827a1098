=============================
Docafe design review findings
=============================

1. Findings of the plan review (R1 to R8)
=========================================

The plan was reviewed before any circuit existed. The table keeps each
finding, what the design does about it and the run that covers it, with the
figure that run printed. Figures are from the schematic netlists; "whole run"
is `signoff run signoff/docafe.toml` (see README), "single run" is one bench
at one corner without mismatch (tools/run_deck.sh).

.. list-table::
   :header-rows: 1
   :widths: 5 30 11 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - R1
     - The folded cascode loaded by the shaper's R1 loses loop gain in range B,
       so the range B peak falls and the gain ratio drops below 9.5.
     - Breaks gain_ratio
     - NMOS source follower drives PRE inside the loop (preamp.spice).
     - preamp_loop (open_loop_db with the shaper as load): 73.6 to 74.9 dB
       over corners. ratio: 9.50 to 9.65 over corners and samples, met with
       no margin at fast.
   * - R2
     - 1 nA through the range B reset lifts the range B baseline by about
       95 mV, so no fixed decision holds for a 30 fC event.
     - Breaks main rows
     - Leakage servo (reset.spice); the channel's range B event is 20 fC and
       VTH_LO is VREF + 154 mV.
     - channel prints baseline_b_mv: -0.3 to -1.9 mV over corners, and
       counts no decision error at any corner (main_typical and main_corners).
   * - R3
     - One gate bias cannot give both ranges the same decay constant when
       the leakage is shared by 2 or 20 units.
     - Breaks gain_ratio
     - The servo removes the leakage, so every unit works at Vds = 0.
     - reset_block, single runs with sign-off's solver options
       (`signoff sim ... reset_block --corner C`): at 1 nA the two ranges'
       decay constants are 1.6 % apart at slow (24.5 and 24.9 us), 2.8 % at
       typical (11.4 and 11.7 us) and 3.9 % at fast (5.36 and 5.57 us), over
       the 3 % at fast; already 3.7 % at 0 nA there, so the leakage is not
       the cause. The range B constant is the longer one, as a fixed stray
       from IN to PRE added to its 0.2 pF would make it (review case S2).
       It was 9.2 % at typical before the servo pair's wells left its tail
       (doc/notes/gain_ratio.rst). Listed in pending (review_r3).
   * - R4
     - At 2.7 V with low-corner MIM the range B full scale needs OUT near
       2.5 V; fast-and-hot bias currents double a Vdsat.
     - Risk at the crossings
     - Servo removes the baseline term; gain stage linear to VDD - 0.2 V.
     - Crossing runs of transfer and recovery: not run yet (pending:
       crossings).
   * - R5
     - A 1 us nominal peaking time leaves a 3 % tail at 10 us at the slow
       corner.
     - Breaks recovery rows
     - Nominal time constants 0.75 us by the rhigh sheet value (0.81 and
       0.84 us with the unit resistance simulated, 177.6 kOhm).
     - recovery, searching 10 to 300 us after the pulse: residual_a 0.010 to
       0.16 %, residual_b 0.18 to 0.40 % over corners, against 1 %.
   * - R6
     - At a 70 dB floor and fast-corner peaking the ratio errors add to 5.2 %.
     - Risk to gain_ratio
     - 80 dB target, range A compensation switched in, budget at fast.
     - preamp_loop at every corner: 73.6 to 74.9 dB, below the 80 dB target
       (the row's floor of 70 dB is met); ratio with samples at every corner:
       9.50 at fast, at its limit. A longer cascode gave 81 dB but left the
       operating point to ngspice's transient fallback (doc/notes/gain_ratio.rst).
   * - R7
     - Bisection needs about 20 transients a threshold sample.
     - Risk to CI time
     - Secant search from the sample's own gain, at most seven transients a
       sample for both comparators, steps capped until bracketed.
     - The spec check's time in the sign-off log: 1539 s for all 148 runs,
       90 of them threshold samples, with 7 ns transient steps (1081 s with
       20 ns steps in the run before).
   * - R8
     - Unused reset units tied to VREF and a MOhm VREF filter add 330 and
       620 e-.
     - Risk to enc_b_typical
     - Unused units off with gates at VDD. The VREF pseudo-resistor filter
       is not built (doc/notes/operating_point.rst).
     - noise, range B contributions at typical, 27 C (single run, e- rms):
       detector 96, input pair 292, folded-cascode sinks 183, range B reset
       units 94, unused reset units 1.2, servo sink 91, cancellation units 21,
       bias core 507, the bench's 1 kOhm VREF source 261, rest 352; total
       772. The unused units are harmless as planned. Two contributions the
       plan did not list dominate: the bias core's current noise and the
       VREF source resistance, which the missing VREF filter would remove.

2. Cases from the second review (S1 to S4)
==========================================

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 45

   * - Case
     - Failing case
     - Severity
     - Status
   * - S1
     - Range B recovery depends on two Mf units matching 50 Mz units, and
       the recovery rows carry no mismatch samples.
     - Breaks recovery_b on real parts
     - Not run. The unit groups are one kit device each with m= (the
       operating point needs it, doc/notes/operating_point.rst), so a group
       is one mismatch draw and a sampled recovery row would not show the
       case as planned. Listed in pending (review_s1).
   * - S2
     - A few fF from IN to PRE lower the gain ratio, and the extracted core
       is never held to it.
     - Breaks gain_ratio after layout
     - Partly fixed: the servo pair's wells moved to VDD and the reset gate
       line is decoupled, which took the ratio from 8.9 to 9.5 to 9.65
       (doc/notes/gain_ratio.rst). The stray budget and the ratio run with
       the extracted core come with the layout. Listed in pending
       (review_s2).
   * - S3
     - An offset between IN and PRE leaves the baseline wrong long after a
       change to range B.
     - Breaks main rows with offsets
     - Not run: the range change in both directions with offsets and VTH_LO
       at VREF + 50 mV needs a bench of its own, and the blanking it sets
       belongs to the event logic, whose pending entry carries the rule.
       Listed in pending (review_s3).
   * - S4
     - The servo's undershoot after a full-scale pulse is missing from the
       recovery budget.
     - Risk to recovery rows
     - Partly handled: the recovery bench searches from 10 us to 300 us after
       each pulse, so an undershoot in that window counts (residual_b at most
       0.41 %). The servo crossover is not measured, and preamp_loop does not
       measure the servo loop. Listed in pending (review_s4).
