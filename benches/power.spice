idle supply power
* =============================================================================
* power.spice    idle supply power of the channel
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

.control
save in out vref vdd vdd#branch disc_lo disc_hi xdut.pre xdut.vg xdut.xrst.vgref xdut.xrst.sint xdut.xpre.vrf

* guards in the constant plot
let op_in = 0
let op_pre = 0
let op_vg = 0
let op_sint = 0
let op_vrf = 0
let t_end = -1

* ---------------------------------------------------------------- operating point
op
let off_in = abs(v(in) - v(vref))
let off_pre = abs(v(xdut.pre) - v(in))
let off_vg = abs(v(xdut.vg) - v(xdut.xrst.vgref))
let off_vrf = abs(v(xdut.xpre.vrf) - v(vref))
* the servo's and the gate buffer's offsets reach 11 and 13 mV at 4 sigma
if (off_in gt 5e-3) or (off_pre gt 15e-3) or (off_vg gt 15e-3) or (off_vrf gt 1e-3)
  echo "power: slow node off at the operating point (IN $&off_in, PRE $&off_pre, gate line $&off_vg, VREF filter $&off_vrf V)"
  quit 1
end
let op_in = v(in)
let op_pre = v(xdut.pre)
let op_vg = v(xdut.vg)
let op_sint = v(xdut.xrst.sint)
let op_vrf = v(xdut.xpre.vrf)

* ---------------------------------------------------------------- idle transient
tran 50n 20u 0 50n
let t_end = time[length(time) - 1]
if t_end lt 20e-6 * 0.999
  echo "power: transient stopped at $&t_end s"
  quit 1
end
let start_off = abs(v(in)[0] - op_in) + abs(v(xdut.pre)[0] - op_pre) + abs(v(xdut.vg)[0] - op_vg)
let start_off = start_off + abs(v(xdut.xrst.sint)[0] - op_sint) + abs(v(xdut.xpre.vrf)[0] - op_vrf)
if start_off gt 1e-3
  echo "power: transient starts $&start_off V away from the checked operating point"
  quit 1
end

* a failed measure leaves the guard, which gives a negative power
let supply = 1
meas tran supply avg i(vdd) from=10u to=20u
let power_mw = -1000 * supply * v(vdd)[0]
if power_mw le 0
  echo "power: supply measure failed"
  quit 1
end
print power_mw
.endc
.end
