discriminator threshold error over mismatch
* =============================================================================
* threshold.spice    firing charge of both comparators, range A
* =============================================================================
* Each transient carries one event near each threshold (2 us and 14 us). The
* first pass, at the nominal charges, gives the sample's own gain and the
* predicted firing charges. A secant search on the peak of each comparator
* output, less VDD/2, then runs from the prediction for at most seven
* transients in all. Until a bracket is found a step is at most 2 fC, doubled
* after each pass, because the comparator output is nearly a step in charge
* and a secant across one side of it can jump far (seen as a 6800 fC error).
* Inside the bracket a secant step that leaves it becomes the bracket's middle.
* With 3 fC a bracket took two more halvings to reach 0.5 fC; with 1 fC an
* error of 5.7 fC (a stand-in case) took more than the seven passes.
* The operating point is checked on the first transient's first point, which
* is that operating point: an op analysis of its own cost as much again as
* a whole pass (11 s of the 12 s a pass takes at typical).
.include circuits/docafe.spice
.include benches/detector.spice
.param q_lo = 44
.param q_hi = 304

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

Iq 0 in pwl(0 0 2u 0 2.005u {q_lo*50e-9} 2.020u {q_lo*50e-9} 2.025u 0
+ 14u 0 14.005u {q_hi*50e-9} 14.020u {q_hi*50e-9} 14.025u 0)

.control
save in out vref vdd disc_lo disc_hi xdut.pre xdut.vg xdut.xrst.vgref xdut.xrst.sint xdut.xpre.vrf

* guards in the constant plot
let op_in = 0
let op_pre = 0
let op_vg = 0
let op_sint = 0
let op_vrf = 0
let t_end = -1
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
* largest step before a bracket is found, doubled after each pass
let step_cap = 2

* ---------------------------------------------------------------- operating point
* The charges start after 2 us, so every pass starts from the same point,
* which the first transient's first point gives.
while pass lt 7
  * ---------------------------------------------------------------- transient
  tran 20n 26u 0 50n
  let t_end = time[length(time) - 1]
  if t_end lt 26e-6 * 0.999
    echo "threshold: transient stopped at $&t_end s"
    quit 1
  end
  if pass = 0
    let off_in = abs(v(in)[0] - v(vref)[0])
    let off_pre = abs(v(xdut.pre)[0] - v(in)[0])
    let off_vg = abs(v(xdut.vg)[0] - v(xdut.xrst.vgref)[0])
    let off_vrf = abs(v(xdut.xpre.vrf)[0] - v(vref)[0])
    * the servo's and the gate buffer's offsets reach 10 mV at 4 sigma
    if (off_in gt 5e-3) or (off_pre gt 15e-3) or (off_vg gt 15e-3) or (off_vrf gt 1e-3)
      echo "threshold: slow node off at the operating point (IN $&off_in, PRE $&off_pre, gate line $&off_vg, VREF filter $&off_vrf V)"
      quit 1
    end
    let op_in = v(in)[0]
    let op_pre = v(xdut.pre)[0]
    let op_vg = v(xdut.vg)[0]
    let op_sint = v(xdut.xrst.sint)[0]
    let op_vrf = v(xdut.xpre.vrf)[0]
  end
  let start_off = abs(v(in)[0] - op_in) + abs(v(xdut.pre)[0] - op_pre) + abs(v(xdut.vg)[0] - op_vg)
  let start_off = start_off + abs(v(xdut.xrst.sint)[0] - op_sint) + abs(v(xdut.xpre.vrf)[0] - op_vrf)
  if start_off gt 1e-3
    echo "threshold: transient starts $&start_off V away from the checked operating point"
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
    let next_q_lo = now_q_lo - f_lo / (slope + 1e-12 * (slope eq 0))
    if (below_q_lo ge 0) and (above_q_lo ge 0)
      * bracketed: the secant step, or the bracket's middle if it leaves the bracket
      if (next_q_lo le below_q_lo) or (next_q_lo ge above_q_lo)
        let next_q_lo = (below_q_lo + above_q_lo) / 2
      end
    else
      * not bracketed yet: toward the threshold, by no more than the step cap
      let dir = 1 - 2 * (f_lo gt 0)
      let step = abs(next_q_lo - now_q_lo)
      if ((next_q_lo - now_q_lo) * dir le 0) or (step gt step_cap)
        let step = step_cap
      end
      let next_q_lo = now_q_lo + dir * step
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
    let next_q_hi = now_q_hi - f_hi / (slope + 1e-12 * (slope eq 0))
    if (below_q_hi ge 0) and (above_q_hi ge 0)
      * bracketed: the secant step, or the bracket's middle if it leaves the bracket
      if (next_q_hi le below_q_hi) or (next_q_hi ge above_q_hi)
        let next_q_hi = (below_q_hi + above_q_hi) / 2
      end
    else
      * not bracketed yet: toward the threshold, by no more than the step cap
      let dir = 1 - 2 * (f_hi gt 0)
      let step = abs(next_q_hi - now_q_hi)
      if ((next_q_hi - now_q_hi) * dir le 0) or (step gt step_cap)
        let step = step_cap
      end
      let next_q_hi = now_q_hi + dir * step
    end
  end
  let old_q_hi = now_q_hi
  let old_f_hi = f_hi

  if pass gt 0
    let step_cap = 2 * step_cap
  end
  let pass = pass + 1
  * both brackets within 0.5 fC: the interpolation below is then good to
  * about 0.1 fC, and every further pass costs an operating point
  if (below_q_lo ge 0) and (above_q_lo ge 0) and (below_q_hi ge 0) and (above_q_hi ge 0)
    if (abs(above_q_lo - below_q_lo) le 0.5) and (abs(above_q_hi - below_q_hi) le 0.5)
      let pass = 7
    end
  end
  if pass lt 7
    let now_q_lo = next_q_lo
    let now_q_hi = next_q_hi
    alterparam q_lo = $&now_q_lo
    alterparam q_hi = $&now_q_hi
    reset
  end
end

* the firing charge lies between the last bracket ends
setplot const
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
