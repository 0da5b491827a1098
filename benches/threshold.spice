discriminator threshold error over mismatch
* =============================================================================
* threshold.spice    firing charge of both comparators, range A
* =============================================================================
* Each transient carries one event near each threshold (3 us and 23 us).
* The first run uses the nominal gain and gives the sample's own gain; the
* next six halve a 24 fC bracket around the charge that this gain predicts.
.include circuits/docafe.spice
.include benches/detector.spice
.param q_lo = 44
.param q_hi = 304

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

Iq 0 in pwl(0 0 3u 0 3.005u {q_lo*50e-9} 3.020u {q_lo*50e-9} 3.025u 0
+ 23u 0 23.005u {q_hi*50e-9} 23.020u {q_hi*50e-9} 23.025u 0)

.control
op
let bad = (abs(v(in) - v(vref)) gt 0.05) or (abs(v(xdut.pre) - v(vref)) gt 0.05)
if bad
  echo "no valid operating point (IN or PRE away from VREF)"
  quit 1
end

let target_lo = 1.054 - 0.9
let target_hi = 1.964 - 0.9
let run = 0
let low_lo = 0
let low_hi = 0
let step = 24
while run < 7
  tran 50n 40u
  let top_lo = -1
  let top_hi = -1
  let fire_lo = -1
  let fire_hi = -1
  meas tran top_lo max v(out) from=3u to=11u
  meas tran top_hi max v(out) from=23u to=31u
  meas tran fire_lo max v(disc_lo) from=3u to=20u
  meas tran fire_hi max v(disc_hi) from=23u to=40u
  if (top_lo lt 0) or (top_hi lt 0) or (fire_lo lt 0) or (fire_hi lt 0)
    echo "threshold: measure failed"
    quit 1
  end
  let half = v(vdd)[0] / 2
  if run = 0
    let gain = (top_hi - top_lo) / (304 - 44)
    let predicted_lo = target_lo / gain
    let predicted_hi = target_hi / gain
    let low_lo = predicted_lo - 12
    let low_hi = predicted_hi - 12
  else
    let step = step / 2
    if fire_lo gt half
      let low_lo = low_lo
    else
      let low_lo = low_lo + step
    end
    if fire_hi gt half
      let low_hi = low_hi
    else
      let low_hi = low_hi + step
    end
  end
  let next_lo = low_lo + step / 2
  let next_hi = low_hi + step / 2
  alterparam q_lo = $&next_lo
  alterparam q_hi = $&next_hi
  reset
  let run = run + 1
end
let error_lo_fc = low_lo + step / 2 - predicted_lo
let error_hi_fc = low_hi + step / 2 - predicted_hi
print error_lo_fc error_hi_fc
.endc
.end
