whole channel event sequence, both ranges
* =============================================================================
* channel.spice    event sequence through the whole channel
* =============================================================================
.include circuits/docafe.spice
.include benches/detector.spice

* ---- timing
* The four range A events leave PRE about 325 mV low at slow, from where the
* reset brings it back at about 0.5 mV/us (within 2 mV of VREF near 880 us;
* 410 us at typical). The range change waits for that, as the event logic
* will, and SETTLE stays high for 40 us after it, inside the 50 us blanking.
.param t_change = 950u
.param t_settle = 40u
.param t_stop   = 1050u

* ---- pins
* VREF pin: 1 kOhm source, 100 pF decoupling (doc/notes/timestep.rst)
Vdd   vdd    0 {vdd}
Vref  vref_s 0 0.9
Rref  vref_s vref 1k
Cref vref 0 100p
Vrb   rb_s   0 pwl(0 0 {t_change} 0 {t_change + 10n} {vdd})
Rrb   rb_s   range_b 1k
Vset  set_s  0 pwl(0 0 {t_change} 0 {t_change + 10n} {vdd} {t_change + t_settle} {vdd} {t_change + t_settle + 10n} 0)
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

* ---- charges: 20, 243.6, 266.3, 341.3 fC in range A, 20 fC in range B
* 20 ns pulses with 5 ns edges, so the area is the peak current times 20 ns
Iq 0 in pwl(0 0
+ 10u 0 10.005u 1u 10.020u 1u 10.025u 0
+ 70u 0 70.005u 12.18u 70.020u 12.18u 70.025u 0
+ 130u 0 130.005u 13.315u 130.020u 13.315u 130.025u 0
+ 190u 0 190.005u 17.065u 190.020u 17.065u 190.025u 0
+ {t_change + 60u} 0 {t_change + 60.005u} 1u {t_change + 60.020u} 1u {t_change + 60.025u} 0)

.control
save in out vref vdd disc_lo disc_hi xdut.pre xdut.vg xdut.xrst.vgref xdut.xrst.sint xdut.xpre.vrf

* guards in the constant plot
let t_end = -1

* ---------------------------------------------------------------- transient
tran 20n 1050u 0 50n
let t_end = time[length(time) - 1]
if t_end lt 1050e-6 * 0.999
  echo "channel: transient stopped at $&t_end s"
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
  echo "channel: slow node off at the first transient point, its operating point (IN $&off_in, PRE $&off_pre, gate line $&off_vg, VREF filter $&off_vrf V)"
  quit 1
end

* ---------------------------------------------------------------- decisions
let t_change = 950e-6
let blanking = 50e-6
let half = v(vdd)[0] / 2
compose starts values 10e-6 70e-6 130e-6 190e-6 1010e-6
compose want_lo values 0 1 1 1 1
compose want_hi values 0 0 0 1 0
let errors = 0
let fired = 0

* expected decisions, one window per event
let k = 0
while k lt 5
  let t0 = starts[k]
  let t1 = t0 + 40e-6
  let peak_lo = -1
  let peak_hi = -1
  meas tran peak_lo max v(disc_lo) from=$&t0 to=$&t1
  meas tran peak_hi max v(disc_hi) from=$&t0 to=$&t1
  if (peak_lo lt 0) or (peak_hi lt 0)
    echo "channel: window measure failed"
    quit 1
  end
  let got_lo = peak_lo gt half
  let got_hi = peak_hi gt half
  let errors = errors + abs(got_lo - want_lo[k]) + abs(got_hi - want_hi[k])
  let fired = fired + got_lo + got_hi
  let k = k + 1
end

* every rising edge outside the blanking after the range change
let rises = 0
let n = 1
while n lt 20
  let t_lo = -1
  meas tran t_lo when v(disc_lo)=$&half rise=$&n
  if t_lo lt 0
    break
  end
  if (t_lo lt t_change) or (t_lo gt t_change + blanking)
    let rises = rises + 1
  end
  let n = n + 1
end
let n = 1
while n lt 20
  let t_hi = -1
  meas tran t_hi when v(disc_hi)=$&half rise=$&n
  if t_hi lt 0
    break
  end
  if (t_hi lt t_change) or (t_hi gt t_change + blanking)
    let rises = rises + 1
  end
  let n = n + 1
end
let errors = errors + abs(rises - fired)

* ---------------------------------------------------------------- range B baseline
let base_b = -1
let pin_b = -1
let pre_change = -1
let pin_change = -1
meas tran base_b find v(out) at=1009u
meas tran pin_b find v(vref) at=1009u
meas tran pre_change find v(xdut.pre) at=950u
meas tran pin_change find v(vref) at=950u
if (base_b lt 0) or (pin_b lt 0) or (pre_change lt 0) or (pin_change lt 0)
  echo "channel: baseline measure failed"
  quit 1
end
let baseline_b_mv = 1000 * (base_b - pin_b)
let pre_at_change_mv = 1000 * (pre_change - pin_change)
print errors baseline_b_mv pre_at_change_mv
.endc
.end
