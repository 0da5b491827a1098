* =============================================================================
* standin_docafe_overload.spice    channel stand-in for the overload test
* =============================================================================
* Not a circuit of the product. As standin_docafe.spice, except that PRE
* follows the global node wave_lo with RANGE_B low and wave_lo_b with it
* high, so a test case can give PRE a known recovery, and both comparator
* outputs stay low.
.global wave_a wave_b supply_ma wave_lo wave_hi wave_lo_b wave_hi_b
.subckt docafe in out disc_lo disc_hi vth_lo vth_hi vref settle range_b vdd vss
Rin   in  vref 1k
Bpre  pre vss  V = v(wave_lo) + u(v(range_b) - 1.65) * (v(wave_lo_b) - v(wave_lo))
Bout  out vss  V = v(wave_a) + u(v(range_b) - 1.65) * (v(wave_b) - v(wave_a))
Rlo   disc_lo vss 1k
Rhi   disc_hi vss 1k
.ends docafe
