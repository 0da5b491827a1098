range B gain over range A gain
* =============================================================================
* ratio.spice    gain ratio of the two ranges
* =============================================================================
.option method=gear reltol=1e-4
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
Vrb   rb_s   0 pwl(0 0 60u 0 60.01u {vdd})
Rrb   rb_s   range_b 1k

* ---- 100 fC in range A, 20 fC in range B after the 50 us blanking
Iq 0 in pwl(0 0 10u 0 10.005u 5u 10.015u 5u 10.02u 0 120u 0 120.005u 1u 120.015u 1u 120.02u 0)

.control
op
let bad = (abs(v(in) - v(vref)) gt 0.05) or (abs(v(xdut.pre) - v(vref)) gt 0.05)
if bad
  echo "no valid operating point (IN or PRE away from VREF)"
  quit 1
end

tran 10n 140u
let base_a = -1
let top_a = -1
let base_b = -1
let top_b = -1
meas tran base_a find v(out) at=9.5u
meas tran top_a max v(out) from=10u to=18u
meas tran base_b find v(out) at=119.5u
meas tran top_b max v(out) from=120u to=128u
if (base_a lt 0) or (top_a lt 0) or (base_b lt 0) or (top_b lt 0)
  echo "ratio: peak measure failed"
  quit 1
end
let gain_a = (top_a - base_a) / 100
let gain_b = (top_b - base_b) / 20
let gain_ratio = gain_b / gain_a
print gain_ratio
.endc
.end
