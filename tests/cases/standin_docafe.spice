* =============================================================================
* standin_docafe.spice    channel stand-in for the measurement tests
* =============================================================================
* Not a circuit of the product. It lets a bench's measurement code run on a
* known OUT waveform: OUT follows the global node wave_a with RANGE_B low and
* wave_b with RANGE_B high, which a test case drives with PWL sources, and the
* supply current in mA follows the global node supply_ma. DISC_LO and DISC_HI
* follow wave_lo and wave_hi with RANGE_B low, wave_lo_b and wave_hi_b with it
* high. IN is held at VREF through 1 kOhm, and PRE, the reset gate line, the
* servo integrator and the VREF filter node sit where the benches' checks
* expect them.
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
