range B gain over range A gain
* =============================================================================
* ratio.spice    gain ratio of the two ranges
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
.param q_event = 100

* ---- 100 fC in range A, then 20 fC in range B, each from its own operating point
Iq 0 in pwl(0 0 5u 0 5.005u {q_event*50e-9} 5.020u {q_event*50e-9} 5.025u 0)

.control
* loop state in the constant plot, so it outlasts each analysis
let op_off = 1
let t_good = 0
let t_end = -1
let t_start_off = 1
* results live in the constant plot, so they outlast each analysis
let gain_a = -1
let gain_b = -1
foreach range 0 1
  alterparam range_select = $range
  if $range gt 0
    alterparam q_event = 20
  else
    alterparam q_event = 100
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
    echo "ratio: operating point unsettled (reset gate line off its replica)"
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
        tran 50n 15u 0 20n
      else
        tran 50n 15u 0 7n
      end
      let t_end = -1
      let t_end = time[length(time) - 1]
      let t_start_off = 1
      let t_start_off = abs(v(xdut.vg)[0] - v(xdut.xrst.vgref)[0])
      let t_good = (t_end ge 15e-6 * 0.999) and (t_start_off le 0.015)
      if t_good eq 0
        echo "ratio: transient try $t_try stopped early or started unsettled"
      end
    end
  end
  if t_good eq 0
    echo "ratio: transient stopped early or started unsettled in every try"
    quit 1
  end
  let base = -1
  let top = -1
  meas tran base find v(out) at=4.5u
  meas tran top max v(out) from=5u to=13u
  if (base lt 0) or (top lt 0)
    echo "ratio: peak measure failed"
    quit 1
  end
  if $range gt 0
    let gain_b = (top - base) / 20
  else
    let gain_a = (top - base) / 100
  end
end
if (gain_a lt 0) or (gain_b lt 0)
  echo "ratio: a range gave no result"
  quit 1
end
let gain_ratio = gain_b / gain_a
print gain_ratio
.endc
.end
