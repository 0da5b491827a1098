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
       over corners in the first channel, 84.8 to 88.4 dB now, crossings
       included (D2). ratio over corners and samples: 9.50 to 9.65 then,
       9.96 to 10.17 on the schematic now; drawn_gain_ratio on the extracted
       core 9.69 to 9.77.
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
       (doc/notes/gain_ratio.rst). With the D2 fix (85 to 88 dB, IN-to-PRE
       stray cut to 2.4 to 2.8 fF) and the doubled decay constant (D1), the
       single runs at the four crossings gave 0.50 to 2.2 %, the widest at
       fast and hot with 2.7 V (doc/notes/crossings.rst); reset_block at the
       locked corners prints tau_spread_1na_pct (README).
   * - R4
     - At 2.7 V with low-corner MIM the range B full scale needs OUT near
       2.5 V; fast-and-hot bias currents double a Vdsat.
     - Risk at the crossings
     - Servo removes the baseline term; gain stage linear to VDD - 0.2 V.
     - Crossing runs of every block's shortest bench at four crossings
       (doc/notes/crossings.rst): transfer INL 0.25 to 0.81 %, gain 3.10 to
       3.94 mV/fC, recovery at most 0.70 %, every block working. The
       channel's fixed thresholds miss one decision at fast MOS with
       worst-case passives (gain 3.10 mV/fC against the 3.117 that the
       341.3 fC event needs); listed in pending (crossings).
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
     - preamp_loop at every corner: 73.6 to 74.9 dB in the first channel;
       84.8 to 88.4 dB now over corners and crossings, above the 80 dB
       target, with the operating point reached by gmin stepping (D2, D5).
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
     - Unused units off, gates parked on VREF (range_switch.rst, section 4).
       The VREF pseudo-resistor filter is built (D6).
     - noise, range B contributions at typical, 27 C (single run, e- rms):
       detector 96, input pair 292, folded-cascode sinks 183, range B reset
       units 94, unused reset units 1.2, servo sink 91, cancellation units 21,
       bias core 507, the bench's 1 kOhm VREF source 261, rest 352; total
       772. The unused units are harmless as planned. Two contributions the
       plan did not list dominate: the bias core's current noise and the
       VREF source resistance. With the VREF filter and the filtered tail
       gate (D6) the same bench gives 416 e- in all, bias core 31 e-, VREF
       pin 50 e-, unused units 0.5 e-.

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
     - Run (D4). The kit's hv MOS subcircuits divide the sigma of delvto and
       factuo by sqrt(m w l), so a group written with m= is one draw with the
       sigma of the group's total current, which is what the case needs. The
       rows recovery_a_samples and recovery_b_samples hold 10 samples at
       every corner; units of 1.2 by 48 um (57.6 um2, P4) brought the worst
       slow sample from 1.21 % to 0.74 % (single runs of the 10 slow
       samples; the whole run's figures are in the README).
   * - S2
     - A few fF from IN to PRE lower the gain ratio, and the extracted core
       is never held to it.
     - Breaks gain_ratio after layout
     - Fixed (D2). preamp_block prints the stray that each range's effective
       feedback capacitance implies: 2.4 to 2.8 fF on the schematic over
       corners and crossings. The drawn core adds 0.73 fF from IN to PRE
       and nothing measurable from IN to the folded-cascode output
       (doc/notes/layout.rst). drawn_gain_ratio on the extracted core:
       9.69 to 9.77 over corners and 30 samples; gain_ratio in docafe.toml
       runs on the extracted core as well.
   * - S3
     - An offset between IN and PRE leaves the baseline wrong long after a
       change to range B.
     - Breaks main rows with offsets
     - Not run as a bench of its own. The channel bench changes range after
       PRE has recovered and prints baseline_b_mv (-8 to -15 mV at the
       crossings, against VTH_LO at VREF + 154 mV); a change made 60 us
       after a 341 fC event at slow saturated the preamplifier for
       milliseconds (range_switch.rst, section 4). The rule that RANGE_B
       changes only when the channel is idle, and the blanking after it,
       belong to the event logic. Listed in pending (review_s3).
   * - S4
     - The servo's undershoot after a full-scale pulse is missing from the
       recovery budget.
     - Risk to recovery rows
     - Fixed (D8). The recovery bench searches 10 us to 300 us after each
       pulse, so an undershoot counts; preamp_loop prints the servo loop's
       crossover and margin in range B, and its pm_deg is the worst of the
       three loops. Servo crossover 81 to 106 Hz and margin 87 to 89 degrees
       at the four crossings (doc/notes/crossings.rst).

3. Findings on the first channel (D1 to D8)
===========================================

The review of the first channel reran its benches and a clean-clone CI.
Figures in the last column are from single runs on the schematic
(tools/run_deck.sh, one corner, no mismatch) unless they name the whole run
or the extracted core; the README's table holds the whole run's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it printed
   * - D1
     - Linearity at slow: 1.27 % FS; range A compresses in the first 100 ns
       and the reset units' wells on PRE are forward-biased by a full-scale
       step, which lowers their threshold.
     - Breaks linearity
     - Wells of every reset, cancellation and replica unit on the VREF pin,
       range A gates parked on VREF in range B, and the decay constant
       doubled (replica current halved to 1.25 nA), since a weak-inversion
       unit saturates and the resulting expansion grows with peaking time
       over decay constant (doc/notes/linearity.rst, section 5).
     - transfer inl_pct: 0.25 % at slow, 0.49 % at typical, 0.86 % at fast
       on the schematic; 0.83 % at fast on the extracted core; 0.25 to
       0.81 % at the crossings.
   * - D2
     - Gain ratio 9.50 at fast sample 7, with 73.6 to 74.9 dB of open-loop
       gain and about 10 fF from IN to PRE.
     - Breaks gain_ratio after layout
     - Cascodes re-sized for headroom at 2.7 V (the fast, hot, low-supply
       crossing had 62 dB), IN-to-PRE stray cut: clamps between IN and PRE
       removed, wells off PRE (D1), estimated wire loads replaced by the
       drawn core's extraction.
     - preamp_loop: 84.8 to 88.4 dB. preamp_block stray_ff 2.4 to 2.8 fF
       (budget 3). ratio 9.96 to 10.17 on the schematic over corners and
       samples; drawn_gain_ratio 9.69 to 9.77 on the extracted core.
   * - D3
     - The threshold rows had no figure: fast sample 5 stopped with
       'timestep too small' on VREF, and sign-off voids a run with any
       ngspice error.
     - Breaks both threshold rows
     - Closed. The stopped solution is not finite (ngspice's debug output
       prints the first free node, VREF, as nan), and ngspice retries a
       failed time point from the failed iterate, so one such iterate ends
       the run. The comparator alone reproduces it: 200 shaped pulses a
       run stopped 28 of 72 runs, none with the hysteresis off. Its
       hysteresis loop closed through the 1 ns output edges within one time
       step; the switches' gates now follow the outputs through 1 MOhm and
       200 fF (0.2 us), which stopped 1 of 72 such runs
       (doc/notes/timestep.rst). Hysteresis and delay are unchanged
       (3.36 mV, 54 ns at typical).
     - threshold with signoff sim on the extracted core, 30 samples at each
       corner: 90 of 90 runs went through (3 of 30 at typical had stopped
       with the old comparator, twice). threshold_lo -1.99 to 3.68 fC and
       threshold_hi -1.48 to 4.62 fC (mean +-3 sigma); the rows left
       signoff/pending, and the whole run is in the README.
   * - D4
     - Recovery under mismatch: residual_b 1.10 to 1.21 % in three slow
       samples, residual_a 1.06 % in one.
     - Breaks recovery_a_samples and recovery_b_samples
     - Reset and cancellation units of 1.2 by 48 um (P4), one kit device with
       m= per group (S1).
     - recovery with 10 samples at slow: 0.65 to 0.74 %. Rows
       recovery_a_samples and recovery_b_samples at every corner in the
       whole run.
   * - D5
     - About 150 operating points came from ngspice's transient fallback,
       and a power-up left the servo integrator at 0.13 to 0.17 V after
       20 ms, with DISC_LO firing at slow.
     - Breaks every row through wrong operating points; channel_startup
     - itl2 = 1000, noopiter and rshunt = 1e14 in [spice]
       (doc/notes/operating_point.rst); every bench checks IN, PRE, the gate
       line and the VREF filter node at its operating point. SETTLE input
       (P2) raises the servo's transconductance and shorts the VREF filter.
     - channel_startup row: 42.4 ms at fast (extracted core,
       `signoff sim`), range A the later, set by the servo integrator once
       SETTLE falls at 15 ms. No operating point of the whole run comes from
       the fallback: a bench stops on any slow node off.
   * - D6
     - Noise 772 e- at typical: bias core 507 e-, VREF source 261 e-.
     - Misses enc_b_typical (600 e-)
     - VREF filter with its own bias (P3), tail gate of the input pair behind
       1 MOhm and 5 pF (doc/notes/noise.rst). GOhm nodes sized so that 1 pS
       moves them under 1 mV (filter: 0.98 mV at slow).
     - noise at typical, single run on the schematic: 416 e- (bias core
       31, VREF pin 50, rhigh of the shaper printed by name as enc_r1_e, 69
       e- at slow). Whole run on the extracted core with the pin's 100 pF:
       393 e- at typical, 340 to 438 e- over corners and temperatures
       (README).
   * - D7
     - A 0.3 V supply step moved OUT by 330 to 376 mV in range B and fired
       DISC_LO at every corner.
     - Breaks supply_step
     - Servo input pair NMOS with bodies on VSS (P1): IN has no well to VDD;
       tail of the input pair filtered to VDD.
     - supply_step: no false pulse at any corner or crossing. Range B
       excursion against the 50 mV threshold: 14 to 45 mV in single runs on
       the schematic with the pin's 1 kOhm alone (44.5 mV at fast, the least
       margin), 19 to 34 mV in the whole run with the pin's 100 pF; range A
       3 to 6 mV. Extracted IN to VDD: below 0.01 fF. Since the
       comparator's lagged hysteresis (D3), the bench's two channels in
       one deck found no operating point at slow; it now runs one channel
       in range A and then in range B. Whole run: 0 false pulses at the
       three corners, range B excursion 19.4, 25.4 and 33.8 mV at slow,
       typical and fast, range A 4.1 to 5.3 mV (doc/notes/timestep.rst,
       section 7).
   * - D8
     - preamp_loop did not measure the servo loop, and its pm_deg was not
       the worst of the three loops.
     - Breaks preamp_phase_margin as written
     - preamp_loop prints servo_crossover_hz and servo_pm_deg and takes the
       worst margin of main loop A, main loop B and the servo.
     - Servo crossover 81 to 106 Hz (below 200 Hz), margin 87 to 89 degrees;
       main loops 65 to 77 degrees.

4. Findings of the second reading of the plan (P1 to P5)
========================================================

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it printed
   * - P1
     - The servo's PMOS input on IN had its well on VDD, about 28 fF from IN
       to VDD.
     - Breaks supply_step in range B
     - Servo pair NMOS (0.5 by 40 um, bodies on VSS); IN has no junction to
       VDD.
     - supply_step, as D7. The extracted core has less than 0.01 fF from
       IN to VDD (budget 3 fF).
   * - P2
     - At power-up the servo slews at about 2 mV/ms and no sizing meets
       50 ms with the crossover below 200 Hz.
     - Breaks channel_startup
     - SETTLE input: 3.75 nA more servo tail (about 30 times) and the VREF
       filter shorted through 100 kOhm while it is high; the benches drive it
       as a pin for 15 ms after power-up and 40 us after a range change.
     - channel_startup: 36.7 ms at typical, 42.4 ms at fast (range A, set by
       the servo integrator after SETTLE falls); range B 17.4 ms at fast.
   * - P3
     - A VREF filter built of reset units follows their decay constant: 2.6
       GOhm at slow, 0.4 GOhm at fast.
     - Breaks channel_startup and noise
     - Filter pseudo-resistor (NMOS 0.5 by 128 um) with its own replica on
       0.27 uA of the PTAT core; SETTLE shorts it.
     - Filter resistance 0.58 GOhm at typical, 1.09 at slow, 0.34 at fast;
       1 pS moves the node 0.98 mV at slow; the benches check the node
       within 1 mV of VREF at every operating point.
   * - P4
     - Two range B units of 10 um2 have 3.7 % conductance sigma at -40 C.
     - Breaks recovery_b_samples at slow
     - Units of 57.6 um2 (1.2 by 48 um), replica re-sized (ten units) for
       the unit current.
     - As D4.
   * - P5
     - The ratio budget booked 80 dB; each fF from IN to PRE costs 0.5 %.
     - Breaks gain_ratio after extraction
     - As D2; layout keeps IN apart from PRE and the folded-cascode output
       with a grounded shield.
     - As D2 and S2: 0.73 fF from IN to PRE and the folded-cascode output
       together in the extracted core, against 1 fF.

5. Findings of the review of the drawn core (E1 to E6, F1 to F5, G1)
=====================================================================

The review of the drawn core reran the whole CI on a clean clone, read the
netlists, benches and the extracted core's couplings, and ran the channel
beyond its benches. A second reading of its repairs (F1 to F5) sharpened
them. Figures below come from the runs named in the last column; "whole
run" is the clean-clone `.ci/run` recorded in the README. Three repairs
(the leakage servo of E2, the plate hold of E6 and the merged fingers of E1)
were first built and met their own figures in single runs, but a whole run
with them lost sign-off operating points at slow. The cause was the
preamplifier's tail gate filter (E3); with it taken out, all three went in.

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it printed
   * - E1
     - A clean-clone `.ci/run` took 275.7 CPU-minutes, 150 of them in the
       threshold bench (up to seven operating points a sample); a 2-core
       machine gives 240 in CI's 120 minutes.
     - Nothing lands on a 2-core machine
     - The threshold search runs in one transient from one operating point,
       stopped and resumed between passes (doc/notes/threshold_search.rst).
       The channel's benches simulate the core with its parallel fingers
       merged (make extract, tools/merge_fingers.py: 121 MOS instances
       written as 36), and with E3's repair an operating point costs about
       half the Newton iterations. itl2 = 500 instead of 1000 halves them
       again and still finds all 384 points of `make opseeds`
       (doc/notes/comparator_op.rst, section 13). Locked samples, corners
       and limits unchanged.
     - The whole clean-clone run: 146.0 CPU-minutes and 19.6 minutes on 8
       cores (179.4 and 24.6 with itl2 = 1000), per-bench sums in the
       README.
   * - F3
     - The old search stops after seven passes whatever its bracket, so it
       is no reference as it stands.
     - E1's accuracy check unsound
     - The old search run to 0.1 fC brackets (14 passes at most, 20 ns
       steps) on the same ten seeds at slow and at fast, on the landed
       netlist.
     - doc/notes/threshold_search.rst, section 3: the new method within
       0.08 fC on the low comparator and 0.20 fC on the high one on all 20
       samples (0.25 fC asked).
   * - F5
     - The operating point is 11 of a threshold pass's 12 s; a 304 fC event
       10 us after another sits on a 0.73 % tail.
     - E1 missed, or the figure biased
     - One operating point a sample; passes 5 ms apart, because PRE needs
       about 400 us to come back from a high event at slow and the servo
       milliseconds (passes 66 us apart read up to 0.28 fC off). Recovery
       and ratio keep one operating point a range.
     - As F3.
   * - E2
     - At 85 C the specification's diode leaks 150 to 300 nA; at 150 nA the
       servo integrator sat at VDD and the channel was dead at fast.
     - Channel dead at 85 C
     - A Miller integrator driving a PMOS V-to-I stage on 3.2 MOhm of
       rhigh, mirrored onto IN (doc/notes/leakage.rst).
     - Row leakage (benches/leakage.spice, 85 C and 2.7 V on tt, ss and ff,
       300 nA): larger gain change 0.0076 to 0.025 % in `signoff sim`, 0.015
       to 0.035 % in the whole run (README). Range B ENC at 85 C with 150 nA
       from .noise, outside CI: 1256 to 1712 e- (`make noise_hot`,
       doc/notes/leakage.rst, section 6).
   * - F1
     - A plain sink that carries 300 nA puts the servo crossover near 40 kHz,
       next to the reset pole.
     - Breaks recovery and margin at high leakage
     - The degeneration held the sink's transconductance under 1/R.
     - The leakage bench prints it: 246 to 491 Hz and 79 to 80 degrees at
       300 nA.
   * - F2
     - Leakage follows temperature, not the process corner.
     - A typical part dead at 85 C
     - The row ran at 85 C and 2.7 V on every process corner.
     - As E2.
   * - E3
     - The range B operating point fails gmin stepping on about one seed in
       ten, and the failure silently became a transient fallback.
     - Sign-off depends on the seed
     - The fallback is deselected in [spice] init (optran 0 1 1 0 10u 0),
       so a failed point voids the run. The comparator was bisected on the
       failing seeds and is unchanged (doc/notes/comparator_op.rst,
       sections 1 to 9). Holding the shunt at fixed values then showed the
       cause (sections 10 and 11): the tail's gate filter, a 3 MOhm line
       that gmin pulled down, let the tail outgrow the folding sinks, so the
       loop lost its gain, and where it came back Newton had to jump. The
       filter is taken out of the drawn core and the tail's gate sits on
       the reference diode (range B ENC 408 e- at typical, limit 1500).
     - `make opseeds` on the new netlist, 64 seeds, both ranges, three
       corners: 384 of 384 (doc/notes/comparator_op.rst, section 12), and
       again 384 of 384 with the resized gate buffer and itl2 = 500
       (section 13).
   * - F4
     - A nodeset on OUT or thresholds at VDD still failed 2 of 32 seeds.
     - The suggested nodeset does not cure E3
     - Bisection as E3; a changed seed was not used.
     - doc/notes/comparator_op.rst, sections 3 and 4.
   * - E4
     - drawn_gain_ratio at PRE, 1 us after the step, read 9.66 to 9.76
       while the ratio at OUT read 10.02 to 10.09.
     - Margin unknown
     - Explained (doc/notes/gain_ratio.rst, section 6): PRE has settled by
       1 us, but the benches' unequal steps at PRE (50 mV in range A, 100 mV
       in range B) decay at different rates in the reset's large-signal
       region, and range A's OUT gain at 100 fC is 2.6 % below its 200 fC
       gain at fast. With equal steps both read 9.81 to 9.85 at fast.
     - Single design runs at slow and fast, the table of that section.
   * - E5
     - After 341 fC in range B PRE stayed 0.9 V low for 0.6 ms at slow; dead
       time and full-scale rate not stated.
     - Not stated
     - benches/overload.spice and `make overload` (outside CI).
     - doc/notes/overload.rst: range B dead time 155 to 626 us after 100 fC
       and 698 to 2861 us after 400 fC over the corners; range A reset
       current 1.00 to 6.35 nA, full-scale rate 2.5 to 15.9 kHz, the lower
       figures at slow.
   * - E6
     - In range B the 4 pF compensation plate floated on an off switch: the
       start-up run at fast crawled for 16 minutes, and the plate's charge
       would land on OUTA at the first change to range A.
     - Undefined state; CI time
     - Built and drawn: a weak-inversion pseudo-resistor of 0.45 to
       1.8 GOhm over corners, with its own replica, holds the plate at VSS
       in range B (doc/notes/timestep.rst, section 8). It had cost typical
       seed 2 its range B point on the core that still had the tail filter
       (E3); it went in with E3's repair.
     - Range B start-up at fast with the hold, before E3's repair: 8,708
       time points and 208,095 Newton iterations against 24,055 and
       802,968. The whole run's channel_startup figures are in the README.
   * - G1
     - The README's supply_step row did not name its 0.3 V step, and a
       0.6 V step fires DISC_LO in range B. VTH_HI's stated slow margin
       left out the comparator's overdrive.
     - Documents overstated
     - Both stated.
     - README, crossings.rst section 3.
