* =============================================================================
* bias.spice    beta-multiplier bias with start-up
* =============================================================================

.subckt bias ib_pre ib_rst ib_flt ib_ota ib_cmp_lo ib_cmp_hi vdd vss

* ---------------------------------------------------------------- core
XMP1  nbias pbias vdd   vdd sg13_hv_pmos w=5u   l=4u  m=2     $ unit 1 uA at gm/ID 8, L 4u for gm/gds 1900
XMP2  pbias pbias vdd   vdd sg13_hv_pmos w=5u   l=4u  m=2     $ diode, same unit as the outputs
XMN1  nbias nbias vss   vss sg13_hv_nmos w=7u   l=8u          $ gm/ID 8 at 2 uA, L 8u for line rejection
XMN2  pbias nbias nsrc  vss sg13_hv_nmos w=7u   l=8u  m=4     $ K = 4, so gm of MN1 is 1/R
XR1   nsrc  vss   vss       rhigh        w=1u   l=35.5u       $ 52 kOhm for 2 uA per branch

* ---------------------------------------------------------------- start-up
* The pull-up is three long devices in series so that its idle current stays
* near 0.5 uA. MS1 returns to nbias, not vss, so its Vgs is negative once
* the core runs and no current is left flowing into the core.
XMS3A kick3 vss   vdd   vdd sg13_hv_pmos w=0.3u l=20u         $ weak pull-up, 0.3u/60u in total
XMS3B kick2 vss   kick3 vdd sg13_hv_pmos w=0.3u l=20u
XMS3C kick  vss   kick2 vdd sg13_hv_pmos w=0.3u l=20u
XMS2  kick  nbias vss   vss sg13_hv_nmos w=4u   l=1u          $ pulls kick to a few mV against the pull-up
XMS1  pbias kick  nbias vss sg13_hv_nmos w=1u   l=1u          $ injects start current, off in normal run

* ---------------------------------------------------------------- PTAT core
* A weak-inversion beta multiplier gives I = Ut ln(8) / R. A weak-inversion
* device fed from it has a conductance I / Ut that follows rhigh, not the
* mobility and Vt, which the reset units and the VREF pseudo-resistor need.
XMQ1  qn     qn    vss   vss sg13_hv_nmos w=50u  l=2u        $ W/L 25, inversion coefficient near 0.05
XMQ2  qp     qn    qs    vss sg13_hv_nmos w=50u  l=2u  m=8   $ K = 8
XRQ   qs     vss   vss       rhigh        w=1u   l=73.7u     $ 108 kOhm for 0.5 uA a branch
XMQ3  qn     qp    vdd   vdd sg13_hv_pmos w=10u  l=4u        $ mirror, long for equal currents
XMQ4  qp     qp    vdd   vdd sg13_hv_pmos w=10u  l=4u        $ diode

* The pull-up stays under the few nanoamperes that MQ6 sinks at the running
* qn even at slow and cold, or MQ7 keeps injecting and the core runs high.
XMQ5A qk3    vss   vdd   vdd sg13_hv_pmos w=0.3u l=100u      $ weak pull-up, 0.3u/300u in total
XMQ5B qk2    vss   qk3   vdd sg13_hv_pmos w=0.3u l=100u
XMQ5C qkick  vss   qk2   vdd sg13_hv_pmos w=0.3u l=100u
XMQ6  qkick  qn    vss   vss sg13_hv_nmos w=50u  l=1u        $ holds qkick low once the core runs
XMQ7  qp     qkick qn    vss sg13_hv_nmos w=1u   l=1u        $ injects start current
XMQ8  ib_rst qp    vdd   vdd sg13_hv_pmos w=10u  l=4u  m=2   $ 1 uA to the reset
XMQ9  ib_flt qp    vdd   vdd sg13_hv_pmos w=5u   l=4u        $ 0.27 uA to the VREF filter replica

* ---------------------------------------------------------------- outputs
XMO1  ib_pre    pbias vdd vdd sg13_hv_pmos w=5u l=4u m=20     $ 20 units, vdsat 0.29 V at fast
XMO3  ib_ota    pbias vdd vdd sg13_hv_pmos w=5u l=4u m=10
XMO4  ib_cmp_lo pbias vdd vdd sg13_hv_pmos w=5u l=4u m=5
XMO5  ib_cmp_hi pbias vdd vdd sg13_hv_pmos w=5u l=4u m=5

* ---------------------------------------------------------------- estimated wire loads (remove when drawn)
CW1   pbias vdd 50f
CW2   nbias vss 20f
CW3   nsrc  vss 10f
CW4   kick  vss 5f

.ends bias
