range A transfer: gain and linearity
* =============================================================================
* transfer.spice    range A gain and peak linearity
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
  echo "no valid operating point (IN or PRE away from VREF)"
  quit 1
end
* ngspice's transient fallback for the operating point can leave the reset
* gate line and the servo unsettled, which gave wrong figures
if abs(v(xdut.vg) - v(xdut.xrst.vgref)) gt 0.015
  echo "transfer: operating point unsettled (reset gate line off its replica)"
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
      tran 50n 460u 0 20n
    else
      tran 50n 460u 0 7n
    end
    let t_end = -1
    let t_end = time[length(time) - 1]
    let t_start_off = 1
    let t_start_off = abs(v(xdut.vg)[0] - v(xdut.xrst.vgref)[0])
    let t_good = (t_end ge 460e-6 * 0.999) and (t_start_off le 0.015)
    if t_good eq 0
      echo "transfer: transient try $t_try stopped early or started unsettled"
    end
  end
end
if t_good eq 0
  echo "transfer: transient stopped early or started unsettled in every try"
  quit 1
end
compose charges values 20 65 110 155 200 245 290 335 380
let peaks = charges * 0
let k = 0
while k < 9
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
