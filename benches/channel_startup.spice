channel start-up from a supply ramp, both ranges
* =============================================================================
* channel_startup.spice    channel settling after power-up
* =============================================================================
.include circuits/docafe.spice
.include benches/detector.spice

* ---- timing
.param t_ramp   = 10u
.param t_settle = 5m

* ---- supply and pins shared by both channels
* The op analysis takes the DC values, the transient the waveforms. VREF
* ramps with the supply, as a reference made from it would: held at 0.9 V
* from the start, the transient stopped 4 us after the ramp with 'timestep
* too small' on VREF.
Vdd   vdd    0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
Vset  set_s  0 dc 0 pwl(0 0 {t_ramp} {vdd} {t_settle} {vdd} {t_settle + 10n} 0)
Vlo   lo_s   0 1.054
Vhi   hi_s   0 1.964

* ---- range A channel
Vref_a  vref_as  0 dc 0.9 pwl(0 0 {t_ramp} 0.9)
Rref_a  vref_as  vref_a  1k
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
Vref_b  vref_bs  0 dc 0.9 pwl(0 0 {t_ramp} 0.9)
Rref_b  vref_bs  vref_b  1k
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
save in_a out_a vref_a xdut_a.pre xdut_a.vg xdut_a.xrst.vgref xdut_a.xrst.sint xdut_a.xpre.vrf
save in_b out_b vref_b xdut_b.pre xdut_b.vg xdut_b.xrst.vgref xdut_b.xrst.sint xdut_b.xpre.vrf

* guards in the constant plot
compose final values 0 0 0 0 0 0 0 0 0 0
let t_end = -1
let settle_ms = -1

* ---------------------------------------------------------------- final state
op
let off_in = abs(v(in_a) - v(vref_a)) + abs(v(in_b) - v(vref_b))
let off_pre = abs(v(xdut_a.pre) - v(in_a)) + abs(v(xdut_b.pre) - v(in_b))
let off_vg = abs(v(xdut_a.vg) - v(xdut_a.xrst.vgref)) + abs(v(xdut_b.vg) - v(xdut_b.xrst.vgref))
let off_vrf = abs(v(xdut_a.xpre.vrf) - v(vref_a)) + abs(v(xdut_b.xpre.vrf) - v(vref_b))
if (off_in gt 5e-3) or (off_pre gt 5e-3) or (off_vg gt 5e-3) or (off_vrf gt 1e-3)
  echo "channel_startup: slow node off at the operating point (IN $&off_in, PRE $&off_pre, gate line $&off_vg, VREF filter $&off_vrf V)"
  quit 1
end
let final[0] = v(in_a)
let final[1] = v(xdut_a.pre)
let final[2] = v(xdut_a.vg)
let final[3] = v(xdut_a.xrst.sint)
let final[4] = v(out_a)
let final[5] = v(in_b)
let final[6] = v(xdut_b.pre)
let final[7] = v(xdut_b.vg)
let final[8] = v(xdut_b.xrst.sint)
let final[9] = v(out_b)

* ---------------------------------------------------------------- power-up
tran 1u 50m 0 20u
let t_end = time[length(time) - 1]
if t_end lt 50e-3 * 0.999
  echo "channel_startup: transient stopped at $&t_end s"
  quit 1
end

* Each node is outside its band until the last sample that is more than
* 2 mV off; the settling time is the sample after that one.
let band = 2e-3
let outside = abs(v(in_a) - final[0]) gt band
let outside = outside + (abs(v(xdut_a.pre) - final[1]) gt band)
let outside = outside + (abs(v(xdut_a.vg) - final[2]) gt band)
let outside = outside + (abs(v(xdut_a.xrst.sint) - final[3]) gt band)
let outside = outside + (abs(v(out_a) - final[4]) gt band)
let outside = outside + (abs(v(in_b) - final[5]) gt band)
let outside = outside + (abs(v(xdut_b.pre) - final[6]) gt band)
let outside = outside + (abs(v(xdut_b.vg) - final[7]) gt band)
let outside = outside + (abs(v(xdut_b.xrst.sint) - final[8]) gt band)
let outside = outside + (abs(v(out_b) - final[9]) gt band)
let t_last = vecmax(time * (outside gt 0))
if t_last ge t_end
  echo "channel_startup: a node is still more than 2 mV off its operating point at $&t_end s"
  quit 1
end
let t_settled = vecmin(time + 1 * (time le t_last))
let settle_ms = 1000 * (t_settled - 10e-6)
if settle_ms lt 0
  let settle_ms = 0
end

* last node out of its band, for the log
let late_in_a = vecmax(time * (abs(v(in_a) - final[0]) gt band))
let late_pre_a = vecmax(time * (abs(v(xdut_a.pre) - final[1]) gt band))
let late_vg_a = vecmax(time * (abs(v(xdut_a.vg) - final[2]) gt band))
let late_sint_a = vecmax(time * (abs(v(xdut_a.xrst.sint) - final[3]) gt band))
let late_out_a = vecmax(time * (abs(v(out_a) - final[4]) gt band))
let late_in_b = vecmax(time * (abs(v(in_b) - final[5]) gt band))
let late_pre_b = vecmax(time * (abs(v(xdut_b.pre) - final[6]) gt band))
let late_vg_b = vecmax(time * (abs(v(xdut_b.vg) - final[7]) gt band))
let late_sint_b = vecmax(time * (abs(v(xdut_b.xrst.sint) - final[8]) gt band))
let late_out_b = vecmax(time * (abs(v(out_b) - final[9]) gt band))
print late_in_a late_pre_a late_vg_a late_sint_a late_out_a
print late_in_b late_pre_b late_vg_b late_sint_b late_out_b
print settle_ms
.endc
.end
