=====================================
Range change upsets the channel
=====================================

1. Symptom
==========

In the channel bench at typical, the four range A events give the expected
decisions but for the 341.3 fC event, whose DISC_HI pulse is missing. After
RANGE_B rises, OUT goes to the supply and stays there, so the range B event
fires both comparators, and the channel bench counts 4 errors. A shorter run
with the change at 20 us stopped at 34 us with "timestep too small" on VREF.

2. Cause, as far as it was run
==============================

The 18 switched reset gates first swung from the gate bias to VDD. That
charge (about 2.5 pC) reaches the wells on VREF and the gate bias line, and
the buffered gate line rose from 0.33 V to 0.89 V and stayed there, which
turns every reset and cancellation unit off. The off level was moved to VREF
(0.57 V of swing), the buffer's input devices were made smaller and the
replica gate got 2 pF. The gate line then rose only to 0.49 V, but OUT still
swung from rail to rail within a microsecond of the change, and the run
stopped. The remaining upset has not been traced. The charge of the
compensation and feedback switches and the step on VREF are the next
suspects.

3. Missing DISC_HI at 341.3 fC
==============================

VTH_HI at 1.964 V needs a range A gain of at least 3.12 mV/fC for the
341.3 fC event. The transfer bench prints the gain.
