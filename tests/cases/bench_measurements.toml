# =============================================================================
# bench_measurements.toml    known OUT waveforms for the bench measurement tests
# =============================================================================
# Typed in, not generated, for tests/test_bench_measurements.py, which turns each case
# into PWL sources on the stand-in channel (standin_docafe.spice). Charges of
# the transfer bench: 20, 65, ..., 380 fC.

# 3.5 mV/fC with a -1e-3 mV/fC^2 compression: peak = 3.5 q - 0.001 q^2
[transfer_compressive]
peaks_a_mv = [69.6, 223.275, 372.9, 518.475, 660.0, 797.475, 930.9, 1060.275, 1185.6]

# 3.5 mV/fC, with the 245 fC peak 8 mV high and the 110 fC peak 5 mV low
[transfer_worst_high]
peaks_a_mv = [70.0, 227.5, 380.0, 542.5, 700.0, 865.5, 1015.0, 1172.5, 1330.0]

# 3.5 mV/fC, with the 245 fC peak 5 mV high and the 110 fC peak 8 mV low
[transfer_worst_low]
peaks_a_mv = [70.0, 227.5, 377.0, 542.5, 700.0, 862.5, 1015.0, 1172.5, 1330.0]

# OUT moves down instead of up: a sign error in the channel
[transfer_inverted]
peaks_a_mv = [-70.0, -227.5, -385.0, -542.5, -700.0, -857.5, -1015.0, -1172.5, -1330.0]

# Recovery: a pulse at 5 us, then 4 us wide triangular bumps peaking at the
# given times. The bench's window opens at 15 us, 10 us after the pulse, where
# the bumps at 14 us are still at half height: +5 mV in range A (1.0 % of
# 500 mV) and -5 mV in range B (0.714 % of 700 mV), larger than the later ones.
# So range A's worst is high and range B's low, and a window opening at 14 us
# would double both. (The case was first meant to keep the 14 us bumps out of
# the window and expected 0.6 % and 0.5 %; the bench gave 0.9955 %, and the
# expected figures were wrong, not the bench.)
[recovery_tails]
peak_a_mv = 500.0
bumps_a = [[14.0, 10.0], [30.0, 2.0], [100.0, -3.0]]
peak_b_mv = 700.0
bumps_b = [[14.0, -10.0], [30.0, 3.5], [100.0, -1.4]]
residual_a_pct = 1.0
residual_b_pct = 0.714

# Range A gives no pulse at all: the bench must not report a residual for it
[recovery_flat]
peak_a_mv = 0.0
bumps_a = []
peak_b_mv = 700.0
bumps_b = [[30.0, 3.5]]

# Ratio: 356 mV for the bench's 100 fC in range A and 690 mV for its 20 fC in
# range B, so 3.56 and 34.5 mV/fC and a ratio of 9.691
[ratio_known]
peak_a_mv = 356.0
peak_b_mv = 690.0
gain_ratio = 9.691

# Range B gives no pulse: the ratio must not come out in the 9.5 to 10.5 window
[ratio_no_range_b]
peak_a_mv = 356.0
peak_b_mv = 0.0

# Power: 0.73 mA from the 3.3 V supply is 2.409 mW
[power_known]
supply_ma = 0.73
power_mw = 2.409

# No supply current: the bench must fail rather than print zero power
[power_no_current]
supply_ma = 0.0

# Channel: events at 10, 70, 130, 190 and 1010 us, range change at 950 us
# with 50 us blanking. The right decisions are DISC_LO at the last four events
# and DISC_HI at 190 us. Comparator pulses start 2 us after an event. OUT in
# range B sits 12 mV below VREF before its event.
[channel_correct]
lo_us = [72.0, 132.0, 192.0, 1012.0]
hi_us = [192.0]
errors = 0
baseline_b_mv = -12.0

[channel_missing_hi]
lo_us = [72.0, 132.0, 192.0, 1012.0]
hi_us = []
errors = 1
baseline_b_mv = -12.0

# pulses of both comparators inside the blanking after the range change
[channel_extra_in_blanking]
lo_us = [72.0, 132.0, 192.0, 955.0, 1012.0]
hi_us = [192.0, 955.0]
errors = 0
baseline_b_mv = -12.0

# a DISC_LO pulse between the windows of two events
[channel_extra_outside]
lo_us = [60.0, 72.0, 132.0, 192.0, 1012.0]
hi_us = [192.0]
errors = 1
baseline_b_mv = -12.0

# two DISC_LO pulses for one event
[channel_double_lo]
lo_us = [72.0, 80.0, 132.0, 192.0, 1012.0]
hi_us = [192.0]
errors = 1
baseline_b_mv = -12.0

# a pulse just after the blanking, which counts
[channel_extra_after_blanking]
lo_us = [72.0, 132.0, 192.0, 1001.0, 1012.0]
hi_us = [192.0]
errors = 1
baseline_b_mv = -12.0

# Preamp loop: A(s) = A0 / ((1 + s/p1)(1 + s/p2)) on the loop stand-in, with the
# bench's feedback fractions 2/15 (range A) and 0.2/13.2 (range B). Margins
# are 90 deg less atan(fc/p2) at the loop's unity crossing fc: with p2 at
# 1 MHz in both ranges, 57.7 deg in range A (fc 633 kHz) and 85.8 in range B
# (fc 84.9 kHz)
[loop_range_a_worse]
open_loop_db = 75.0
p1_hz = 1e3
p2a_hz = 1e6
p2b_hz = 1e6
pm_deg = 57.74

# p2 at 20 MHz in range A (87.9 deg) and 50 kHz in range B (42.5 deg)
[loop_range_b_worse]
open_loop_db = 75.0
p1_hz = 1e3
p2a_hz = 20e6
p2b_hz = 50e3
pm_deg = 42.54

# a gain of 0.5 never reaches unity loop gain: the bench must fail
[loop_no_gain]
open_loop_db = -6.02
p1_hz = 1e3
p2a_hz = 1e6
p2b_hz = 1e6

# Start-up: the stand-in bias settles within 2 % tau ln 50 after the supply
# ramp; 5 us gives 19.56 us and 3 us 11.74 us
[startup_slow_ramp_worse]
tau_fast_s = 3e-6
tau_slow_s = 5e-6
ptat_scale = 1.0
settle_us = 19.56

[startup_fast_ramp_worse]
tau_fast_s = 5e-6
tau_slow_s = 3e-6
ptat_scale = 1.0
settle_us = 19.56

# the PTAT outputs take twice as long as ib_pre: 2 x 3 us gives 23.47 us
[startup_ptat_worse]
tau_fast_s = 3e-6
tau_slow_s = 2e-6
ptat_scale = 2.0
settle_us = 23.47

# a 1 s time constant leaves a few nA at the end of the run: the bench must
# fail rather than report a settling time
[startup_never_starts]
tau_fast_s = 1.0
tau_slow_s = 1.0
ptat_scale = 1.0

# the PTAT outputs never start while ib_pre does
[startup_ptat_never_starts]
tau_fast_s = 3e-6
tau_slow_s = 3e-6
ptat_scale = 1e6

# Servo loop on the loop stand-in: Rf 50 MOhm, Gs 2 nS into 5 pF and the kit's
# sink with its level shift at 1 nA. The test works out gm_eff of the sink
# from its own DC sweep, and the crossover Rf Gs gm_eff / (2 pi Cs) with the
# margin from the extra pole. The main loops are those of loop_range_a_worse
# (57.7 and 85.8 deg).
[servo_plain]
rf = 50e6
gs = 2e-9
cs = 5e-12
pole_hz = 1e9

# a pole near the crossover puts the servo's margin near 50 deg, below both
# main loops
[servo_worst]
rf = 50e6
gs = 2e-9
cs = 5e-12
pole_hz = 20.0

# no servo transconductance: no crossover, and the bench must fail
[servo_missing]
rf = 50e6
gs = 0.0
cs = 5e-12
pole_hz = 1e9

# Channel start-up: OUT leaves its operating point by 50 mV at 1 ms and comes
# back in a straight line; each range is a run of its own (range_select).
# Back at 11 ms, OUT is within 2 mV from 10.6 ms; back at 21 ms, from 20.2 ms;
# the figure counts from the end of the 10 us supply ramp.
[startup_channel_b_later]
back_a_ms = 11.0
back_b_ms = 21.0
settle_a_ms = 10.59
settle_b_ms = 20.19

[startup_channel_a_later]
back_a_ms = 31.0
back_b_ms = 6.0
settle_a_ms = 29.79
settle_b_ms = 5.79

# range B never comes back within 2 mV before its 30 ms run ends: its run must
# fail, and range A's still gives its figure
[startup_channel_stuck]
back_a_ms = 11.0
back_b_ms = 80.0
settle_a_ms = 10.59

# Supply steps: bumps on OUT of +12 mV in range A and -20 mV in range B, and
# comparator pulses where there should be none
[supply_two_false]
bump_a_mv = 12.0
bump_b_mv = -20.0
lo_a_us = []
hi_a_us = [300.0]
lo_b_us = [100.0]
hi_b_us = []
false_pulses = 2
false_a = 1
false_b = 1

[supply_clean]
bump_a_mv = -7.0
bump_b_mv = 3.0
lo_a_us = []
hi_a_us = []
lo_b_us = []
hi_b_us = []
false_pulses = 0
false_a = 0
false_b = 0

# range B alone fires, twice on DISC_HI and once on DISC_LO: a bench that
# swapped the ranges would print false_a = 3
[supply_range_b_only]
bump_a_mv = 2.0
bump_b_mv = 45.0
lo_a_us = []
hi_a_us = []
lo_b_us = [150.0]
hi_b_us = [60.0, 260.0]
false_pulses = 3
false_a = 0
false_b = 3

# Noise: R1 alone across 10 pF, 50 kOhm (37 um of rhigh); range B gives
# 350 mV for 10 fC and range A 35 mV
[noise_r1_alone]
r1_l_um = 37.0
c1_f = 10e-12
peak_b_mv = 350.0
peak_a_mv = 35.0

# no range B pulse for the gain: the bench must fail
[noise_no_pulse]
r1_l_um = 37.0
c1_f = 10e-12
peak_b_mv = 0.0
peak_a_mv = 35.0

# Threshold: offsets of the stand-in comparators in volts, each sign on each
[threshold_lo_high]
off_lo = 0.007
off_hi = -0.0105

[threshold_hi_high]
off_lo = -0.0035
off_hi = 0.014

# the low comparator never fires: no bracket, and the bench must fail
[threshold_lo_dead]
off_lo = 10.0
off_hi = 0.0

# Preamp block: 20 units of 100 fF and a 3 fF stray, A0 1e5, 480 uA
[preamp_known]
a0 = 1e5
cf_a_ff = 2003.0
cf_b_ff = 203.0
supply_ua = 480.0
swap = 0

# the range switch works the wrong way round: the bench must fail
[preamp_swapped]
a0 = 1e5
cf_a_ff = 2003.0
cf_b_ff = 203.0
supply_ua = 480.0
swap = 1

# Gain stage loop: A(s) = A0 / ((1 + s/p1)(1 + s/p2)) on the stand-in, times
# the shaper network of the bench, whose transfer the test takes from its own
# AC run of the bench's network lines
[gain_loop_wide]
a0 = 3000.0
p1_hz = 10e3
p2_hz = 60e6
supply_ua = 100.0

[gain_loop_narrow]
a0 = 3000.0
p1_hz = 10e3
p2_hz = 8e6
supply_ua = 100.0

# a gain of 0.3 never reaches unity loop gain: the bench must fail
[gain_loop_no_gain]
a0 = 0.3
p1_hz = 10e3
p2_hz = 60e6
supply_ua = 100.0

# Reset block: range B decays with Rb x 0.2 pF, range A with Ra || Rb x 2 pF
# 20 us in range B and 21 us in range A, 4.76 % apart
[reset_a_slower]
rb = 100e6
ra = 11.7318e6
tau_a_us = 21.0
tau_b_us = 20.0
spread_pct = 4.762

# 20 us in range B and 19 us in range A, 5.26 % apart
[reset_b_slower]
rb = 100e6
ra = 10.4972e6
tau_a_us = 19.0
tau_b_us = 20.0
spread_pct = 5.263

# range B does not decay within the run: the bench must fail
[reset_b_stuck]
rb = 1e15
ra = 11.7318e6

# Comparator block: trip points at offset +- hysteresis / 2 in mV, a 50 ns
# output pole (34.7 ns to half swing), 20 uA of supply and 5 uA of bias input
[comparator_fires]
offset_mv = 1.0
hyst_mv = 4.0
supply_ua = 20.0

# an offset of 9 mV: the pulse 7 mV above the threshold must not fire, and
# the trip points move up
[comparator_late]
offset_mv = 9.0
hyst_mv = 2.0
supply_ua = 20.0

# the output never switches: the bench must fail
[comparator_dead]
offset_mv = 500.0
hyst_mv = 2.0
supply_ua = 20.0

# Bias block: fixed output currents, 2 % line change of ib_pre, 3 uA core
[bias_known]
scale = 1.0
line_pct = 2.0
core_ua = 3.0

# no output current: the bench must fail
[bias_dead]
scale = 0.0
line_pct = 2.0
core_ua = 3.0

# Preamp ratio: 2 pF and 0.2 pF of feedback, A0 only 1000, so the loop-gain
# terms move the ratio to 9.49 and a swapped or unscaled range shows
[preamp_ratio_known]
a0 = 1e3
cf_a_ff = 2000.0
cf_b_ff = 200.0
supply_ua = 480.0
swap = 0

# the preamp has no gain: PRE does not move, and the bench must fail
[preamp_ratio_dead]
a0 = 0.0
cf_a_ff = 2000.0
cf_b_ff = 200.0
supply_ua = 480.0
swap = 0

# Overload: in range B, PRE drops 0.5 V at 5 us and ramps back, inside
# 20 mV at 305 us, while OUT is back inside 35 mV at 45 us, so the first dead
# time is PRE's 300 us. At 2 ms PRE drops 1 V and is back inside 20 mV at
# 3000 us, but OUT, 0.2 V up, is back inside 35 mV only at 3500 us, so the
# second dead time is OUT's 1500 us. In range A PRE drops 0.2 V and climbs
# 1 mV/us from 6 us: 2 nA into 2 pF, 5 kHz of 400 fC events, back inside
# 1 mV at 205 us.
[overload_known]
dead_100fc_us = 300.0
dead_400fc_us = 1500.0
reset_current_na = 2.0
full_scale_rate_khz = 5.0
recovery_a_us = 200.0

# Leakage: the stand-in's OUT gain follows the sink's DC current I, so its
# change from 1 nA to 300 nA is slope x I in each range, and the baseline
# moves base x I. Range A's change is the larger in the first case (-1.49 %
# against +0.60 %) and range B's in the second. The bumps give 0.5 % and
# 0.25 % in range A, 0.4 % and 0.2 % in range B, all inside the bench's
# window after 15 us, scaled with the pulse. The servo is that of
# servo_plain with 1 pF across Rf, so the reset pole (3.2 kHz) costs margin.
[leakage_a_worse]
peak_a_mv = 1400.0
bumps_a = [[60.0, -7.0], [150.0, 3.5]]
peak_b_mv = 1500.0
bumps_b = [[60.0, 6.0], [150.0, -3.0]]
slope_a = -5e4
slope_b = 2e4
base = 1e4
rf = 50e6
gs = 2e-9
cs = 5e-12
cf = 1e-12

[leakage_b_worse]
peak_a_mv = 1400.0
bumps_a = [[60.0, -7.0], [150.0, 3.5]]
peak_b_mv = 1500.0
bumps_b = [[60.0, 6.0], [150.0, -3.0]]
slope_a = 2e4
slope_b = -5e4
base = -1e4
rf = 50e6
gs = 2e-9
cs = 5e-12
cf = 1e-12

# no range B pulse: the bench must fail rather than report a gain change
[leakage_no_range_b_pulse]
peak_a_mv = 1400.0
bumps_a = []
peak_b_mv = 0.0
bumps_b = []
slope_a = -5e4
slope_b = 2e4
base = 1e4
rf = 50e6
gs = 2e-9
cs = 5e-12
cf = 1e-12
