charge preamplifier open-loop gain and loop margins
* =============================================================================
* preamp_loop.spice    preamp and leakage servo loop margins
* =============================================================================
* Main loop: IN is driven through 1 F, so at 1 Hz the feedback units carry
* nothing and v(pre)/v(in) is the open-loop gain with the shaper, gain stage
* and reset as load. The reset units and the servo close the loop at DC. An
* ideal path from PRE to IN, used before, left the servo with no input, so
* its integrator sat on a rail with the sink fully on. The loop gain is that
* gain times the capacitive feedback factor Cf / (Cf + Cin), with Cin the
* detector and 3 pF of input pair, an estimate until the loop is broken
* inside the cell.
*
* Servo loop: with the main loop closed, an AC current is injected into IN and
* the sink's share of it, T = i_sink / i_inj, comes from the gm and gds of the
* mirror output on IN at the operating point and the AC voltages on its pins
* (source and bulk on VSS). The loop gain is then L = T / (1 - T).
.include circuits/docafe.spice
.include benches/detector.spice
.param range_select = 0
.param drive_cap = 1
.param servo_drive = 0

Vdd   vdd    0 {vdd}
Vref  vref_s 0 0.9
* VREF pin: 1 kOhm source, 100 pF decoupling (doc/notes/timestep.rst)
Rref  vref_s vref 1k
Cref vref 0 100p
Vrb   rb_s   0 {range_select * vdd}
Rrb   rb_s   range_b 1k
Vset  set_s  0 0
Rset  set_s  settle 1k
Vlo   lo_s   0 1.054
Rlo   lo_s   vth_lo 1k
Vhi   hi_s   0 1.964
Rhi   hi_s   vth_hi 1k
Xdet  in detector
Xdut  in out disc_lo disc_hi vth_lo vth_hi vref settle range_b vdd 0 docafe
Cout  out 0 2p
Clo   disc_lo 0 50f
Chi   disc_hi 0 50f

* ---- main loop drive, taken out for the servo loop
Cac   in drive {drive_cap}
Vac   drive 0 dc 0 ac 1

* ---- servo loop drive
Iinj  0 in dc 0 ac {servo_drive}

.control
* guards in the constant plot
let open_loop_a_db = -1
let open_loop_b_db = -1
let pm_a_deg = -1000
let pm_b_deg = -1000
let crossing_a_hz = -1
let crossing_b_hz = -1
let servo_crossover_hz = -1
let servo_pm_deg = -1000
let gm_sink = -1
let gds_sink = -1

* ---------------------------------------------------------------- main loop, both ranges
foreach range 0 1
  alterparam range_select = $range
  alterparam drive_cap = 1
  alterparam servo_drive = 0
  reset
  op
  let off_in = abs(v(in) - v(vref))
  let off_pre = abs(v(xdut.pre) - v(in))
  let off_vg = abs(v(xdut.vg) - v(xdut.xrst.vgref))
  let off_vrf = abs(v(xdut.xpre.vrf) - v(vref))
  * the servo's and the gate buffer's offsets reach 11 and 13 mV at 4 sigma
  if (off_in gt 5e-3) or (off_pre gt 15e-3) or (off_vg gt 15e-3) or (off_vrf gt 1e-3)
    echo "preamp_loop: slow node off at the operating point (IN $&off_in, PRE $&off_pre, gate line $&off_vg, VREF filter $&off_vrf V)"
    quit 1
  end
  ac dec 20 1 1g
  let gain = v(xdut.pre) / v(in)
  let open_db = db(gain)
  if $range gt 0
    let beta = 0.2e-12 / (0.2e-12 + 13e-12)
  else
    let beta = 2e-12 / (2e-12 + 13e-12)
  end
  let loop = -gain * beta
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let crossing = -1
  meas ac crossing when loop_db=0 fall=last
  if crossing lt 0
    echo "preamp_loop: no unity crossing of the main loop"
    quit 1
  end
  meas ac phase_at find loop_deg at=crossing
  let pm = phase_at + 180 + 360 * (phase_at lt -180) - 360 * (phase_at gt 180)
  if $range gt 0
    let open_loop_b_db = open_db[0]
    let pm_b_deg = pm
    let crossing_b_hz = crossing
  else
    let open_loop_a_db = open_db[0]
    let pm_a_deg = pm
    let crossing_a_hz = crossing
  end
end

* ---------------------------------------------------------------- servo loop, range B
alterparam range_select = 1
alterparam drive_cap = 1e-21
alterparam servo_drive = 1
reset
op
let off_in = abs(v(in) - v(vref))
let off_pre = abs(v(xdut.pre) - v(in))
let off_vg = abs(v(xdut.vg) - v(xdut.xrst.vgref))
let off_vrf = abs(v(xdut.xpre.vrf) - v(vref))
if (off_in gt 5e-3) or (off_pre gt 15e-3) or (off_vg gt 15e-3) or (off_vrf gt 1e-3)
  echo "preamp_loop: slow node off at the servo operating point (IN $&off_in, PRE $&off_pre, gate line $&off_vg, VREF filter $&off_vrf V)"
  quit 1
end
ac dec 20 10m 1meg
let gm_sink = @n.xdut.xrst.xmso.nsg13_hv_nmos[gm]
let gds_sink = @n.xdut.xrst.xmso.nsg13_hv_nmos[gds]
if (gm_sink le 0) or (gds_sink lt 0)
  echo "preamp_loop: no small-signal parameters of the servo sink"
  quit 1
end
let i_sink = gm_sink * v(xdut.xrst.sd) + gds_sink * v(in)
let servo = i_sink / (1 - i_sink)
let servo_db = db(servo)
let servo_deg = 180 / pi * cph(servo)
let servo_cross = -1
meas ac servo_cross when servo_db=0 fall=last
if servo_cross lt 0
  echo "preamp_loop: no unity crossing of the servo loop"
  quit 1
end
meas ac servo_phase find servo_deg at=servo_cross
let servo_crossover_hz = servo_cross
let servo_pm_deg = servo_phase + 180 + 360 * (servo_phase lt -180) - 360 * (servo_phase gt 180)

* ---------------------------------------------------------------- results
if (open_loop_a_db lt 0) or (open_loop_b_db lt 0) or (pm_a_deg lt -999) or (pm_b_deg lt -999) or (servo_pm_deg lt -999)
  echo "preamp_loop: a loop gave no result"
  quit 1
end
let open_loop_db = open_loop_a_db
if open_loop_b_db lt open_loop_db
  let open_loop_db = open_loop_b_db
end
let pm_deg = pm_a_deg
if pm_b_deg lt pm_deg
  let pm_deg = pm_b_deg
end
if servo_pm_deg lt pm_deg
  let pm_deg = servo_pm_deg
end
print open_loop_a_db open_loop_b_db crossing_a_hz crossing_b_hz pm_a_deg pm_b_deg
print gm_sink gds_sink servo_crossover_hz servo_pm_deg
print open_loop_db pm_deg
.endc
.end
