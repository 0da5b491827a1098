* =============================================================================
* standin_docafe.spice    test stand-in for the channel in bench measurement tests
* =============================================================================
* Not a circuit of the product. It lets a bench's measurement code run on a
* known OUT waveform: OUT follows the global node wave_a with RANGE_B low and
* wave_b with RANGE_B high, which a test case drives with PWL sources, and the
* supply current in mA follows the global node supply_ma, and DISC_LO and
* DISC_HI follow wave_lo and wave_hi. IN is held at VREF
* through 1 kOhm, and PRE and the reset gate line sit where the benches'
* operating-point checks expect them.
.global wave_a wave_b supply_ma wave_lo wave_hi
.subckt docafe in out disc_lo disc_hi vth_lo vth_hi vref range_b vdd vss
Rin   in  vref 1k
Vpre  pre vss  0.9
Vvg   vg  vss  1
Xrst  vg  standin_gate_replica
Bout  out vss  V = v(wave_a) + u(v(range_b) - 1.65) * (v(wave_b) - v(wave_a))
Blo   disc_lo vss  V = v(wave_lo)
Bhi   disc_hi vss  V = v(wave_hi)
Bsup  vdd vss  I = 1e-3 * v(supply_ma)
.ends docafe

* the reset's replica gate node, vgref, at the gate line's voltage
.subckt standin_gate_replica vg
Rq  vg    vgref 1
Rl  vgref 0     1g
.ends standin_gate_replica
