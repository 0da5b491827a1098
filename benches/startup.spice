bias start-up testbench with supply ramps
* =============================================================================
* startup.spice    bias start-up from fast and slow supply ramps
* =============================================================================

.option method=gear reltol=1e-4
.param ramp=10u

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
X1 ib_pre ib_rst ib_flt ib_ota ib_cmp_lo ib_cmp_hi vdd 0 bias

* ---------------------------------------------------------------- loads
Vm_pre    ib_pre    load_pre    0
Vm_rst    ib_rst    load_rst    0
Vm_ota    ib_ota    load_ota    0
Vm_cmp_lo ib_cmp_lo load_cmp_lo 0
Vm_cmp_hi ib_cmp_hi load_cmp_hi 0
XL1 load_pre    load_pre    0 0 sg13_hv_nmos w=10u l=2u
XL2 load_rst    load_rst    0 0 sg13_hv_nmos w=2u  l=4u
XL3 load_ota    load_ota    0 0 sg13_hv_nmos w=10u l=2u
XL4 load_cmp_lo load_cmp_lo 0 0 sg13_hv_nmos w=10u l=2u
XL5 load_cmp_hi load_cmp_hi 0 0 sg13_hv_nmos w=10u l=2u

* ib_flt feeds the preamp's VREF filter replica, a diode to VREF
Vm_flt    ib_flt    load_flt    0
Vref      vref      0           0.9
XL6 load_flt    load_flt    vref 0 sg13_hv_nmos w=100u l=4u

.control
* ---------------------------------------------------------------- ramps
* The settling time is the last sample at which any of the three outputs is
* outside its 2 % band, taken on the vectors because a band edge that is never
* crossed would fail a meas.
let settle_worst = 0
foreach ramp_s 10e-6 1e-3
  alterparam ramp = $ramp_s
  reset
  let tstop = $ramp_s + 200e-6
  let tmax  = $ramp_s/200
  if tmax gt 0.2e-6
    let tmax = 0.2e-6
  end
  set tstop_s = $&tstop
  set tmax_s  = $&tmax
  tran $tmax_s $tstop_s 0 $tmax_s
  let t_end = time[length(time) - 1]
  if t_end lt $tstop_s * 0.999
    echo "startup: transient stopped at $&t_end s"
    quit 1
  end

  let pre_final = -1
  let rst_final = -1
  let flt_final = -1
  meas tran pre_final find i(vm_pre) at=$tstop_s
  meas tran rst_final find i(vm_rst) at=$tstop_s
  meas tran flt_final find i(vm_flt) at=$tstop_s
  if (pre_final lt 1e-6) or (rst_final lt 0.1e-6) or (flt_final lt 0.02e-6)
    echo "startup: a core did not start for ramp $ramp_s s"
    quit 1
  end

  let outside = abs(i(vm_pre) - pre_final) gt 0.02 * pre_final
  let outside = outside + (abs(i(vm_rst) - rst_final) gt 0.02 * rst_final)
  let outside = outside + (abs(i(vm_flt) - flt_final) gt 0.02 * flt_final)
  let t_last   = vecmax(time * (outside gt 0))
  let settle   = t_last - $ramp_s
  if settle lt 0
    let settle = 0
  end
  echo "ramp $ramp_s s: ib_pre $&pre_final A, ib_rst $&rst_final A, ib_flt $&flt_final A, settled $&settle s after the ramp"
  if settle gt settle_worst
    let settle_worst = settle
  end
end

let settle_us = settle_worst*1e6
print settle_us
.endc
.end
