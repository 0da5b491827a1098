=====================================
Crossings of process, supply and heat
=====================================

1. What was run
===============

The locked corners pair slow MOS with cold, 2.7 V and worst-case passives,
and fast MOS with hot, 3.6 V and best-case passives. Four crossings were run
outside sign-off, each with the shortest bench of every block, once, with no
mismatch, on the schematic netlists, through tools/run_deck.sh with
MOS_OVERRIDE, RES_OVERRIDE, CAP_OVERRIDE, VDD_OVERRIDE and TEMP_OVERRIDE:

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - rhigh and MIM
   * - X1: slow and cold at the high supply
     - ss
     - 3.6 V
     - -40 C
     - wcs
   * - X2: fast and hot at the low supply
     - ff
     - 2.7 V
     - 85 C
     - bcs
   * - X3: slow transistors, best-case passives
     - ss
     - 2.7 V
     - -40 C
     - bcs
   * - X4: fast transistors, worst-case passives
     - ff
     - 3.6 V
     - 85 C
     - wcs

The circuits were those of the drawn core (preamplifier with the VREF filter,
reset units with their wells on VREF, PTAT bias core). Every bench but the
channel and comparator benches ran in the version before the operating-point
checks were widened to the servo's offset; the channel bench at X3 and X4 and
the comparator block bench at all four were run again with the widened
checks. All ran at the default reltol, before the sign-off options took
1e-4 (timestep.rst), and with a separate op analysis before each transient.

2. Figures
==========

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - X1
     - X2
     - X3
     - X4
     - Row or budget
   * - transfer gain_mv_fc
     - 3.16
     - 3.83
     - 3.94
     - 3.10
     - gain_a 2.8 to 4.2
   * - transfer inl_pct
     - 0.25
     - 0.81
     - 0.38
     - 0.52
     - linearity 1
   * - recovery residual_a_pct, residual_b_pct
     - 0.70, 0.70
     - 0.02, 0.16
     - 0.02, 0.22
     - 0.04, 0.25
     - recovery 1
   * - preamp_loop open_loop_db (both ranges)
     - 88.2
     - 84.8
     - 88.4
     - 87.0
     - preamp_open_loop 70
   * - preamp_loop pm_deg (worst of three loops)
     - 73.6
     - 65.0
     - 68.7
     - 71.4
     - preamp_phase_margin 45
   * - preamp_loop servo_crossover_hz, servo_pm_deg
     - 86, 87
     - 98, 89
     - 106, 88
     - 81, 89
     - plan: below 200 Hz
   * - reset_block tau_spread_1na_pct
     - 0.63
     - 2.2
     - 0.50
     - 0.88
     - review R3: 3
   * - preamp_block stray_ff (IN to PRE, schematic)
     - 2.44
     - 2.80
     - 2.44
     - 2.80
     - plan: 3 in the schematic
   * - gain_loop pm_deg
     - 76.6
     - 69.3
     - 69.2
     - 76.4
     - gain_stage_phase_margin 45
   * - startup settle_us
     - 0.82
     - 0.82
     - 1.96
     - 0.57
     - bias_startup 50
   * - supply_step excursion_a_mv, excursion_b_mv, false_pulses
     - 3.7, 14.8, 0
     - 6.0, 42.2, 0
     - 5.4, 37.7, 0
     - 3.7, 14.8, 0
     - supply_step 0 pulses
   * - comparator_block hysteresis_mv, delay_ns, fires_below
     - 3.3, 26, 0
     - 3.9, 101, 0
     - 2.7, 88, 0
     - 4.3, 31, 0
     - block bench, no row
   * - channel errors
     - 0
     - 0
     - 0
     - 1
     - main_corners 0

Every block works at every crossing, and every row that the bench serves is
met but one.

3. The miss: channel decisions at X4
====================================

At X4 the high comparator does not fire on the 341.3 fC event of the
channel's sequence: OUT rises by 341.3 x 3.10 = 1058 mV against VTH_HI at
VREF + 1064 mV. The sequence is the specification's, with fixed
thresholds, and it brackets the range A gain: the 341.3 fC event must cross
1064 mV (gain above 3.117 mV/fC) and the 266.3 fC event must not (gain below
3.996 mV/fC), a window of +-12.4 % about 3.56 mV/fC. The gain follows the
feedback MIM and the shaper's rhigh and MIM: 3.10 mV/fC at X4 and
3.94 mV/fC at X3, a spread of +-12 % about 3.52 mV/fC. X3 has 1.3 % of
margin at the top and X4 misses by 0.55 % at the bottom, so moving the gain
does not meet both with room: raising it 0.9 % would leave 0.4 % at each
end, less than the 0.9 % by which the extracted core's gain ratio moves over
its 30 mismatch samples (drawn_gain_ratio 9.69 to 9.77).

No fixed threshold holds over the passives' spread without a trim, which
the specification does not have. The case stays listed (signoff/pending,
crossings) rather than moving the gain to a point with no margin at either
end. At the locked corners the channel decides right: slow has 3.16 mV/fC,
fast 3.83 mV/fC (4 % below the upper edge). At slow the 341.3 fC event
clears VTH_HI by little more than the high comparator's own overdrive on a
shaped pulse, so DISC_HI misses it with VREF at 1.0 V or with OUT unloaded,
and misses it with slow MOS at 85 C (2.7 V, worst-case passives). No bench
of the project runs these three cases.
