idle supply power
* =============================================================================
* power.spice    idle supply power of the channel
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
  echo "power: operating point unsettled (reset gate line off its replica)"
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
      tran 50n 20u
    else
      tran 50n 20u 0 7n
    end
    let t_end = -1
    let t_end = time[length(time) - 1]
    let t_start_off = 1
    let t_start_off = abs(v(xdut.vg)[0] - v(xdut.xrst.vgref)[0])
    let t_good = (t_end ge 20e-6 * 0.999) and (t_start_off le 0.015)
    if t_good eq 0
      echo "power: transient try $t_try stopped early or started unsettled"
    end
  end
end
if t_good eq 0
  echo "power: transient stopped early or started unsettled in every try"
  quit 1
end
let supply = -1
meas tran supply avg i(vdd) from=10u to=20u
let power_mw = -1000 * supply * v(vdd)[0]
if power_mw le 0
  echo "power: supply measure failed"
  quit 1
end
print power_mw
.endc
.end
