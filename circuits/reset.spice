* =============================================================================
* reset.spice    compensated continuous reset with leakage servo
* =============================================================================
.subckt reset in pre prea vref settle range_b ibias vg vdd vss

* ---------------------------------------------------------------- range logic
XMRN  range_a range_b vss vss sg13_hv_nmos w=1u l=0.45u  $ minimum inverter
XMRP  range_a range_b vdd vdd sg13_hv_pmos w=2u l=0.4u   $ minimum inverter

* ---------------------------------------------------------------- current references
* ibias is the 1 uA PTAT output of the bias cell, so the unit conductance
* and the servo's transconductance follow rhigh rather than the mobility.
XMR0  ibias  ibias  vss   vss sg13_hv_nmos w=10u  l=2u   $ 1 uA diode
XMR1  vgref  ibias  vss   vss sg13_hv_nmos w=0.5u l=80u  $ 1.25 nA replica sink
XMR2  sref   ibias  vss   vss sg13_hv_nmos w=0.5u l=20u  $ 5 nA into the servo bias
XMR3  bref   ibias  vss   vss sg13_hv_nmos w=10u  l=2u   $ 1 uA into the buffer tail diode
XMP0  sref   sref   vdd   vdd sg13_hv_pmos w=4u   l=2u   $ weak-inversion diode
XMP1  nref   sref   vdd   vdd sg13_hv_pmos w=4u   l=2u   $ 5 nA copy
XMN0  nref   nref   vss   vss sg13_hv_nmos w=4u   l=2u   $ servo tail diode
XMNT  stail  nref   vss   vss sg13_hv_nmos w=0.5u l=10u  $ 125 pA tail, W/L 1/40 of the diode
XMNB  boost  nref   vss   vss sg13_hv_nmos w=3u   l=2u   $ 3.75 nA more while SETTLE is high
XMNS  stail  settle boost vss sg13_hv_nmos w=1u   l=0.45u $ SETTLE switch
XMP2  bref   bref   vdd   vdd sg13_hv_pmos w=10u  l=2u   $ buffer tail diode
XMP3  btail  bref   vdd   vdd sg13_hv_pmos w=5u   l=2u   $ 0.5 uA buffer tail

* ---------------------------------------------------------------- gate replica
* Ten units carry ten unit currents with source and well at VREF, the
* operating point of every Mf and Mz unit, so a unit is 2.5 nA / 10 / Ut.
XMQ   vgref vgref vref vref sg13_hv_pmos w=1.2u l=48u m=10  $ ten units
XCQ   vgref vss   cap_cmim w=36.5u l=36.5u                  $ 2 pF against the buffer's kick

* ---------------------------------------------------------------- gate buffer
* A follower drives the 80 unit gates, so the charge of the 18 switched gates
* at a range change is removed in microseconds. Its offset is common to Mf and
* Mz and moves only the decay constant, not the cancellation.
XMBA  bmir  vgref btail btail sg13_hv_pmos w=2u  l=2u  $ + input
XMBB  vg    vg    btail btail sg13_hv_pmos w=2u  l=2u  $ - input, unity feedback
XMBC  bmir  bmir  vss   vss   sg13_hv_nmos w=20u l=2u  $ wide, saturates near 0.1 V
XMBD  vg    bmir  vss   vss   sg13_hv_nmos w=20u l=2u  $ wide, saturates near 0.1 V

* ---------------------------------------------------------------- reset units
* One unit for each 0.1 pF feedback unit, 58 um2 each so that the two range B
* units' conductance sigma stays near 1.5 % at -40 C. Every well is on VREF.
* With wells on PRE a full-scale step forward-biased the units' IN junctions
* by 0.2 V, which multiplied their current and compressed range A by 1.3 %
* at slow, and their gates pulled the gate line with PRE. Units 3 to 20 sit
* on the switched node of their capacitors. In range B their gates are parked
* on VREF, which keeps them off at Vsg = 0 without tying IN to VDD through
* their gate overlap.
XMFB  in    vg      pre   vref sg13_hv_pmos w=1.2u l=48u m=2   $ two range B units
XMFA  in    gsw     prea  vref sg13_hv_pmos w=1.2u l=48u m=18  $ eighteen range A units
XMGN  gsw   range_a vg    vss  sg13_hv_nmos w=2u   l=0.45u     $ passes the gate bias in range A
XMGO  gsw   range_b vref  vss  sg13_hv_nmos w=2u   l=0.45u     $ parks the gates on VREF in range B

* ---------------------------------------------------------------- leakage servo
* Compares PRE with IN, so the units carry no DC current whatever the
* preamplifier's offset, and sinks the detector leakage at IN. The pair is
* NMOS with its body on VSS: a PMOS input with its well on VDD put 28 fF
* from IN to VDD, and one with its well on the tail coupled IN to PRE. The
* sink is raised on a diode so that sint stays above the pair's tail at fast.
XMSA  smir  in    stail vss sg13_hv_nmos w=0.5u l=40u  $ IN side, 62 pA, gm about 2 nS
XMSB  sint  pre   stail vss sg13_hv_nmos w=0.5u l=40u  $ PRE side
XMSC  smir  smir  vdd   vdd sg13_hv_pmos w=1u   l=40u  $ mirror diode, long for a small systematic offset
XMSD  sint  smir  vdd   vdd sg13_hv_pmos w=1u   l=40u  $ mirror output
XCS   sint  vss   cap_cmim w=57.7u l=57.7u             $ 5 pF integrator, crossover under 200 Hz
XMSK  in    sint  sdeg  vss sg13_hv_nmos w=0.5u l=20u  $ leakage sink
XMSL  sdeg  sdeg  vss   vss sg13_hv_nmos w=0.5u l=20u  $ level shift

* ---------------------------------------------------------------- gate line decoupling
XCVG  vg    vss   cap_cmim w=115.4u l=115.4u  $ 20 pF

* ---- estimated wire loads (remove when drawn)
CW1 in    vss 10f
CW2 pre   vss 20f
CW3 vg    vss 50f
CW4 gsw   vss 30f
CW5 vgref vss 10f
.ends reset
