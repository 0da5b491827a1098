* =============================================================================
* bias.spice    beta-multiplier bias with start-up
* =============================================================================

.subckt bias ib_pre ib_rst ib_ota ib_cmp_lo ib_cmp_hi vdd vss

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

* ---------------------------------------------------------------- outputs
XMO1  ib_pre    pbias vdd vdd sg13_hv_pmos w=5u l=4u m=20     $ 20 units, vdsat 0.29 V at fast
XMO2  ib_rst    pbias vdd vdd sg13_hv_pmos w=5u l=4u m=1
XMO3  ib_ota    pbias vdd vdd sg13_hv_pmos w=5u l=4u m=10
XMO4  ib_cmp_lo pbias vdd vdd sg13_hv_pmos w=5u l=4u m=5
XMO5  ib_cmp_hi pbias vdd vdd sg13_hv_pmos w=5u l=4u m=5

* ---------------------------------------------------------------- estimated wire loads (remove when drawn)
CW1   pbias vdd 50f
CW2   nbias vss 20f
CW3   nsrc  vss 10f
CW4   kick  vss 5f

.ends bias
