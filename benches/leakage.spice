charge gain, baseline and servo loop with 1 nA and 300 nA of leakage
* =============================================================================
* leakage.spice    channel with 1 nA and 300 nA of detector leakage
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
.param range_select = 0
.param leakage = 1n
.param q_full = 400
.param servo_drive = 0
Xdet  in detector ileak={leakage}
Xdut  in out disc_lo disc_hi vth_lo vth_hi vref settle range_b vdd 0 docafe
Cout  out     0 2p
Clo   disc_lo 0 50f
Chi   disc_hi 0 50f
Vrb   rb_s   0 {range_select * vdd}
Rrb   rb_s   range_b 1k

* ---- full scale, 400 fC in range A and 40 fC in range B
Iq 0 in pwl(0 0 5u 0 5.005u {q_full*50e-9} 5.020u {q_full*50e-9} 5.025u 0)

* ---- servo loop drive, AC only
Iinj  0 in dc 0 ac {servo_drive}

.control
save in out vref xdut.pre xdut.vg xdut.xrst.vgref xdut.xrst.sint xdut.xrst.sd xdut.xpre.vrf

* guards in the constant plot
let t_end = -1
let charge_fc = -1
let base_a_1 = -1
let base_a_300 = -1
let base_b_1 = -1
let base_b_300 = -1
let gain_a_1 = -1
let gain_a_300 = -1
let gain_b_1 = -1
let gain_b_300 = -1
let recovery_a_1na_pct = -1
let recovery_b_1na_pct = -1
let recovery_a_pct = -1
let recovery_b_pct = -1
let servo_crossover_hz = -1
let servo_pm_deg = -1000

* ---------------------------------------------------------------- pulses, two ranges and two leakages
foreach range 0 1
  foreach leak 1e-9 3e-7
    alterparam range_select = $range
    alterparam leakage = $leak
    if $range gt 0
      alterparam q_full = 40
      let charge_fc = 40
    else
      alterparam q_full = 400
      let charge_fc = 400
    end
    reset
    tran 20n 205u 0 50n
    let t_end = time[length(time) - 1]
    if t_end lt 205e-6 * 0.999
      echo "leakage: transient stopped at $&t_end s"
      quit 1
    end
    * the slow nodes on the transient's first point, its operating point
    let off_in = abs(v(in)[0] - v(vref)[0])
    let off_pre = abs(v(xdut.pre)[0] - v(in)[0])
    let off_vg = abs(v(xdut.vg)[0] - v(xdut.xrst.vgref)[0])
    let off_vrf = abs(v(xdut.xpre.vrf)[0] - v(vref)[0])
    * the servo's and the gate buffer's offsets reach 11 and 13 mV at 4 sigma
    if (off_in gt 5e-3) or (off_pre gt 15e-3) or (off_vg gt 15e-3) or (off_vrf gt 1e-3)
      echo "leakage: slow node off at the first transient point, its operating point (IN $&off_in, PRE $&off_pre, gate line $&off_vg, VREF filter $&off_vrf V)"
      quit 1
    end
    let base = -1
    let top = -1
    let high = -1
    let low = -1
    let opening = -1
    meas tran base find v(out) at=4.5u
    meas tran top max v(out) from=5u to=13u
    meas tran high max v(out) from=15u to=205u
    meas tran low min v(out) from=15u to=205u
    meas tran opening find v(out) at=15u
    if (base lt 0) or (top lt 0) or (high lt 0) or (low lt 0) or (opening lt 0) or (top le base)
      echo "leakage: measure failed"
      quit 1
    end
    if opening gt high
      let high = opening
    end
    if opening lt low
      let low = opening
    end
    let deviation = high - base
    if base - low gt deviation
      let deviation = base - low
    end
    let gain = (top - base) / charge_fc
    let residual = 100 * deviation / (top - base)
    if $range gt 0
      if $leak gt 1e-8
        let base_b_300 = base
        let gain_b_300 = gain
        let recovery_b_pct = residual
      else
        let base_b_1 = base
        let gain_b_1 = gain
        let recovery_b_1na_pct = residual
      end
    else
      if $leak gt 1e-8
        let base_a_300 = base
        let gain_a_300 = gain
        let recovery_a_pct = residual
      else
        let base_a_1 = base
        let gain_a_1 = gain
        let recovery_a_1na_pct = residual
      end
    end
  end
end
if (gain_a_1 lt 0) or (gain_a_300 lt 0) or (gain_b_1 lt 0) or (gain_b_300 lt 0)
  echo "leakage: a range or leakage gave no result"
  quit 1
end

* ---------------------------------------------------------------- servo loop, range B, 300 nA
* as preamp_loop: the sink's share T of a current injected into IN, from the
* mirror output's gm and gds, and L = T / (1 - T)
alterparam range_select = 1
alterparam leakage = 3e-7
alterparam servo_drive = 1
reset
ac dec 20 1 1meg
let gm_sink = @n.xdut.xrst.xmso.nsg13_hv_nmos[gm]
let gds_sink = @n.xdut.xrst.xmso.nsg13_hv_nmos[gds]
if (gm_sink le 0) or (gds_sink lt 0)
  echo "leakage: no small-signal parameters of the servo sink"
  quit 1
end
let i_sink = gm_sink * v(xdut.xrst.sd) + gds_sink * v(in)
let servo = i_sink / (1 - i_sink)
let servo_db = db(servo)
let servo_deg = 180 / pi * cph(servo)
let servo_cross = -1
meas ac servo_cross when servo_db=0 fall=last
if servo_cross lt 0
  echo "leakage: no unity crossing of the servo loop"
  quit 1
end
meas ac servo_phase find servo_deg at=servo_cross
let servo_crossover_hz = servo_cross
let servo_pm_deg = servo_phase + 180 + 360 * (servo_phase lt -180) - 360 * (servo_phase gt 180)

* ---------------------------------------------------------------- results
setplot const
if (recovery_a_pct lt 0) or (recovery_b_pct lt 0) or (recovery_a_1na_pct lt 0) or (recovery_b_1na_pct lt 0)
  echo "leakage: a recovery gave no result"
  quit 1
end
let gain_change_a_pct = 100 * (gain_a_300 / gain_a_1 - 1)
let gain_change_b_pct = 100 * (gain_b_300 / gain_b_1 - 1)
let gain_change_pct = abs(gain_change_a_pct)
if abs(gain_change_b_pct) gt gain_change_pct
  let gain_change_pct = abs(gain_change_b_pct)
end
let baseline_shift_a_mv = 1000 * (base_a_300 - base_a_1)
let baseline_shift_b_mv = 1000 * (base_b_300 - base_b_1)
print gain_change_a_pct gain_change_b_pct gain_change_pct
print baseline_shift_a_mv baseline_shift_b_mv
print recovery_a_1na_pct recovery_b_1na_pct recovery_a_pct recovery_b_pct
print servo_crossover_hz servo_pm_deg
.endc
.end
