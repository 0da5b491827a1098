* =============================================================================
* reset.spice    compensated continuous reset with leakage servo
* =============================================================================
.subckt reset in pre prea vref range_b ibias vg vdd vss

* ---------------------------------------------------------------- range logic
XMRN range_a range_b vss vss sg13_hv_nmos w=1u l=0.45u  $ minimum inverter
XMRP range_a range_b vdd vdd sg13_hv_pmos w=2u l=0.4u  $ minimum inverter

* ---------------------------------------------------------------- current references
XMR0  ibias  ibias vss vss sg13_hv_nmos w=10u  l=2u  $ 1 uA diode, 200 nA per square
XMR1  vgref  ibias vss vss sg13_hv_nmos w=0.5u l=40u  $ 2.5 nA replica sink, same density
XMR2  sref   ibias vss vss sg13_hv_nmos w=0.5u l=20u  $ 5 nA into the servo tail diode
XMR3  bref   ibias vss vss sg13_hv_nmos w=10u  l=2u  $ 1 uA into the buffer tail diode
XMP0  sref   sref  vdd vdd sg13_hv_pmos w=4u   l=2u  $ weak-inversion diode
XMP1  stail  sref  vdd vdd sg13_hv_pmos w=0.5u l=10u  $ 125 pA servo tail
XMP2  bref   bref  vdd vdd sg13_hv_pmos w=10u  l=2u  $ buffer tail diode
XMP3  btail  bref  vdd vdd sg13_hv_pmos w=5u   l=2u  $ 0.5 uA buffer tail

* ---------------------------------------------------------------- gate replica
* Ten units in parallel carry ten unit currents at the Mf operating point
* (source and well at VREF), so the unit conductance is 2.5 nA / 10 / Ut.
* The unit groups use m= because ngspice finds no operating point with every
* weak-inversion unit a separate instance, so each group is one mismatch draw.
XMQ   vgref vgref vref vref sg13_hv_pmos w=0.5u l=20u m=10  $ ten units

XCQ   vgref vss cap_cmim w=36.5u l=36.5u  $ 2 pF, holds the replica gate against the buffer's kick

* ---------------------------------------------------------------- gate buffer
* A follower drives the 70 unit gates, so the charge of the 18 switched gates
* at a range change is removed in microseconds. Its offset is common to Mf and
* Mz and moves only the decay constant, not the cancellation.
XMBA  bmir  vgref btail btail sg13_hv_pmos w=2u  l=2u  $ + input, small so the tail's swing barely reaches the replica
XMBB  vg    vg    btail btail sg13_hv_pmos w=2u  l=2u  $ - input, unity feedback
XMBC  bmir  bmir  vss   vss   sg13_hv_nmos w=20u l=2u  $ wide, saturates near 0.1 V
XMBD  vg    bmir  vss   vss   sg13_hv_nmos w=20u l=2u  $ wide, saturates near 0.1 V

* ---------------------------------------------------------------- reset units
* One unit for each 0.1 pF feedback unit. Units 3 to 20 sit on the switched
* node of their capacitors (PRE in range A, VREF in range B), wells included,
* so that in range B their IN diffusions load IN and not IN to PRE. They are
* off in range B with their gates at VDD. Wells on VREF were tried and made
* the range B loop oscillate, because the well capacitance feeds PRE back
* into the reference input through the pin.
XMFB  in vg  pre  pre sg13_hv_pmos w=0.5u l=20u m=2   $ two range B units
XMFA  in gsw prea prea sg13_hv_pmos w=0.5u l=20u m=18  $ eighteen range A units
XMGN  gsw range_a vg  vss sg13_hv_nmos w=2u l=0.45u  $ passes the gate bias in range A
XMGP  gsw range_a vdd  vdd sg13_hv_pmos w=2u l=0.4u  $ turns the group off in range B

* ---------------------------------------------------------------- leakage servo
* Compares PRE with IN, so the units carry no DC current whatever the
* preamplifier's offset, and sinks the detector leakage at IN. The pair's
* wells are on VDD, not on the tail: with wells on the tail their gate-to-well
* capacitances in series made the largest stray from IN to PRE (gain ratio
* 9.05, decay constants of the two ranges 9 % apart; 9.61 and 2.7 % with wells
* on VDD, runs at typical). A 2 pF tail capacitor did as well for the stray
* but left the range B baseline 179 mV low 60 us after a range change, since
* the 125 pA tail moves it so slowly.
XMSA  smir  in  stail vdd   sg13_hv_pmos w=2u   l=10u  $ 62 pA, gm 2 nS
XMSB  sint  pre stail vdd   sg13_hv_pmos w=2u   l=10u  $ 62 pA, gm 2 nS
XMSC  smir  smir vss  vss   sg13_hv_nmos w=1u   l=10u  $ mirror load
XMSD  sint  smir vss  vss   sg13_hv_nmos w=1u   l=10u  $ mirror load
XCS   sint  vss  cap_cmim w=57.7u l=57.7u  $ 5 pF integrator
XMSK  in    sint vss  vss   sg13_hv_nmos w=0.5u l=20u  $ leakage sink

* ---------------------------------------------------------------- gate line decoupling
* The gates of the 70 units couple to their wells on PRE. Without this
* capacitor the gate line followed 80 % of a PRE step, so a large event
* turned every unit on harder and range A compressed by 12 % at 380 fC.
* With 20 pF the line follows 6 % of the step (run at typical), and range A
* compresses by 4 %; the weak follower alone cannot hold it in 20 ns.
XCVG  vg    vss cap_cmim w=115.4u l=115.4u  $ 20 pF, 10 pF left 10 % following

* ---- estimated wire loads (remove when drawn)
CW1 in    vss 10f
CW2 pre   vss 20f
CW3 vg    vss 50f
CW4 gsw   vss 30f
CW5 vgref vss 10f
.ends reset
