supply steps of 0.3 V with no event, both ranges
* =============================================================================
* supply_step.spice    false pulses and baseline on supply steps
* =============================================================================
.include circuits/docafe.spice
.include benches/detector.spice

* ---- supply levels
* The step stays inside 2.7 to 3.6 V: from the corner's supply down by 0.3 V
* and back, or from 0.3 V above it where that would leave the range (slow).
.param v_high = {vdd - 0.3 < 2.69 ? vdd + 0.3 : vdd}
.param v_low  = {v_high - 0.3}

Vdd   vdd    0 pwl(0 {v_high} 20u {v_high} 21u {v_low} 220u {v_low} 221u {v_high})
Vset  set_s  0 0
Vlo   lo_s   0 0.95
Vhi   hi_s   0 1.964

* ---- channel
* One channel, run in range A and then in range B. With both ranges as two
* channels in one deck, the operating point at slow failed once the
* comparator's hysteresis switches followed its outputs through a lag
* (doc/notes/timestep.rst, section 7); each channel alone finds it.
.param range_select = 0
Vref_s  vref_s  0 0.9
* VREF pin: 1 kOhm source, 100 pF decoupling (doc/notes/timestep.rst)
Rref    vref_s  vref  1k
Cref    vref    0     100p
Rset    set_s   settle 1k
* RANGE_B high follows the stepped supply, as logic on the same supply would
Erb     rb_s    0     vdd 0 {range_select}
Rrb     rb_s    range_b 1k
Rlo     lo_s    vth_lo  1k
Rhi     hi_s    vth_hi  1k
Xdet    in detector
Xdut    in out disc_lo disc_hi vth_lo vth_hi vref settle range_b vdd 0 docafe
Cout    out     0 2p
Clo     disc_lo 0 50f
Chi     disc_hi 0 50f

.control
save vdd in out vref disc_lo disc_hi xdut.pre xdut.vg xdut.xrst.vgref xdut.xrst.sint xdut.xpre.vrf

* guards in the constant plot
let false_pulses = 0
let false_a = -1
let false_b = -1
let excursion_a_mv = -1
let excursion_b_mv = -1

foreach range 0 1
  alterparam range_select = $range
  reset

  * -------------------------------------------------------------- steps
  tran 20n 420u 0 50n
  let t_end = time[length(time) - 1]
  if t_end lt 420e-6 * 0.999
    echo "supply_step: range $range transient stopped at $&t_end s"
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
    echo "supply_step: slow node of range $range off at the first transient point, its operating point (IN $&off_in, PRE $&off_pre, gate line $&off_vg, VREF filter $&off_vrf V)"
    quit 1
  end

  * -------------------------------------------------------------- false pulses
  * half the lower supply, which a comparator output crosses at either level
  let half = vecmin(v(vdd)) / 2
  let pulses = 0
  let n = 1
  while n lt 20
    let edge = -1
    meas tran edge when v(disc_lo)=$&half rise=$&n
    if edge lt 0
      break
    end
    let pulses = pulses + 1
    let n = n + 1
  end
  let n = 1
  while n lt 20
    let edge = -1
    meas tran edge when v(disc_hi)=$&half rise=$&n
    if edge lt 0
      break
    end
    let pulses = pulses + 1
    let n = n + 1
  end
  * an output already high at the start has no rising edge to count
  if (v(disc_lo)[0] gt half) or (v(disc_hi)[0] gt half)
    let pulses = pulses + 1
  end

  * -------------------------------------------------------------- baseline excursion
  let excursion = 1000 * vecmax(abs((v(out) - v(vref)) - (v(out)[0] - v(vref)[0])))
  if $range gt 0
    let false_b = pulses
    let excursion_b_mv = excursion
  else
    let false_a = pulses
    let excursion_a_mv = excursion
  end
end

setplot const
if (false_a lt 0) or (false_b lt 0) or (excursion_a_mv lt 0) or (excursion_b_mv lt 0)
  echo "supply_step: a range gave no result"
  quit 1
end
let false_pulses = false_a + false_b
print excursion_a_mv excursion_b_mv false_a false_b false_pulses
.endc
.end
