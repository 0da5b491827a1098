range B gain over range A gain
* =============================================================================
* ratio.spice    gain ratio of the two ranges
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
.param q_event = 100

* ---- 100 fC in range A, then 20 fC in range B, each from its own operating point
Iq 0 in pwl(0 0 5u 0 5.005u {q_event*50e-9} 5.020u {q_event*50e-9} 5.025u 0)

.control
save in out vref vdd disc_lo disc_hi xdut.pre xdut.vg xdut.xrst.vgref xdut.xrst.sint xdut.xpre.vrf

* guards in the constant plot
let t_end = -1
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
  * ---------------------------------------------------------------- transient
  tran 20n 15u 0 20n
  let t_end = time[length(time) - 1]
  if t_end lt 15e-6 * 0.999
    echo "ratio: transient stopped at $&t_end s"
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
    echo "ratio: slow node off at the first transient point, its operating point (IN $&off_in, PRE $&off_pre, gate line $&off_vg, VREF filter $&off_vrf V)"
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
