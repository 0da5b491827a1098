discriminator threshold error over mismatch
* =============================================================================
* threshold.spice    firing charge of both comparators, range A
* =============================================================================
* The whole search runs in one transient from one operating point, which
* costs about as much as ten passes. Each pass holds an event near the low
* threshold 2 us into it and one near the high threshold at 14 us, and lasts
* 5 ms. A high event pulls PRE down for hundreds of microseconds at slow, and
* the leakage servo takes milliseconds to forget it, so passes closer than a
* few milliseconds read the high threshold up to 0.3 fC off and, at slow,
* walked PRE off its baseline (doc/notes/threshold_search.rst). The
* transient stops after each pass, alter sets the next pass's charges on
* the two charge sources, and resume carries on from the same state. The
* pulse shapes, with breakpoints that keep the steps short across each peak
* and while the comparators switch back, are written out by
* tools/threshold_events.py; between them the steps reach 20 us.
*
* The first pass, at the nominal charges, gives the sample's own gain and the
* predicted firing charges, and the search starts 2 fC above them, about
* the overdrive that a comparator needs on a shaped pulse. A secant search
* on the peak of each comparator output, less VDD/2, then runs from there.
* Until a bracket is found a step is at most 1 fC, doubled after each pass,
* because the comparator output is nearly a step in charge and a secant
* across one side of it can jump far (seen as a 6800 fC error). Inside the
* bracket a secant step that leaves it becomes the bracket's middle. The
* first pass takes no part in the brackets. The search ends when both
* brackets are within 0.2 fC, and the high comparator gets no more events
* once its own is.
*
* Both events of a pass are counted from OUT's level just before the low
* one, so the high event, 12 us later, rides on the low event's tail as it
* did in the search that ran one transient a pass, and the two give the same
* figures (doc/notes/threshold_search.rst). What is left of the passes
* before moves that level too, so its offset from OUT at the operating
* point, over the gain, is added to both charges.
.include circuits/docafe.spice
.include benches/detector.spice

* ---- pins
* VREF pin: 1 kOhm source, 100 pF decoupling (doc/notes/timestep.rst)
Vdd   vdd    0 {vdd}
Vref  vref_s 0 0.9
Rref  vref_s vref 1k
Cref vref 0 100p
Vset  set_s  0 0
Rset  set_s  settle 1k
Vlo   lo_s   0 1.054
Rlo   lo_s   vth_lo 1k
Vhi   hi_s   0 1.964
Rhi   hi_s   vth_hi 1k

* ---- channel and loads
Xdet  in detector
Xdut  in out disc_lo disc_hi vth_lo vth_hi vref settle range_b vdd 0 docafe
Cout  out     0 2p
Clo   disc_lo 0 50f
Chi   disc_hi 0 50f
Vrb   rb_s   0 0
Rrb   rb_s   range_b 1k

* ---- events, 20 ns current pulses of q fC, one of each kind a pass
.include benches/threshold_events.spice
Vqlo  q_lo     0 44
Vqhi  q_hi     0 304
Bq    0 in I = 50n * (v(q_lo) * v(shape_lo) + v(q_hi) * v(shape_hi))

.control
save in out vref vdd disc_lo disc_hi xdut.pre xdut.vg xdut.xrst.vgref xdut.xrst.sint xdut.xpre.vrf

* ---------------------------------------------------------------- search state
let period = 5e-3
let last_pass = 13
let now_q_lo = 44
let eff_q_lo = 44
let old_q_lo = 0
let old_f_lo = 0
let below_q_lo = -1
let below_f_lo = 0
let above_q_lo = -1
let above_f_lo = 0
let predicted_lo = 0
let next_q_lo = 0
let gain_lo = 0
let shift_lo = 0
let now_q_hi = 304
let eff_q_hi = 304
let old_q_hi = 0
let old_f_hi = 0
let below_q_hi = -1
let below_f_hi = 0
let above_q_hi = -1
let above_f_hi = 0
let predicted_hi = 0
let next_q_hi = 0
let gain_hi = 0
let shift_hi = 0
let span_lo = 1.054 - 0.9
let span_hi = 1.964 - 0.9
let base_op = 0
let drift_fc = 0
let pass = 0
let done = 0
let found_lo = 0
let found_hi = 0
* largest step before a bracket is found, doubled after each pass
let step_cap = 1
* A comparator needs about 7 mV above its threshold to fire on a shaped
* pulse, 2 fC in range A, so the search starts there.
let overdrive = 2

* ---------------------------------------------------------------- passes
stop when time > 28u
tran 20n 70m 0 20u
while done = 0
  let t0 = pass * period
  let t_stop = t0 + 28e-6
  if pass gt 0
    delete all
    stop when time > $&t_stop
    resume
  end
  let t_end = time[length(time) - 1]
  if t_end lt t_stop
    echo "threshold: transient stopped at $&t_end s in pass $&pass"
    quit 1
  end

  * the transient's first point is its operating point
  if pass = 0
    let off_in = abs(v(in)[0] - v(vref)[0])
    let off_pre = abs(v(xdut.pre)[0] - v(in)[0])
    let off_vg = abs(v(xdut.vg)[0] - v(xdut.xrst.vgref)[0])
    let off_vrf = abs(v(xdut.xpre.vrf)[0] - v(vref)[0])
    * the servo's and the gate buffer's offsets reach 11 and 13 mV at 4 sigma
    if (off_in gt 5e-3) or (off_pre gt 15e-3) or (off_vg gt 15e-3) or (off_vrf gt 1e-3)
      echo "threshold: slow node off at the operating point (IN $&off_in, PRE $&off_pre, gate line $&off_vg, VREF filter $&off_vrf V)"
      quit 1
    end
    let base_op = v(out)[0]
  end

  * ---- this pass's two events
  let t_lo = t0 + 2e-6
  let t_hi = t0 + 14e-6
  let at_base_lo = t_lo - 0.1e-6
  let at_base_hi = t_hi - 0.1e-6
  let to_top_lo = t_lo + 6e-6
  let to_top_hi = t_hi + 6e-6
  let to_fire_lo = t_lo + 10e-6
  let to_fire_hi = t_hi + 12e-6
  let base_lo = -1
  let base_hi = -1
  let fire_lo = -1
  let fire_hi = -1
  meas tran base_lo find v(out) at=$&at_base_lo
  meas tran base_hi find v(out) at=$&at_base_hi
  meas tran fire_lo max v(disc_lo) from=$&t_lo to=$&to_fire_lo
  meas tran fire_hi max v(disc_hi) from=$&t_hi to=$&to_fire_hi
  if (base_lo lt 0) or (base_hi lt 0) or (fire_lo lt 0) or (fire_hi lt 0)
    echo "threshold: measure failed in pass $&pass"
    quit 1
  end
  * each peak from a parabola through the highest time point and its two
  * neighbours
  let top_lo = base_lo + 1
  let top_hi = base_hi + 1
  if found_lo = 0
    let window = (time ge t_lo) * (time le to_top_lo)
    let masked = v(out) * window
    let sampled = vecmax(masked)
    let index = vecmax((masked ge sampled) * vector(length(time)))
    let y0 = v(out)[index - 1]
    let y1 = v(out)[index]
    let y2 = v(out)[index + 1]
    let x0 = time[index - 1]
    let x1 = time[index]
    let x2 = time[index + 1]
    let s1 = (y1 - y0) / (x1 - x0)
    let curve = ((y2 - y1) / (x2 - x1) - s1) / (x2 - x0)
    let top_lo = sampled
    if curve lt 0
      let t_peak = (x0 + x1) / 2 - s1 / (2 * curve)
      let top_lo = y0 + s1 * (t_peak - x0) + curve * (t_peak - x0) * (t_peak - x1)
    end
  end
  if found_hi = 0
    let window = (time ge t_hi) * (time le to_top_hi)
    let masked = v(out) * window
    let sampled = vecmax(masked)
    let index = vecmax((masked ge sampled) * vector(length(time)))
    let y0 = v(out)[index - 1]
    let y1 = v(out)[index]
    let y2 = v(out)[index + 1]
    let x0 = time[index - 1]
    let x1 = time[index]
    let x2 = time[index + 1]
    let s1 = (y1 - y0) / (x1 - x0)
    let curve = ((y2 - y1) / (x2 - x1) - s1) / (x2 - x0)
    let top_hi = sampled
    if curve lt 0
      let t_peak = (x0 + x1) / 2 - s1 / (2 * curve)
      let top_hi = y0 + s1 * (t_peak - x0) + curve * (t_peak - x0) * (t_peak - x1)
    end
  end
  if (top_lo le base_lo) or (top_hi le base_hi)
    echo "threshold: no pulse at OUT in pass $&pass"
    quit 1
  end

  let half = v(vdd)[0] / 2
  let f_lo = fire_lo - half
  let f_hi = fire_hi - half

  * first pass: the sample's own gain at each event gives the prediction
  if pass = 0
    let gain_lo = (top_lo - base_lo) / now_q_lo
    let gain_hi = (top_hi - base_lo) / now_q_hi
    if (gain_lo le 0) or (gain_hi le 0)
      echo "threshold: no gain in the first pass"
      quit 1
    end
    let predicted_lo = span_lo / gain_lo
    let predicted_hi = span_hi / gain_hi
  end

  * charges counted from the operating point's baseline
  let shift_lo = (base_lo - base_op) / gain_lo
  let shift_hi = (base_lo - base_op) / gain_hi
  let eff_q_lo = now_q_lo + shift_lo
  let eff_q_hi = now_q_hi + shift_hi
  if abs(shift_lo) gt drift_fc
    let drift_fc = abs(shift_lo)
  end
  if abs(shift_hi) gt drift_fc
    let drift_fc = abs(shift_hi)
  end
  echo "pass $&pass: low $&eff_q_lo fC gives $&f_lo V, high $&eff_q_hi fC gives $&f_hi V"

  * lo comparator
  if found_lo = 0
    if pass = 0
      let next_q_lo = predicted_lo + overdrive
    else
      if f_lo lt 0
        let below_q_lo = eff_q_lo
        let below_f_lo = f_lo
      else
        let above_q_lo = eff_q_lo
        let above_f_lo = f_lo
      end
      let slope = (f_lo - old_f_lo) / (eff_q_lo - old_q_lo + 1e-12)
      let next_q_lo = eff_q_lo - f_lo / (slope + 1e-12 * (slope eq 0))
      if (below_q_lo ge 0) and (above_q_lo ge 0)
        * bracketed: the secant step, or the bracket's middle if it leaves the bracket
        if (next_q_lo le below_q_lo) or (next_q_lo ge above_q_lo)
          let next_q_lo = (below_q_lo + above_q_lo) / 2
        end
      else
        * not bracketed yet: toward the threshold, by no more than the step cap
        let dir = 1 - 2 * (f_lo gt 0)
        let step = abs(next_q_lo - eff_q_lo)
        if ((next_q_lo - eff_q_lo) * dir le 0) or (step gt step_cap)
          let step = step_cap
        end
        let next_q_lo = eff_q_lo + dir * step
      end
    end
    let old_q_lo = eff_q_lo
    let old_f_lo = f_lo
  end

  * hi comparator
  if found_hi = 0
    if pass = 0
      let next_q_hi = predicted_hi + overdrive
    else
      if f_hi lt 0
        let below_q_hi = eff_q_hi
        let below_f_hi = f_hi
      else
        let above_q_hi = eff_q_hi
        let above_f_hi = f_hi
      end
      let slope = (f_hi - old_f_hi) / (eff_q_hi - old_q_hi + 1e-12)
      let next_q_hi = eff_q_hi - f_hi / (slope + 1e-12 * (slope eq 0))
      if (below_q_hi ge 0) and (above_q_hi ge 0)
        * bracketed: the secant step, or the bracket's middle if it leaves the bracket
        if (next_q_hi le below_q_hi) or (next_q_hi ge above_q_hi)
          let next_q_hi = (below_q_hi + above_q_hi) / 2
        end
      else
        * not bracketed yet: toward the threshold, by no more than the step cap
        let dir = 1 - 2 * (f_hi gt 0)
        let step = abs(next_q_hi - eff_q_hi)
        if ((next_q_hi - eff_q_hi) * dir le 0) or (step gt step_cap)
          let step = step_cap
        end
        let next_q_hi = eff_q_hi + dir * step
      end
    end
    let old_q_hi = eff_q_hi
    let old_f_hi = f_hi
  end

  if pass gt 0
    let step_cap = 2 * step_cap
  end

  * brackets within 0.2 fC
  if (below_q_lo ge 0) and (above_q_lo ge 0)
    if abs(above_q_lo - below_q_lo) le 0.2
      let found_lo = 1
    end
  end
  if (below_q_hi ge 0) and (above_q_hi ge 0)
    if abs(above_q_hi - below_q_hi) le 0.2
      let found_hi = 1
    end
  end
  if (found_lo = 1) and (found_hi = 1)
    let done = 1
  end
  * a firing charge 30 fC from the prediction is three times the limit, and
  * a search that has to go that far found no working comparator
  if (abs(next_q_lo - predicted_lo) gt 30) or (abs(next_q_hi - predicted_hi) gt 30)
    let done = 1
  end
  if pass ge last_pass
    let done = 1
  end
  if done = 0
    * the next event starts from the baseline this one had
    * the low event stays, at its bracket's middle once found, because the
    * high event's figure includes its tail
    if found_lo = 1
      let next_q_lo = (below_q_lo + above_q_lo) / 2
    end
    let now_q_lo = next_q_lo - shift_lo
    let now_q_hi = (next_q_hi - shift_hi) * (1 - found_hi)
    alter vqlo dc = $&now_q_lo
    alter vqhi dc = $&now_q_hi
    let pass = pass + 1
  end
end

* ---------------------------------------------------------------- result
* the firing charge lies between the last bracket ends
setplot const
let passes = pass + 1
if (below_q_lo lt 0) or (above_q_lo lt 0) or (below_q_hi lt 0) or (above_q_hi lt 0)
  echo "threshold: no bracket found within 30 fC of the prediction in $&passes passes"
  quit 1
end
let fire_q_lo = below_q_lo - below_f_lo * (above_q_lo - below_q_lo) / (above_f_lo - below_f_lo)
let fire_q_hi = below_q_hi - below_f_hi * (above_q_hi - below_q_hi) / (above_f_hi - below_f_hi)
let bracket_lo_fc = above_q_lo - below_q_lo
let bracket_hi_fc = above_q_hi - below_q_hi
let error_lo_fc = fire_q_lo - predicted_lo
let error_hi_fc = fire_q_hi - predicted_hi
print predicted_lo predicted_hi fire_q_lo fire_q_hi bracket_lo_fc bracket_hi_fc passes drift_fc
print error_lo_fc error_hi_fc
.endc
.end
