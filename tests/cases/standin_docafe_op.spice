* =============================================================================
* standin_docafe_op.spice    channel stand-in with no range B operating point
* =============================================================================
* Not a circuit of the product. As standin_docafe.spice, with one node that
* has no real DC solution in range B: its 1 Ohm carries v(x)^2 + c, where c
* is 0 in range A (roots 0 and 1 V) and 1 in range B (none).
.global wave_a wave_b supply_ma wave_lo wave_hi wave_lo_b wave_hi_b
.subckt docafe in out disc_lo disc_hi vth_lo vth_hi vref settle range_b vdd vss
Rin   in  vref 1k
Vpre  pre vss  0.9
Vvg   vg  vss  1
Xrst  vg  standin_reset
Xpre  vref standin_filter
Bout  out vss  V = v(wave_a) + u(v(range_b) - 1.65) * (v(wave_b) - v(wave_a))
Blo   disc_lo vss  V = v(wave_lo) + u(v(range_b) - 1.65) * (v(wave_lo_b) - v(wave_lo))
Bhi   disc_hi vss  V = v(wave_hi) + u(v(range_b) - 1.65) * (v(wave_hi_b) - v(wave_hi))
Bsup  vdd vss  I = 1e-3 * v(supply_ma)
Rx    x   vss  1
Bx    vss x    I = v(x) * v(x) + u(v(range_b) - 1.65)
.ends docafe

* ---- reset: replica gate node vgref at the gate line, servo integrator sint
.subckt standin_reset vg
Rq  vg    vgref 1
Rl  vgref 0     1g
Vs  sint  0     1
.ends standin_reset

* ---- preamp: VREF filter node vrf at the pin
.subckt standin_filter vref
Rf  vref  vrf   1
Rl  vrf   0     1g
.ends standin_filter
