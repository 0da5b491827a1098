* =============================================================================
* standin_docafe_loop.spice    channel stand-in for the preamp loop tests
* =============================================================================
* Not a circuit of the product. PRE is -A(s) (IN - VREF) around 0.9 V, with
* A(s) = A0 / ((1 + s/p1) (1 + s/p2)), where A0, p1 and the second pole of
* each range (p2a with RANGE_B low, p2b with it high) are the parameters
* standin_a0, standin_p1, standin_p2a and standin_p2b that a test sets. A
* resistor standin_rf from IN to PRE stands for the reset. The servo is a
* transconductance standin_gs from IN - PRE into standin_cs, an optional pole
* at standin_pole_hz, and a sink of kit devices on IN built as the reset
* cell's (PMOS V-to-I on rhigh, NMOS mirror), so that its loop gain
* is standin_rf standin_gs gm_eff / s Cs.
.subckt docafe in out disc_lo disc_hi vth_lo vth_hi vref settle range_b vdd vss
E1    n1  vss  vref in {standin_a0}
R1    n1  n2   1k
C1    n2  vss  {1 / (6.283185307 * 1k * standin_p1)}
E2a   n3a vss  n2 vss 1
R2a   n3a n4a  1k
C2a   n4a vss  {1 / (6.283185307 * 1k * standin_p2a)}
E2b   n3b vss  n2 vss 1
R2b   n3b n4b  1k
C2b   n4b vss  {1 / (6.283185307 * 1k * standin_p2b)}
Bpre  pre vss  V = 0.9 + v(n4a) + u(v(range_b) - 1.65) * (v(n4b) - v(n4a))
Rf    in  pre  {standin_rf}
Vvg   vg  vss  1
Xrst  in  pre  vg vdd standin_loop_reset
Xpre  vref standin_loop_filter
Rout  out  vss 1k
Rlo   disc_lo vss 1k
Rhi   disc_hi vss 1k
.ends docafe

* ---- servo and the reset's replica gate node
* A lower sink gate draws more current, so the integrator falls while IN is
* above PRE. Vb sits near the sink gate at 1 nA. The gate is held between the
* rails: unbounded, it found a second operating point far above VDD.
.subckt standin_loop_reset in pre vg vdd
Rq    vg    vgref 1
Rl    vgref 0     1g
Gs    s1    0     in pre {standin_gs}
Cs    s1    0     {standin_cs}
Rb    s1    vb    1e13
Vb    vb    0     2.9
Bs    s2    0     V = min(max(v(s1), 0), 3.3)
Rp    s2    sint  1k
Cp    sint  0     {1 / (6.283185307 * 1k * standin_pole_hz)}
XRSK  vdd   ssrc  0     rhigh w=0.5u l=1100u
XMSK  sd    sint  ssrc  ssrc sg13_hv_pmos w=2u l=8u
XMSL  sd    sd    0     0 sg13_hv_nmos w=0.5u l=20u
XMSO  in    sd    0     0 sg13_hv_nmos w=0.5u l=20u
.ends standin_loop_reset

* ---- preamp: VREF filter node vrf at the pin
.subckt standin_loop_filter vref
Rf  vref  vrf   1
Rl  vrf   0     1g
.ends standin_loop_filter
