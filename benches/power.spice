idle supply power
* =============================================================================
* power.spice    idle supply power of the channel
* =============================================================================
.include circuits/docafe.spice
.include benches/detector.spice

* ---- pins
Vdd   vdd    0 {vdd}
Vref  vref_s 0 0.9
Rref  vref_s vref 1k
Vlo   lo_s   0 1.054
Rlo   lo_s   vth_lo 1k
Vhi   hi_s   0 1.964
Rhi   hi_s   vth_hi 1k

* ---- channel and loads
Xdet  in detector
Xdut  in out disc_lo disc_hi vth_lo vth_hi vref range_b vdd 0 docafe
Cout  out     0 2p
Clo   disc_lo 0 50f
Chi   disc_hi 0 50f
Vrb   range_b 0 0

.control
op
let bad = (abs(v(in) - v(vref)) gt 0.05) or (abs(v(xdut.pre) - v(vref)) gt 0.05)
if bad
  echo "no valid operating point (IN or PRE away from VREF)"
  quit 1
end

tran 50n 20u
if time[length(time) - 1] lt 20e-6 * 0.999
  echo "power: transient stopped early"
  quit 1
end
let supply = -1
meas tran supply avg i(vdd) from=10u to=20u
let power_mw = -1000 * supply * v(vdd)[0]
if power_mw le 0
  echo "power: supply measure failed"
  quit 1
end
print power_mw
.endc
.end
