* =============================================================================
* preamp.spice    folded-cascode charge preamplifier, two ranges
* =============================================================================
.subckt preamp in pre prea vref settle range_b ibias ib_flt vdd vss

* ---------------------------------------------------------------- range logic
XMRN range_a range_b vss vss sg13_hv_nmos w=1u   l=0.45u  $ minimum inverter
XMRP range_a range_b vdd vdd sg13_hv_pmos w=2u   l=0.4u  $ minimum inverter

* ---------------------------------------------------------------- VREF filter
* The reference gate sits behind a weak-inversion NMOS pseudo-resistor. Its
* replica has 7,600 times the W/L and carries 0.27 uA, so the gate line stays
* stiff while the solver steps gmin. A nanoampere replica collapsed there and
* left the operating point unfound. The PTAT bias makes R follow rhigh and
* Vt alone: 0.58 GOhm typical, under 1.1 GOhm at slow so that 1 pS moves
* the node by under 1 mV.
XMFQ  ib_flt ib_flt vref vss sg13_hv_nmos w=100u l=4u    $ replica, W/L 25 at 0.27 uA
XMFR  vrf    ib_flt vref vss sg13_hv_nmos w=0.5u l=128u  $ pseudo-resistor, W/L 1/7600 of the replica
XCFG  ib_flt vref   cap_cmim w=25.8u l=25.8u             $ 1 pF, holds the gate line to the pin
XCFV1 vrf    vss    cap_cmim w=63.2u l=63.2u             $ 6 pF
XCFV2 vrf    vss    cap_cmim w=63.2u l=63.2u             $ 6 pF, R C^2 at least 4e-14 at fast
XMFX  vrfs   settle vref vss sg13_hv_nmos w=0.5u l=0.45u  $ SETTLE short, smallest for 0.1 mV of charge injection
XRFX  vrfs   vrf    vss      rhigh        w=1u   l=68u    $ 100 kOhm keeps vrf on its capacitor, loop margin in SETTLE
XCVP  vref   vss    cap_cmim w=36.5u l=36.5u             $ 2 pF pin decoupling

* ---------------------------------------------------------------- bias mirrors
XMB0  ibias  ibias vss vss sg13_hv_nmos w=10u  l=4u  $ 20 uA reference diode, gm/ID 5
XMB1  pbias  ibias vss vss sg13_hv_nmos w=10u  l=4u  $ 20 uA into the PMOS diode
XMB2  pcas   ibias vss vss sg13_hv_nmos w=2.5u l=4u  $ 5 uA into the PMOS cascode bias
XMPB0 pbias  pbias vdd vdd sg13_hv_pmos w=10u  l=2u  $ PMOS reference diode
XMPB1 ncas   pbias vdd vdd sg13_hv_pmos w=2.5u l=2u  $ 5 uA into the NMOS cascode bias
XMNC0 ncas   ncas  vss vss sg13_hv_nmos w=1u   l=6u  $ Vgs of the cascode plus the sink's Vdsat
XMPC0 pcas   pcas  vdd vdd sg13_hv_pmos w=2u   l=2.5u  $ Vov 1.6 times the cascode's and load's sum, so both keep 0.1 V

* ---------------------------------------------------------------- tail gate
* The tail's gate sits on the PMOS reference diode itself. A 3 MOhm, 5 pF
* filter once sat between them (bias core noise 33 instead of 109 e- of a
* 434 e- total at typical), but while ngspice steps gmin its node sank by
* 50 mV at 1e-9 S, the tail then carried more than the two sinks, both
* folding nodes rode up on the tail, the cascodes went off and the loop lost
* its gain; where the gain came back the stepping had to jump, and about one
* operating point in twenty was not found (doc/notes/comparator_op.rst).

* ---------------------------------------------------------------- input pair
* Cgs near a third of the detector capacitance, gm/ID 18 for 2.6 mS at 150 uA
XMT   tail   pbias vdd  vdd  sg13_hv_pmos w=150u  l=2u  ng=6  $ 300 uA tail, 15 times the reference diode
XM1   fold1  in     tail tail sg13_hv_pmos w=1400u l=0.6u ng=28  $ inverting input
XM2   fold2  vrf    tail tail sg13_hv_pmos w=1400u l=0.6u ng=28  $ reference input

* ---------------------------------------------------------------- folded cascode
XMN1  fold1  ibias vss   vss sg13_hv_nmos w=90u  l=4u ng=4  $ 180 uA sink, low gm for noise
XMN2  fold2  ibias vss   vss sg13_hv_nmos w=90u  l=4u ng=4  $ 180 uA sink, 30 uA in each output branch
XMC1  outa   ncas  fold1 vss sg13_hv_nmos w=40u  l=1u  $ cascode, gm/gds 90 for 85 dB at fast
XMC2  mirror ncas  fold2 vss sg13_hv_nmos w=40u  l=1u  $ cascode
XMPC1 outa   pcas  load1 vdd sg13_hv_pmos w=120u l=2u ng=3 $ load cascode, wide for 0.9 V above outa at fast and 2.7 V
XMPC2 mirror pcas  load2 vdd sg13_hv_pmos w=120u l=2u ng=3 $ load cascode
XMP1  load1  mirror vdd  vdd sg13_hv_pmos w=80u  l=2u ng=2 $ mirror load, Vdsat 0.33 V at fast and 70 uA
XMP2  load2  mirror vdd  vdd sg13_hv_pmos w=80u  l=2u ng=2 $ mirror load

* ---------------------------------------------------------------- compensation
* Range B runs on the fixed capacitor alone for a fast loop; range A adds 4 pF
* because its feedback factor is ten times larger.
XCCB  outa   vss  cap_cmim w=16.3u l=16.3u  $ 0.4 pF, range B
XCCA  outa   comp cap_cmim w=51.6u l=51.6u  $ 4 pF, range A
XMSC  comp   range_a vss vss sg13_hv_nmos w=10u l=0.45u  $ compensation switch

* ---------------------------------------------------------------- plate hold
* In range B the plate COMP would hang on the open switch alone: a power-up
* charged it through the 4 pF, and only the switch's leakage let it down. A
* weak-inversion pseudo-resistor holds it at VSS instead, 0.9 GOhm at
* typical (1.8 at slow, 0.45 at fast, as it follows the preamp's bias
* current). With the 4 pF its corner lies near 40 Hz, far below the loop's.
* The hold is split so that only a short piece sits on COMP. The models are
* quasi-static, and as one 128 um device its channel put 10.6 fF on COMP,
* which cost range B 1.8 % of its crossover.
XMHP  hold     pbias vdd      vdd sg13_hv_pmos w=0.5u l=10u   $ 0.22 uA, stays up while gmin is stepped
XMHQ  hold     hold  vss      vss sg13_hv_nmos w=100u l=4u    $ replica, 6,400 times the hold's W/L
XMHR  comp     hold  hold_mid vss sg13_hv_nmos w=0.5u l=8u    $ hold, 56 MOhm of it next to COMP
XMHS  hold_mid hold  vss      vss sg13_hv_nmos w=0.5u l=120u  $ hold, Ut over 29 pA at typical for both

* ---------------------------------------------------------------- follower
XMSF  vdd    outa  pre vss sg13_hv_nmos w=100u l=0.5u ng=10  $ gm 2 mS into Cd and Cf, low Vgs for headroom
XMSB  pre    ibias vss vss sg13_hv_nmos w=50u  l=4u  ng=2  $ 100 uA follower sink

* ---------------------------------------------------------------- feedback units
* Top plates on IN, bottom plates on the low-impedance side. The switched
* group's bottom plates go to VREF in range B, so they carry no charge when
* they are switched in.
XCF1  in  pre  cap_cmim w=8.165u l=8.165u  $ range B unit
XCF2  in  pre  cap_cmim w=8.165u l=8.165u  $ range B unit
XCF3  in  prea cap_cmim w=8.165u l=8.165u
XCF4  in  prea cap_cmim w=8.165u l=8.165u
XCF5  in  prea cap_cmim w=8.165u l=8.165u
XCF6  in  prea cap_cmim w=8.165u l=8.165u
XCF7  in  prea cap_cmim w=8.165u l=8.165u
XCF8  in  prea cap_cmim w=8.165u l=8.165u
XCF9  in  prea cap_cmim w=8.165u l=8.165u
XCF10 in  prea cap_cmim w=8.165u l=8.165u
XCF11 in  prea cap_cmim w=8.165u l=8.165u
XCF12 in  prea cap_cmim w=8.165u l=8.165u
XCF13 in  prea cap_cmim w=8.165u l=8.165u
XCF14 in  prea cap_cmim w=8.165u l=8.165u
XCF15 in  prea cap_cmim w=8.165u l=8.165u
XCF16 in  prea cap_cmim w=8.165u l=8.165u
XCF17 in  prea cap_cmim w=8.165u l=8.165u
XCF18 in  prea cap_cmim w=8.165u l=8.165u
XCF19 in  prea cap_cmim w=8.165u l=8.165u
XCF20 in  prea cap_cmim w=8.165u l=8.165u
XMSA  prea range_a pre  vss sg13_hv_nmos w=20u l=0.45u ng=2  $ 1.8 pF to PRE, few hundred ohm
XMSR  prea range_b vref vss sg13_hv_nmos w=5u  l=0.45u  $ parks the group at VREF

.ends preamp
