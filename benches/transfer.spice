range A transfer: gain and linearity
* =============================================================================
* transfer.spice    range A gain and peak linearity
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
Vrb   range_b 0 0

* ---- nine charges from 20 to 380 fC, 50 us apart
Iq 0 in pwl(0 0
+ 10u 0 10.005u 1u 10.020u 1u 10.025u 0
+ 60u 0 60.005u 3.25u 60.020u 3.25u 60.025u 0
+ 110u 0 110.005u 5.5u 110.020u 5.5u 110.025u 0
+ 160u 0 160.005u 7.75u 160.020u 7.75u 160.025u 0
+ 210u 0 210.005u 10u 210.020u 10u 210.025u 0
+ 260u 0 260.005u 12.25u 260.020u 12.25u 260.025u 0
+ 310u 0 310.005u 14.5u 310.020u 14.5u 310.025u 0
+ 360u 0 360.005u 16.75u 360.020u 16.75u 360.025u 0
+ 410u 0 410.005u 19u 410.020u 19u 410.025u 0)

.control
save in out vref vdd disc_lo disc_hi xdut.pre xdut.vg xdut.xrst.vgref xdut.xrst.sint xdut.xpre.vrf

* guards in the constant plot
let t_end = -1

* ---------------------------------------------------------------- transient
tran 20n 460u 0 50n
let t_end = time[length(time) - 1]
if t_end lt 460e-6 * 0.999
  echo "transfer: transient stopped at $&t_end s"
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
  echo "transfer: slow node off at the first transient point, its operating point (IN $&off_in, PRE $&off_pre, gate line $&off_vg, VREF filter $&off_vrf V)"
  quit 1
end

* ---------------------------------------------------------------- peaks
compose charges values 20 65 110 155 200 245 290 335 380
let peaks = charges * 0
let k = 0
while k lt 9
  let t0 = 10e-6 + 50e-6 * k
  let tb = t0 - 0.5e-6
  let t1 = t0 + 8e-6
  let base = -1
  let top = -1
  meas tran base find v(out) at=$&tb
  meas tran top max v(out) from=$&t0 to=$&t1
  if (base lt 0) or (top lt 0)
    echo "transfer: peak measure failed"
    quit 1
  end
  let peaks[k] = 1000 * (top - base)
  let k = k + 1
end

* least-squares line through the nine peaks
let qm = mean(charges)
let pm = mean(peaks)
let gain_mv_fc = mean((charges - qm) * (peaks - pm)) / mean((charges - qm) * (charges - qm))
let offset = pm - gain_mv_fc * qm
let inl_pct = 100 * vecmax(abs(peaks - offset - gain_mv_fc * charges)) / (gain_mv_fc * 400)
print peaks
print gain_mv_fc inl_pct
.endc
.end
