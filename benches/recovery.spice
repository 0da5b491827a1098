recovery after full-scale pulses in both ranges
* =============================================================================
* recovery.spice    residual from 10 us to 300 us after full scale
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
Vrb   rb_s   0 pwl(0 0 320u 0 320.01u {vdd})
Rrb   rb_s   range_b 1k

* ---- 400 fC in range A, 40 fC in range B
Iq 0 in pwl(0 0 10u 0 10.005u 20u 10.015u 20u 10.02u 0 400u 0 400.005u 2u 400.015u 2u 400.02u 0)

.control
op
let bad = (abs(v(in) - v(vref)) gt 0.05) or (abs(v(xdut.pre) - v(vref)) gt 0.05)
if bad
  echo "no valid operating point (IN or PRE away from VREF)"
  quit 1
end

tran 10n 700u
let worst = 0
foreach start 10e-6 400e-6
  let tb = $start - 0.5e-6
  let tp = $start + 8e-6
  let t1 = $start + 10e-6
  let t2 = $start + 300e-6
  let base = -1
  let top = -1
  let high = -1
  let low = -1
  meas tran base find v(out) at=$&tb
  meas tran top max v(out) from=$start to=$&tp
  meas tran high max v(out) from=$&t1 to=$&t2
  meas tran low min v(out) from=$&t1 to=$&t2
  if (base lt 0) or (top lt 0) or (high lt 0) or (low lt 0)
    echo "recovery: measure failed"
    quit 1
  end
  let amplitude = top - base
  let deviation = high - base
  if base - low gt deviation
    let deviation = base - low
  end
  let residual = 100 * deviation / amplitude
  if $start lt 100e-6
    let residual_a_pct = residual
  else
    let residual_b_pct = residual
  end
end
print residual_a_pct residual_b_pct
.endc
.end
