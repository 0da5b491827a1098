whole channel event sequence, both ranges
* =============================================================================
* channel.spice    event sequence through the whole channel
* =============================================================================
.include circuits/docafe.spice
.include benches/detector.spice

* ---- pins
Vdd   vdd    0 {vdd}
Vref  vref_s 0 0.9
Rref  vref_s vref 1k
Vrb   rb_s   0 pwl(0 0 250u 0 250.01u {vdd})
Rrb   rb_s   range_b 1k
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

* ---- charges: 20, 243.6, 266.3, 341.3 fC in range A, 20 fC in range B
* 20 ns pulses with 5 ns edges, so the area is the peak current times 20 ns
Iq 0 in pwl(0 0
+ 10u 0 10.005u 1u 10.020u 1u 10.025u 0
+ 70u 0 70.005u 12.18u 70.020u 12.18u 70.025u 0
+ 130u 0 130.005u 13.315u 130.020u 13.315u 130.025u 0
+ 190u 0 190.005u 17.065u 190.020u 17.065u 190.025u 0
+ 310u 0 310.005u 1u 310.020u 1u 310.025u 0)

.control
* loop state in the constant plot, so it outlasts each analysis
let op_off = 1
let t_good = 0
let t_end = -1
let t_start_off = 1
* operating point, again with a larger gmin while ngspice's transient
* fallback leaves the reset gate line off its replica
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
  echo "channel: no valid operating point (IN or PRE away from VREF)"
  quit 1
end
* ngspice's transient fallback for the operating point can leave the reset
* gate line and the servo unsettled, which gave wrong figures
if abs(v(xdut.vg) - v(xdut.xrst.vgref)) gt 0.015
  echo "channel: operating point unsettled (reset gate line off its replica)"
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
      tran 50n 370u 0 20n
    else
      tran 50n 370u 0 7n
    end
    let t_end = -1
    let t_end = time[length(time) - 1]
    let t_start_off = 1
    let t_start_off = abs(v(xdut.vg)[0] - v(xdut.xrst.vgref)[0])
    let t_good = (t_end ge 370e-6 * 0.999) and (t_start_off le 0.015)
    if t_good eq 0
      echo "channel: transient try $t_try stopped early or started unsettled"
    end
  end
end
if t_good eq 0
  echo "channel: transient stopped early or started unsettled in every try"
  quit 1
end
let half = v(vdd)[0] / 2
compose starts values 10e-6 70e-6 130e-6 190e-6 310e-6
compose want_lo values 0 1 1 1 1
compose want_hi values 0 0 0 1 0
let errors = 0
let fired = 0

* expected decisions, one window per event
let k = 0
while k < 5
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

* extra pulses, outside the 50 us after the range change
let rises = 0
let n = 1
while n < 20
  let t_lo = -1
  meas tran t_lo when v(disc_lo)=$&half rise=$&n
  if t_lo lt 0
    break
  end
  if (t_lo lt 250e-6) or (t_lo gt 300e-6)
    let rises = rises + 1
  end
  let n = n + 1
end
let n = 1
while n < 20
  let t_hi = -1
  meas tran t_hi when v(disc_hi)=$&half rise=$&n
  if t_hi lt 0
    break
  end
  if (t_hi lt 250e-6) or (t_hi gt 300e-6)
    let rises = rises + 1
  end
  let n = n + 1
end
let errors = errors + abs(rises - fired)

let base_b = -1
meas tran base_b find v(out) at=309u
let baseline_b_mv = 1000 * (base_b - 0.9)
print errors baseline_b_mv
.endc
.end
