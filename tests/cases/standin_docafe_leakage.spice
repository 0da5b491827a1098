* =============================================================================
* standin_docafe_leakage.spice    channel stand-in for the leakage bench test
* =============================================================================
* Not a circuit of the product. PRE is 0.9 V - 1e4 (IN - VREF), fed back to
* IN by standin_rf in parallel with standin_cf. The servo is a transconductance
* standin_gs from IN - PRE into standin_cs, held between the rails as a
* gate is, and the sink of kit devices of standin_docafe_loop.spice, so that
* its loop gain is
* standin_rf standin_gs gm_eff / (s standin_cs (1 + s standin_rf standin_cf)).
* OUT follows wave_a with RANGE_B low and wave_b with it high, about 0.9 V,
* scaled by 1 + standin_slope_a I (or standin_slope_b I) and moved by
* standin_base I, where I is the sink's DC current, taken through a 1 s
* filter so that the pulses do not move it.
.global wave_a wave_b
.subckt docafe in out disc_lo disc_hi vth_lo vth_hi vref settle range_b vdd vss
Vmid  mid  vss  0.9
Epre  pre  mid  vref in 1e4
Rf    in   pre  {standin_rf}
Cf    in   pre  {standin_cf}
Vvg   vg   vss  1
Xrst  in   pre  vg vdd sense standin_leakage_reset
Xpre  vref standin_leakage_filter
Bsig  sig  vss  V = v(wave_a) + u(v(range_b) - 1.65) * (v(wave_b) - v(wave_a))
Bout  out  vss  V = 0.9 + (v(sig) - 0.9) * (1 + 1e-6 * v(sense) * (standin_slope_a + u(v(range_b) - 1.65) * (standin_slope_b - standin_slope_a))) + 1e-6 * v(sense) * standin_base
Rlo   disc_lo vss 1k
Rhi   disc_hi vss 1k
.ends docafe

* ---- servo, sink and the reset's replica gate node; sense is the sink's DC
* current in uA
.subckt standin_leakage_reset in pre vg vdd sense
Rq    vg    vgref 1
Rl    vgref 0     1g
Gs    s1    0     in pre {standin_gs}
Cs    s1    0     {standin_cs}
Rb    s1    vb    1e13
Vb    vb    0     2.9
Bs    sint  0     V = min(max(v(s1), 0), 3.3)
XRSK  vdd   ssrc  0     rhigh w=0.5u l=1100u
XMSK  sd    sint  ssrc  ssrc sg13_hv_pmos w=2u l=8u
XMSL  sd    sd    0     0 sg13_hv_nmos w=0.5u l=20u
Vsk   in    drain 0
XMSO  drain sd    0     0 sg13_hv_nmos w=0.5u l=20u
Bsk   now   0     V = 1e6 * i(vsk)
Rsk   now   sense 1g
Csk   sense 0     1n
.ends standin_leakage_reset

* ---- preamp: VREF filter node vrf at the pin
.subckt standin_leakage_filter vref
Rf  vref  vrf   1
Rl  vrf   0     1g
.ends standin_leakage_filter
