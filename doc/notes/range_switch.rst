=====================================
Range change upset the channel
=====================================

1. Symptom
==========

In an early channel run at typical, OUT went to the supply after RANGE_B rose
and stayed there, so the range B event fired both comparators. A shorter run
with the change at 20 us stopped with "timestep too small" on VREF.

2. Cause
========

Two causes were found in turn.

- The 18 switched reset gates swung from the gate bias to VDD, and that charge
  (about 2.5 pC) reached the gate bias line through the units' wells on VREF.
  The gate line rose and turned every unit off. A follower now drives the
  gate line (reset.spice, gate buffer) and the replica gate holds 2 pF.
- With the wells on VREF, the well capacitance of all units coupled PRE into
  the VREF pin, which is the reference input of the preamplifier behind only
  the pin's 1 kOhm. That is positive feedback around the loop, and range B
  oscillated.

3. Fix
======

Wells of the range B units sit on PRE, and the wells of the 18 range A units
sit on their switched node PREA (PRE in range A, VREF in range B), so no well
couples PRE into the reference. The range A units are off in range B with
their gates at VDD. After the change the channel bench at typical counts no
decision error, and the range B baseline sits within 1 mV of VREF.

4. Wells on VREF again
======================

The wells of every reset and cancellation unit now sit on the VREF pin
(linearity.rst, section 5). This is safe since the reference input of the
preamplifier moved behind the VREF filter: the pin's well capacitance now
reaches the input only through 0.6 GOhm and 12 pF. The range A units are
parked with their gates on VREF in range B, which holds them off at
Vsg = 0 without coupling IN to VDD through their gate overlap.

The units work in weak inversion, so after a large charge PRE returns at the
units' saturated current rather than with the small-signal decay constant
(about 300 us for 340 fC at slow). A range change made while PRE is still
0.3 V low moves the range A capacitors' bottom plates from PRE to VREF and
puts about 0.5 pC on the two range B units, which saturates the preamplifier
for milliseconds. A run at slow with the change 60 us after a 341 fC event
showed exactly this. RANGE_B must therefore change only when the channel is
idle, and the channel bench changes range after PRE has recovered.
