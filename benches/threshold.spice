discriminator threshold error over mismatch
* =============================================================================
* threshold.spice    firing charge of both comparators, range A
* =============================================================================
* Each transient carries one event near each threshold (2 us and 14 us). The
* first pass, at the nominal charges, gives the sample's own gain and the
* predicted firing charges. A secant search on the peak of each comparator
* output, less VDD/2, then runs from the prediction, kept inside the bracket
* once one is found, for at most seven transients in all.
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

Iq 0 in pwl(0 0 2u 0 2.005u {q_lo*50e-9} 2.020u {q_lo*50e-9} 2.025u 0
+ 14u 0 14.005u {q_hi*50e-9} 14.020u {q_hi*50e-9} 14.025u 0)

.control
* search state lives in the constant plot, so it outlasts each analysis
let now_q_lo = 44
let old_q_lo = 0
let old_f_lo = 0
let below_q_lo = -1
let below_f_lo = 0
let above_q_lo = -1
let above_f_lo = 0
let predicted_lo = 0
let next_q_lo = 0
let now_q_hi = 304
let old_q_hi = 0
let old_f_hi = 0
let below_q_hi = -1
let below_f_hi = 0
let above_q_hi = -1
let above_f_hi = 0
let predicted_hi = 0
let next_q_hi = 0
let span_lo = 1.054 - 0.9
let span_hi = 1.964 - 0.9
let pass = 0

while pass lt 7
  op
  let bad = (abs(v(in) - v(vref)) gt 0.05) or (abs(v(xdut.pre) - v(vref)) gt 0.05)
  if bad
    echo "threshold: no valid operating point (IN or PRE away from VREF)"
    quit 1
  end
  tran 50n 26u
  if time[length(time) - 1] lt 26e-6 * 0.999
    echo "threshold: transient stopped early"
    quit 1
  end
  let base = -1
  let top_lo = -1
  let top_hi = -1
  let fire_lo = -1
  let fire_hi = -1
  meas tran base find v(out) at=1.9u
  meas tran top_lo max v(out) from=2u to=8u
  meas tran top_hi max v(out) from=14u to=20u
  meas tran fire_lo max v(disc_lo) from=2u to=12u
  meas tran fire_hi max v(disc_hi) from=14u to=26u
  if (base lt 0) or (top_lo lt 0) or (top_hi lt 0) or (fire_lo lt 0) or (fire_hi lt 0)
    echo "threshold: measure failed"
    quit 1
  end
  let half = v(vdd)[0] / 2
  let f_lo = fire_lo - half
  let f_hi = fire_hi - half
  echo "pass $&pass: low $&now_q_lo fC gives $&f_lo V, high $&now_q_hi fC gives $&f_hi V"

  * first pass: the sample's own gain at each event gives the prediction
  if pass = 0
    let predicted_lo = span_lo / ((top_lo - base) / now_q_lo)
    let predicted_hi = span_hi / ((top_hi - base) / now_q_hi)
  end

  * lo comparator
  if f_lo lt 0
    let below_q_lo = now_q_lo
    let below_f_lo = f_lo
  else
    let above_q_lo = now_q_lo
    let above_f_lo = f_lo
  end
  if pass = 0
    let next_q_lo = predicted_lo
  else
    let slope = (f_lo - old_f_lo) / (now_q_lo - old_q_lo + 1e-12)
    if abs(slope) gt 1e-6
      let next_q_lo = now_q_lo - f_lo / slope
    else
      let next_q_lo = now_q_lo + 2 - 4 * (f_lo gt 0)
    end
    if (below_q_lo ge 0) and (above_q_lo ge 0)
      if (next_q_lo le below_q_lo) or (next_q_lo ge above_q_lo)
        let next_q_lo = below_q_lo - below_f_lo * (above_q_lo - below_q_lo) / (above_f_lo - below_f_lo)
      end
    end
  end
  let old_q_lo = now_q_lo
  let old_f_lo = f_lo

  * hi comparator
  if f_hi lt 0
    let below_q_hi = now_q_hi
    let below_f_hi = f_hi
  else
    let above_q_hi = now_q_hi
    let above_f_hi = f_hi
  end
  if pass = 0
    let next_q_hi = predicted_hi
  else
    let slope = (f_hi - old_f_hi) / (now_q_hi - old_q_hi + 1e-12)
    if abs(slope) gt 1e-6
      let next_q_hi = now_q_hi - f_hi / slope
    else
      let next_q_hi = now_q_hi + 2 - 4 * (f_hi gt 0)
    end
    if (below_q_hi ge 0) and (above_q_hi ge 0)
      if (next_q_hi le below_q_hi) or (next_q_hi ge above_q_hi)
        let next_q_hi = below_q_hi - below_f_hi * (above_q_hi - below_q_hi) / (above_f_hi - below_f_hi)
      end
    end
  end
  let old_q_hi = now_q_hi
  let old_f_hi = f_hi

  let pass = pass + 1
  if pass lt 7
    let now_q_lo = next_q_lo
    let now_q_hi = next_q_hi
    alterparam q_lo = $&now_q_lo
    alterparam q_hi = $&now_q_hi
    reset
  end
end

* the firing charge lies between the last bracket ends
if (below_q_lo lt 0) or (above_q_lo lt 0) or (below_q_hi lt 0) or (above_q_hi lt 0)
  echo "threshold: no bracket found in seven runs"
  quit 1
end
let fire_q_lo = below_q_lo - below_f_lo * (above_q_lo - below_q_lo) / (above_f_lo - below_f_lo)
let fire_q_hi = below_q_hi - below_f_hi * (above_q_hi - below_q_hi) / (above_f_hi - below_f_hi)
let bracket_lo_fc = above_q_lo - below_q_lo
let bracket_hi_fc = above_q_hi - below_q_hi
let error_lo_fc = fire_q_lo - predicted_lo
let error_hi_fc = fire_q_hi - predicted_hi
print predicted_lo predicted_hi fire_q_lo fire_q_hi bracket_lo_fc bracket_hi_fc
print error_lo_fc error_hi_fc
.endc
.end
