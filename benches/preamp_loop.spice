charge preamplifier open-loop gain and loop margin
* =============================================================================
* preamp_loop.spice    preamp open-loop gain and loop margin, both ranges
* =============================================================================
* IN is driven through 1 F, so at 1 Hz the feedback units carry nothing and
* v(pre)/v(in) is the open-loop gain with the shaper, gain stage and reset as
* load. The inductor closes the loop at DC only. The loop gain is that gain
* times the capacitive feedback factor Cf / (Cf + Cin), with Cin the detector
* and 3 pF of input pair, an estimate until the loop is broken inside the cell.
.include circuits/docafe.spice
.param range_select = 0

Vdd   vdd    0 {vdd}
Vref  vref_s 0 0.9
Rref  vref_s vref 1k
Vrb   range_b 0 {range_select * vdd}
Vlo   vth_lo 0 1.054
Vhi   vth_hi 0 1.964
Vset  settle 0 0
Xdut  in out disc_lo disc_hi vth_lo vth_hi vref settle range_b vdd 0 docafe
Cdet  in 0 10p
Lfb   pre_dc in 1e9
Efb   pre_dc 0 xdut.pre 0 1
Cac   in drive 1
Vac   drive 0 dc 0 ac 1
Cout  out 0 2p

.control
* loop state in the constant plot, so it outlasts each analysis
let op_off = 1
let worst_pm = 1000
foreach range 0 1
  alterparam range_select = $range
  reset
  * operating point, again with a larger gmin while ngspice's transient
  * fallback leaves the reset gate line off its replica
  let op_off = 1
  foreach op_gmin 1e-15 1e-13 3e-13 1e-12 3e-12
    if op_off gt 0.015
      reset
      option gmin=$op_gmin abstol=1e-14
      op
      let op_off = abs(v(xdut.vg) - v(xdut.xrst.vgref))
    end
  end
  * ngspice's transient fallback for the operating point can leave the reset
  * gate line and the servo unsettled, which gave wrong figures
  if abs(v(xdut.vg) - v(xdut.xrst.vgref)) gt 0.015
    echo "preamp_loop: operating point unsettled (reset gate line off its replica)"
    quit 1
  end
  ac dec 20 1 1g
  let gain = v(xdut.pre) / v(in)
  let open_db = db(gain)
  let open_loop_db = open_db[0]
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
    echo "preamp_loop: no unity crossing"
    quit 1
  end
  meas ac phase_at find loop_deg at=crossing
  let pm = phase_at + 180 + 360 * (phase_at lt -180) - 360 * (phase_at gt 180)
  if pm lt worst_pm
    let worst_pm = pm
  end
  print open_loop_db crossing pm
end
let pm_deg = worst_pm
print pm_deg
.endc
.end
