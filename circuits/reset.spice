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
XMNT  stail  nref   vss   vss sg13_hv_nmos w=0.5u l=25u  $ 80 pA tail at typical, W/L 1/100 of the diode
XMNB  boost  nref   vss   vss sg13_hv_nmos w=1.2u l=2u   $ 30 times the tail more while SETTLE is high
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
XMBA  bmir  vgref btail btail sg13_hv_pmos w=4u  l=4u  $ + input, 16 um2: 2 by 2 um gave 4.7 mV sigma at slow
XMBB  vg    vg    btail btail sg13_hv_pmos w=4u  l=4u  $ - input, unity feedback
XMBC  bmir  bmir  vss   vss   sg13_hv_nmos w=20u l=4u  $ wide, saturates near 0.1 V; 2.7 mV sigma with the pair
XMBD  vg    bmir  vss   vss   sg13_hv_nmos w=20u l=4u  $ wide, saturates near 0.1 V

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
* preamplifier's offset. The pair is NMOS with its body on VSS: a PMOS input
* with its well on VDD put 28 fF from IN to VDD, and one with its well on the
* tail coupled IN to PRE. The integrator is a Miller stage, so the pair's
* output sinp stays at one level whatever the leakage, and a low sint turns
* the sink off. With the capacitor on a plain output node, the operating-point
* search, which pulls every high-impedance node towards VSS, started from a
* fully-on sink and failed in range A at fast. With little or no leakage the
* servo can ask for less than no sink, and sint then rests on VDD. XMSG holds
* sinp a threshold below smir there: without it sinp fell to the tail, and at
* slow no operating point was found below 100 pA of leakage.
XMSA  smir  in    stail vss sg13_hv_nmos w=0.5u l=40u  $ IN side, 40 pA at typical
XMSB  sinp  pre   stail vss sg13_hv_nmos w=0.5u l=40u  $ PRE side
XMSC  smir  smir  vdd   vdd sg13_hv_pmos w=1u   l=40u  $ mirror diode, long for a small offset
XMSD  sinp  smir  vdd   vdd sg13_hv_pmos w=1u   l=40u  $ mirror output
XMSI  sint  sinp  vdd   vdd sg13_hv_pmos w=5u   l=0.5u $ gain near 200, holds sinp near smir
XMSJ  sint  ibias vss   vss sg13_hv_nmos w=1u   l=8u   $ 35 nA at typical, right-half-plane zero near 9 kHz
XCS   sint  sinp  cap_cmim w=103.3u l=103.3u           $ 16 pF, 0.6 % undershoot at 300 nA
XMSG  vdd   smir  sinp  vss sg13_hv_nmos w=0.5u l=20u  $ off in regulation, catches sinp on the rail

* ---------------------------------------------------------------- leakage sink
* A PMOS V-to-I on rhigh, mirrored onto IN. The degeneration holds the
* transconductance under 1/R, so that 300 nA puts the servo crossover under
* 1 kHz (a plain sink there reached 40 kHz). A 0.6 nA pedestal sink on sd,
* which raised the transconductance at 1 nA, left the servo with no gain
* below 0.6 nA, and the operating point with no leakage was not found.
XRSK  vdd   ssrc  vss   rhigh w=0.5u l=1100u           $ 3.2 MOhm, 300 nA at slow and 2.7 V with 0.3 V to spare
XMSK  sd    sint  ssrc  ssrc sg13_hv_pmos w=2u l=8u    $ well on its source; 4 pA at Vsg = 0 and 85 C
XMSL  sd    sd    vss   vss sg13_hv_nmos w=0.5u l=20u  $ mirror diode, gm/ID 4 at 300 nA for low noise
XMSO  in    sd    vss   vss sg13_hv_nmos w=0.5u l=20u  $ body on VSS, nothing from IN to VDD or PRE

* ---------------------------------------------------------------- gate line decoupling
XCVG  vg    vss   cap_cmim w=115.4u l=115.4u  $ 20 pF

* ---- estimated wire loads (remove when drawn)
CW1 in    vss 10f
CW2 pre   vss 20f
CW3 vg    vss 50f
CW4 gsw   vss 30f
CW5 vgref vss 10f
.ends reset
