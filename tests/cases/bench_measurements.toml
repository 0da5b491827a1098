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

# Channel: events at 10, 70, 130, 190 and 310 us, range change at 250 us with
# 50 us blanking. The right decisions are DISC_LO at the last four events and
# DISC_HI at 190 us. Comparator pulses start 2 us after an event.
[channel_correct]
lo_us = [72.0, 132.0, 192.0, 312.0]
hi_us = [192.0]
errors = 0

[channel_missing_hi]
lo_us = [72.0, 132.0, 192.0, 312.0]
hi_us = []
errors = 1

# pulses of both comparators inside the blanking after the range change
[channel_extra_in_blanking]
lo_us = [72.0, 132.0, 192.0, 255.0, 312.0]
hi_us = [192.0, 255.0]
errors = 0

# a DISC_LO pulse between the windows of two events
[channel_extra_outside]
lo_us = [60.0, 72.0, 132.0, 192.0, 312.0]
hi_us = [192.0]
errors = 1

# two DISC_LO pulses for one event
[channel_double_lo]
lo_us = [72.0, 80.0, 132.0, 192.0, 312.0]
hi_us = [192.0]
errors = 1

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
settle_us = 19.56

[startup_fast_ramp_worse]
tau_fast_s = 5e-6
tau_slow_s = 3e-6
settle_us = 19.56

# a 1 s time constant leaves a few nA at the end of the run: the bench must
# fail rather than report a settling time
[startup_never_starts]
tau_fast_s = 1.0
tau_slow_s = 1.0
