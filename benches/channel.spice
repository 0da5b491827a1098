whole channel event sequence, both ranges
* =============================================================================
* channel.spice    event sequence through the whole channel
* =============================================================================
.include circuits/docafe.spice
.include benches/detector.spice

* ---- pins
Vdd   vdd    0 {vdd}
Vref  vref_s 0 0.9
Rref  vref_s vref 1k
Vrb   rb_s   0 pwl(0 0 250u 0 250.01u {vdd})
Rrb   rb_s   range_b 1k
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

* ---- charges: 20, 243.6, 266.3, 341.3 fC in range A, 20 fC in range B
* 20 ns pulses with 5 ns edges, so the area is the peak current times 20 ns
Iq 0 in pwl(0 0
+ 10u 0 10.005u 1u 10.020u 1u 10.025u 0
+ 70u 0 70.005u 12.18u 70.020u 12.18u 70.025u 0
+ 130u 0 130.005u 13.315u 130.020u 13.315u 130.025u 0
+ 190u 0 190.005u 17.065u 190.020u 17.065u 190.025u 0
+ 310u 0 310.005u 1u 310.020u 1u 310.025u 0)

.control
op
let bad = (abs(v(in) - v(vref)) gt 0.05) or (abs(v(xdut.pre) - v(vref)) gt 0.05)
if bad
  echo "channel: no valid operating point (IN or PRE away from VREF)"
  quit 1
end

tran 50n 370u
if time[length(time) - 1] lt 370e-6 * 0.999
  echo "channel: transient stopped early"
  quit 1
end
let half = v(vdd)[0] / 2
compose starts values 10e-6 70e-6 130e-6 190e-6 310e-6
compose want_lo values 0 1 1 1 1
compose want_hi values 0 0 0 1 0
let errors = 0
let fired = 0

* expected decisions, one window per event
let k = 0
while k < 5
  let t0 = starts[k]
  let t1 = t0 + 40e-6
  let peak_lo = -1
  let peak_hi = -1
  meas tran peak_lo max v(disc_lo) from=$&t0 to=$&t1
  meas tran peak_hi max v(disc_hi) from=$&t0 to=$&t1
  if (peak_lo lt 0) or (peak_hi lt 0)
    echo "channel: window measure failed"
    quit 1
  end
  let got_lo = peak_lo gt half
  let got_hi = peak_hi gt half
  let errors = errors + abs(got_lo - want_lo[k]) + abs(got_hi - want_hi[k])
  let fired = fired + got_lo + got_hi
  let k = k + 1
end

* extra pulses, outside the 50 us after the range change
let rises = 0
let n = 1
while n < 20
  let t_lo = -1
  meas tran t_lo when v(disc_lo)=$&half rise=$&n
  if t_lo lt 0
    break
  end
  if (t_lo lt 250e-6) or (t_lo gt 300e-6)
    let rises = rises + 1
  end
  let n = n + 1
end
let n = 1
while n < 20
  let t_hi = -1
  meas tran t_hi when v(disc_hi)=$&half rise=$&n
  if t_hi lt 0
    break
  end
  if (t_hi lt 250e-6) or (t_hi gt 300e-6)
    let rises = rises + 1
  end
  let n = n + 1
end
let errors = errors + abs(rises - fired)

let base_b = -1
meas tran base_b find v(out) at=309u
let baseline_b_mv = 1000 * (base_b - 0.9)
print errors baseline_b_mv
.endc
.end
