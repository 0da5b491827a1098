recovery after full-scale pulses in both ranges
* =============================================================================
* recovery.spice    residual from 10 us to 300 us after full scale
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
Vset  settle 0 0
Xdut  in out disc_lo disc_hi vth_lo vth_hi vref settle range_b vdd 0 docafe
Cout  out     0 2p
Clo   disc_lo 0 50f
Chi   disc_hi 0 50f
Vrb   rb_s   0 {range_select * vdd}
Rrb   rb_s   range_b 1k
.param range_select = 0
.param q_full = 400

* ---- full scale, 400 fC in range A and 40 fC in range B, each from its own operating point
Iq 0 in pwl(0 0 5u 0 5.005u {q_full*50e-9} 5.020u {q_full*50e-9} 5.025u 0)

.control
* loop state in the constant plot, so it outlasts each analysis
let op_off = 1
let t_good = 0
let t_end = -1
let t_start_off = 1
* results live in the constant plot, so they outlast each analysis
let residual_a_pct = -1
let residual_b_pct = -1
foreach range 0 1
  alterparam range_select = $range
  if $range gt 0
    alterparam q_full = 40
  else
    alterparam q_full = 400
  end
  reset
  * operating point, again with a larger gmin while ngspice's transient
  * fallback leaves the reset gate line off its replica
  let op_off = 1
  foreach op_gmin 1e-15 1e-13 3e-13 1e-12 3e-12
    if op_off gt 0.015
      reset
      option gmin=$op_gmin abstol=1e-14
      op
      let op_off = abs(v(xdut.vg) - v(xdut.xrst.vgref))
    end
  end
  let bad = (abs(v(in) - v(vref)) gt 0.05) or (abs(v(xdut.pre) - v(vref)) gt 0.05)
  if bad
    echo "no valid operating point (IN or PRE away from VREF)"
    quit 1
  end
  * ngspice's transient fallback for the operating point can leave the reset
  * gate line and the servo unsettled, which gave wrong figures
  if abs(v(xdut.vg) - v(xdut.xrst.vgref)) gt 0.015
    echo "recovery: operating point unsettled (reset gate line off its replica)"
    quit 1
  end
  * transient with 7 ns steps, tried at abstol 1e-12 and then at 1e-14,
  * whose own operating point is the one checked above, then with longer
  * steps. With 20 ns steps about 1 % of the transients stopped with
  * 'timestep too small' on VREF after an event or a comparator edge.
  let t_good = 0
  foreach t_try 1 2 3
    if t_good eq 0
      if $t_try eq 1
        option abstol=1e-12
      else
        option abstol=1e-14
      end
      if $t_try eq 3
        tran 50n 305u 0 20n
      else
        tran 50n 305u 0 7n
      end
      let t_end = -1
      let t_end = time[length(time) - 1]
      let t_start_off = 1
      let t_start_off = abs(v(xdut.vg)[0] - v(xdut.xrst.vgref)[0])
      let t_good = (t_end ge 305e-6 * 0.999) and (t_start_off le 0.015)
      if t_good eq 0
        echo "recovery: transient try $t_try stopped early or started unsettled"
      end
    end
  end
  if t_good eq 0
    echo "recovery: transient stopped early or started unsettled in every try"
    quit 1
  end
  let base = -1
  let top = -1
  let high = -1
  let low = -1
  meas tran base find v(out) at=4.5u
  meas tran top max v(out) from=5u to=13u
  meas tran high max v(out) from=15u to=305u
  meas tran low min v(out) from=15u to=305u
  if (base lt 0) or (top lt 0) or (high lt 0) or (low lt 0)
    echo "recovery: measure failed"
    quit 1
  end
  let amplitude = top - base
  let deviation = high - base
  if base - low gt deviation
    let deviation = base - low
  end
  if $range gt 0
    let residual_b_pct = 100 * deviation / amplitude
  else
    let residual_a_pct = 100 * deviation / amplitude
  end
end
if (residual_a_pct lt 0) or (residual_b_pct lt 0)
  echo "recovery: a range gave no result"
  quit 1
end
print residual_a_pct residual_b_pct
.endc
.end
