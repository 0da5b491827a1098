recovery after full-scale pulses in both ranges
* =============================================================================
* recovery.spice    residual from 10 us to 300 us after full scale
* =============================================================================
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
Vrb   rb_s   0 {range_select * vdd}
Rrb   rb_s   range_b 1k
.param range_select = 0
.param q_full = 400

* ---- full scale, 400 fC in range A and 40 fC in range B, each from its own operating point
Iq 0 in pwl(0 0 5u 0 5.005u {q_full*50e-9} 5.020u {q_full*50e-9} 5.025u 0)

.control
save in out vref vdd disc_lo disc_hi xdut.pre xdut.vg xdut.xrst.vgref xdut.xrst.sint xdut.xpre.vrf

* guards in the constant plot
let t_end = -1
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
  * ---------------------------------------------------------------- transient
  tran 20n 305u 0 50n
  let t_end = time[length(time) - 1]
  if t_end lt 305e-6 * 0.999
    echo "recovery: transient stopped at $&t_end s"
    quit 1
  end
  * The transient's first point is its operating point; the slow nodes are
  * checked there, which saves an op analysis of their own.
  let off_in = abs(v(in)[0] - v(vref)[0])
  let off_pre = abs(v(xdut.pre)[0] - v(in)[0])
  let off_vg = abs(v(xdut.vg)[0] - v(xdut.xrst.vgref)[0])
  let off_vrf = abs(v(xdut.xpre.vrf)[0] - v(vref)[0])
  * the servo's and the gate buffer's offsets reach 11 and 13 mV at 4 sigma
  if (off_in gt 5e-3) or (off_pre gt 15e-3) or (off_vg gt 15e-3) or (off_vrf gt 1e-3)
    echo "recovery: slow node off at the first transient point, its operating point (IN $&off_in, PRE $&off_pre, gate line $&off_vg, VREF filter $&off_vrf V)"
    quit 1
  end
  let base = -1
  let top = -1
  let high = -1
  let low = -1
  let opening = -1
  meas tran base find v(out) at=4.5u
  meas tran top max v(out) from=5u to=13u
  meas tran high max v(out) from=15u to=305u
  meas tran low min v(out) from=15u to=305u
  meas tran opening find v(out) at=15u
  if (base lt 0) or (top lt 0) or (high lt 0) or (low lt 0) or (opening lt 0)
    echo "recovery: measure failed"
    quit 1
  end
  * the window's extremes are taken at time steps, so its opening value,
  * where the tail is steepest, is read on its own
  if opening gt high
    let high = opening
  end
  if opening lt low
    let low = opening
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
