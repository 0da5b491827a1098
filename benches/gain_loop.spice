gain stage loop phase margin at its closed-loop gain
* =============================================================================
* gain_loop.spice    gain stage loop margin in the shaper network
* =============================================================================
* The shaper passives are built from the kit's rhigh and cap_cmim here, with
* the reset units of the pole-zero network left out, because they are 2 MOhm
* beside a 5 pF capacitor and do not move the loop near its crossover.
.option method=gear reltol=1e-4

* ---- supply, bias and reference
Vdd   vdd   0    {vdd}
Vref  vrefs 0    0.9
* VREF pin: 1 kOhm source, 100 pF decoupling (doc/notes/timestep.rst)
Rref  vrefs vref 1k
Cref vref 0 100p
Xbias ib_pre ib_rst ib_flt ib_ota ib_cmp_lo ib_cmp_hi vdd 0 bias
Vpre  pres  0    0.9
Rpre  pres  pre  1k

* ---- gain stage with its network, loop broken at the output
Xota  vref  sum  out ib_ota vdd 0 gain_ota
XCd   x     pre  cap_cmim w=57.7u l=57.7u
XR1   x     sum  0 rhigh w=1u l=120u
XC2   sum   fb   cap_cmim w=12.65u l=12.65u
XR2   fb    sum  0 r2string
Lbrk  out   fb   1e9
Cbrk  fb    tst  1
Vtst  tst   0    dc 0 ac 1

* ---- next stages: two comparator inputs and the pin
Xlo   out vthl dlo ib_cmp_lo vdd 0 comparator
Xhi   out vthh dhi ib_cmp_hi vdd 0 comparator
Vthl  vthl 0 1.054
Vthh  vthh 0 1.964
Cout  out   0    2p

.subckt r2string a b bn
XU1  a   n1  bn rhigh w=1u l=120u
XU2  n1  n2  bn rhigh w=1u l=120u
XU3  n2  n3  bn rhigh w=1u l=120u
XU4  n3  n4  bn rhigh w=1u l=120u
XU5  n4  n5  bn rhigh w=1u l=120u
XU6  n5  n6  bn rhigh w=1u l=120u
XU7  n6  n7  bn rhigh w=1u l=120u
XU8  n7  n8  bn rhigh w=1u l=120u
XU9  n8  n9  bn rhigh w=1u l=120u
XU10 n9  n10 bn rhigh w=1u l=120u
XU11 n10 n11 bn rhigh w=1u l=120u
XU12 n11 n12 bn rhigh w=1u l=120u
XU13 n12 n13 bn rhigh w=1u l=120u
XU14 n13 n14 bn rhigh w=1u l=120u
XU15 n14 n15 bn rhigh w=1u l=120u
XU16 n15 n16 bn rhigh w=1u l=120u
XU17 n16 n17 bn rhigh w=1u l=120u
XU18 n17 n18 bn rhigh w=1u l=120u
XU19 n18 b   bn rhigh w=1u l=120u
.ends r2string

.control
op
ac dec 50 1 1g
let loop     = -v(out)
let loop_db  = db(loop)
let loop_deg = 180 / pi * cph(loop)
let crossing = -1
meas ac crossing when loop_db=0 fall=last
if crossing lt 0
  echo "gain_loop: no unity crossing"
  quit 1
end
meas ac phase_at find loop_deg at=crossing
let pm_deg = phase_at + 180 + 360 * (phase_at lt -180) - 360 * (phase_at gt 180)
let crossing_mhz = crossing / 1e6
print pm_deg crossing_mhz
.endc
.end
