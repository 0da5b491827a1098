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
