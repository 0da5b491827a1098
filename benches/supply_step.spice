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

* ---- range A channel
Vref_a  vref_as  0 0.9
* VREF pin: 1 kOhm source, 100 pF decoupling (doc/notes/timestep.rst)
Rref_a  vref_as  vref_a  1k
Cref_a vref_a 0 100p
Rset_a  set_s    settle_a 1k
Rrb_a   0        range_a_b 1k
Rlo_a   lo_s     vth_lo_a 1k
Rhi_a   hi_s     vth_hi_a 1k
Xdet_a  in_a detector
Xdut_a  in_a out_a disc_lo_a disc_hi_a vth_lo_a vth_hi_a vref_a settle_a range_a_b vdd 0 docafe
Cout_a  out_a     0 2p
Clo_a   disc_lo_a 0 50f
Chi_a   disc_hi_a 0 50f

* ---- range B channel
Vref_b  vref_bs  0 0.9
Rref_b  vref_bs  vref_b  1k
Cref_b vref_b 0 100p
Rset_b  set_s    settle_b 1k
Rrb_b   vdd      range_b_b 1k
Rlo_b   lo_s     vth_lo_b 1k
Rhi_b   hi_s     vth_hi_b 1k
Xdet_b  in_b detector
Xdut_b  in_b out_b disc_lo_b disc_hi_b vth_lo_b vth_hi_b vref_b settle_b range_b_b vdd 0 docafe
Cout_b  out_b     0 2p
Clo_b   disc_lo_b 0 50f
Chi_b   disc_hi_b 0 50f

.control
save vdd in_a out_a vref_a disc_lo_a disc_hi_a xdut_a.pre xdut_a.vg xdut_a.xrst.vgref xdut_a.xrst.sint xdut_a.xpre.vrf
save in_b out_b vref_b disc_lo_b disc_hi_b xdut_b.pre xdut_b.vg xdut_b.xrst.vgref xdut_b.xrst.sint xdut_b.xpre.vrf

* guards in the constant plot
let t_end = -1

* ---------------------------------------------------------------- steps
tran 20n 420u 0 50n
let t_end = time[length(time) - 1]
if t_end lt 420e-6 * 0.999
  echo "supply_step: transient stopped at $&t_end s"
  quit 1
end
* The transient's first point is its operating point; the slow nodes are
* checked there, which saves an op analysis of their own.
let off_in = abs(v(in_a)[0] - v(vref_a)[0])
let off_pre = abs(v(xdut_a.pre)[0] - v(in_a)[0])
let off_vg = abs(v(xdut_a.vg)[0] - v(xdut_a.xrst.vgref)[0])
let off_vrf = abs(v(xdut_a.xpre.vrf)[0] - v(vref_a)[0])
* the servo's and the gate buffer's offsets reach 10 mV at 4 sigma
if (off_in gt 5e-3) or (off_pre gt 15e-3) or (off_vg gt 15e-3) or (off_vrf gt 1e-3)
  echo "supply_step: slow node of range A off at the first transient point, its operating point (IN $&off_in, PRE $&off_pre, gate line $&off_vg, VREF filter $&off_vrf V)"
  quit 1
end
let off_in = abs(v(in_b)[0] - v(vref_b)[0])
let off_pre = abs(v(xdut_b.pre)[0] - v(in_b)[0])
let off_vg = abs(v(xdut_b.vg)[0] - v(xdut_b.xrst.vgref)[0])
let off_vrf = abs(v(xdut_b.xpre.vrf)[0] - v(vref_b)[0])
if (off_in gt 5e-3) or (off_pre gt 15e-3) or (off_vg gt 15e-3) or (off_vrf gt 1e-3)
  echo "supply_step: slow node of range B off at the first transient point, its operating point (IN $&off_in, PRE $&off_pre, gate line $&off_vg, VREF filter $&off_vrf V)"
  quit 1
end

* ---------------------------------------------------------------- false pulses
* half the lower supply, which a comparator output crosses at either level
let half = vecmin(v(vdd)) / 2
let false_pulses = 0
let n = 1
while n lt 20
  let edge = -1
  meas tran edge when v(disc_lo_a)=$&half rise=$&n
  if edge lt 0
    break
  end
  let false_pulses = false_pulses + 1
  let n = n + 1
end
let n = 1
while n lt 20
  let edge = -1
  meas tran edge when v(disc_hi_a)=$&half rise=$&n
  if edge lt 0
    break
  end
  let false_pulses = false_pulses + 1
  let n = n + 1
end
let n = 1
while n lt 20
  let edge = -1
  meas tran edge when v(disc_lo_b)=$&half rise=$&n
  if edge lt 0
    break
  end
  let false_pulses = false_pulses + 1
  let n = n + 1
end
let n = 1
while n lt 20
  let edge = -1
  meas tran edge when v(disc_hi_b)=$&half rise=$&n
  if edge lt 0
    break
  end
  let false_pulses = false_pulses + 1
  let n = n + 1
end
* an output already high at the start has no rising edge to count
if (v(disc_lo_a)[0] gt half) or (v(disc_hi_a)[0] gt half) or (v(disc_lo_b)[0] gt half) or (v(disc_hi_b)[0] gt half)
  let false_pulses = false_pulses + 1
end

* ---------------------------------------------------------------- baseline excursion
let excursion_a_mv = 1000 * vecmax(abs((v(out_a) - v(vref_a)) - (v(out_a)[0] - v(vref_a)[0])))
let excursion_b_mv = 1000 * vecmax(abs((v(out_b) - v(vref_b)) - (v(out_b)[0] - v(vref_b)[0])))
print excursion_a_mv excursion_b_mv false_pulses
.endc
.end
