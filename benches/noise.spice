equivalent noise charge in both ranges
* =============================================================================
* noise.spice    ENC from .noise with the detector's shot noise
* =============================================================================
* The detector's 2qI noise is a diode's shot noise copied into IN. ngspice
* has no noise in transient, so the gain per electron comes from a 10 fC
* transient and the noise from .noise at the same operating point. In range B
* the bench also prints the main contributions in electrons, summed in
* squares over each device's noise generators (review finding R8).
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
Vrb   range_b 0 {range_select * vdd}
.param range_select = 1

Iq 0 in dc 0 ac 1 pwl(0 0 10u 0 10.005u 0.5u 10.020u 0.5u 10.025u 0)

.control
* loop state in the constant plot, so it outlasts each analysis
let op_off = 1
let t_good = 0
let t_end = -1
let t_start_off = 1
* results live in the constant plot, so they outlast each analysis
let enc_e = -1
let enc_a_e = -1
let n_total_b = -1
let noise_rms = -1
let n_detector = -1
let n_input_pair = -1
let n_fold_sinks = -1
let n_reset_b = -1
let n_reset_off = -1
let n_servo_sink = -1
let n_cancel = -1
let n_bias_core = -1
let n_vref_pin = -1
let vpe_b = -1
foreach range 1 0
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
let bad = (abs(v(in) - v(vref)) gt 0.05) or (abs(v(xdut.pre) - v(vref)) gt 0.05)
if bad
  echo "no valid operating point (IN or PRE away from VREF)"
  quit 1
end
* ngspice's transient fallback for the operating point can leave the reset
* gate line and the servo unsettled, which gave wrong figures
if abs(v(xdut.vg) - v(xdut.xrst.vgref)) gt 0.015
  echo "noise: operating point unsettled (reset gate line off its replica)"
  quit 1
end
  noise v(out) iq dec 20 1k 100meg 1000
  let noise_rms = onoise_total
  if $range gt 0
    let n_detector = onoise_total_d.xdet.dshot^2
    let n_input_pair = onoise_total_n.xdut.xpre.xm1.nsg13_hv_pmos_idid^2 + onoise_total_n.xdut.xpre.xm1.nsg13_hv_pmos_flicker^2 + onoise_total_n.xdut.xpre.xm1.nsg13_hv_pmos_igig^2 + onoise_total_n.xdut.xpre.xm1.nsg13_hv_pmos_rgate^2 + onoise_total_n.xdut.xpre.xm1.nsg13_hv_pmos_rbulk^2 + onoise_total_n.xdut.xpre.xm1.nsg13_hv_pmos_rwell^2 + onoise_total_n.xdut.xpre.xm2.nsg13_hv_pmos_idid^2 + onoise_total_n.xdut.xpre.xm2.nsg13_hv_pmos_flicker^2 + onoise_total_n.xdut.xpre.xm2.nsg13_hv_pmos_igig^2 + onoise_total_n.xdut.xpre.xm2.nsg13_hv_pmos_rgate^2 + onoise_total_n.xdut.xpre.xm2.nsg13_hv_pmos_rbulk^2 + onoise_total_n.xdut.xpre.xm2.nsg13_hv_pmos_rwell^2
    let n_fold_sinks = onoise_total_n.xdut.xpre.xmn1.nsg13_hv_nmos_idid^2 + onoise_total_n.xdut.xpre.xmn1.nsg13_hv_nmos_flicker^2 + onoise_total_n.xdut.xpre.xmn1.nsg13_hv_nmos_igig^2 + onoise_total_n.xdut.xpre.xmn1.nsg13_hv_nmos_rgate^2 + onoise_total_n.xdut.xpre.xmn1.nsg13_hv_nmos_rbulk^2 + onoise_total_n.xdut.xpre.xmn1.nsg13_hv_nmos_rwell^2 + onoise_total_n.xdut.xpre.xmn2.nsg13_hv_nmos_idid^2 + onoise_total_n.xdut.xpre.xmn2.nsg13_hv_nmos_flicker^2 + onoise_total_n.xdut.xpre.xmn2.nsg13_hv_nmos_igig^2 + onoise_total_n.xdut.xpre.xmn2.nsg13_hv_nmos_rgate^2 + onoise_total_n.xdut.xpre.xmn2.nsg13_hv_nmos_rbulk^2 + onoise_total_n.xdut.xpre.xmn2.nsg13_hv_nmos_rwell^2
    let n_reset_b = onoise_total_n.xdut.xrst.xmfb.nsg13_hv_pmos_idid^2 + onoise_total_n.xdut.xrst.xmfb.nsg13_hv_pmos_flicker^2 + onoise_total_n.xdut.xrst.xmfb.nsg13_hv_pmos_igig^2 + onoise_total_n.xdut.xrst.xmfb.nsg13_hv_pmos_rgate^2 + onoise_total_n.xdut.xrst.xmfb.nsg13_hv_pmos_rbulk^2 + onoise_total_n.xdut.xrst.xmfb.nsg13_hv_pmos_rwell^2
    let n_reset_off = onoise_total_n.xdut.xrst.xmfa.nsg13_hv_pmos_idid^2 + onoise_total_n.xdut.xrst.xmfa.nsg13_hv_pmos_flicker^2 + onoise_total_n.xdut.xrst.xmfa.nsg13_hv_pmos_igig^2 + onoise_total_n.xdut.xrst.xmfa.nsg13_hv_pmos_rgate^2 + onoise_total_n.xdut.xrst.xmfa.nsg13_hv_pmos_rbulk^2 + onoise_total_n.xdut.xrst.xmfa.nsg13_hv_pmos_rwell^2
    let n_servo_sink = onoise_total_n.xdut.xrst.xmsk.nsg13_hv_nmos_idid^2 + onoise_total_n.xdut.xrst.xmsk.nsg13_hv_nmos_flicker^2 + onoise_total_n.xdut.xrst.xmsk.nsg13_hv_nmos_igig^2 + onoise_total_n.xdut.xrst.xmsk.nsg13_hv_nmos_rgate^2 + onoise_total_n.xdut.xrst.xmsk.nsg13_hv_nmos_rbulk^2 + onoise_total_n.xdut.xrst.xmsk.nsg13_hv_nmos_rwell^2
    let n_cancel = onoise_total_n.xdut.xsh.xmz.nsg13_hv_pmos_idid^2 + onoise_total_n.xdut.xsh.xmz.nsg13_hv_pmos_flicker^2 + onoise_total_n.xdut.xsh.xmz.nsg13_hv_pmos_igig^2 + onoise_total_n.xdut.xsh.xmz.nsg13_hv_pmos_rgate^2 + onoise_total_n.xdut.xsh.xmz.nsg13_hv_pmos_rbulk^2 + onoise_total_n.xdut.xsh.xmz.nsg13_hv_pmos_rwell^2
    let n_bias_core = onoise_total_n.xdut.xbias.xmp1.nsg13_hv_pmos_idid^2 + onoise_total_n.xdut.xbias.xmp1.nsg13_hv_pmos_flicker^2 + onoise_total_n.xdut.xbias.xmp1.nsg13_hv_pmos_igig^2 + onoise_total_n.xdut.xbias.xmp1.nsg13_hv_pmos_rgate^2 + onoise_total_n.xdut.xbias.xmp1.nsg13_hv_pmos_rbulk^2 + onoise_total_n.xdut.xbias.xmp1.nsg13_hv_pmos_rwell^2 + onoise_total_n.xdut.xbias.xmp2.nsg13_hv_pmos_idid^2 + onoise_total_n.xdut.xbias.xmp2.nsg13_hv_pmos_flicker^2 + onoise_total_n.xdut.xbias.xmp2.nsg13_hv_pmos_igig^2 + onoise_total_n.xdut.xbias.xmp2.nsg13_hv_pmos_rgate^2 + onoise_total_n.xdut.xbias.xmp2.nsg13_hv_pmos_rbulk^2 + onoise_total_n.xdut.xbias.xmp2.nsg13_hv_pmos_rwell^2 + onoise_total_n.xdut.xbias.xmn1.nsg13_hv_nmos_idid^2 + onoise_total_n.xdut.xbias.xmn1.nsg13_hv_nmos_flicker^2 + onoise_total_n.xdut.xbias.xmn1.nsg13_hv_nmos_igig^2 + onoise_total_n.xdut.xbias.xmn1.nsg13_hv_nmos_rgate^2 + onoise_total_n.xdut.xbias.xmn1.nsg13_hv_nmos_rbulk^2 + onoise_total_n.xdut.xbias.xmn1.nsg13_hv_nmos_rwell^2 + onoise_total_n.xdut.xbias.xmn2.nsg13_hv_nmos_idid^2 + onoise_total_n.xdut.xbias.xmn2.nsg13_hv_nmos_flicker^2 + onoise_total_n.xdut.xbias.xmn2.nsg13_hv_nmos_igig^2 + onoise_total_n.xdut.xbias.xmn2.nsg13_hv_nmos_rgate^2 + onoise_total_n.xdut.xbias.xmn2.nsg13_hv_nmos_rbulk^2 + onoise_total_n.xdut.xbias.xmn2.nsg13_hv_nmos_rwell^2
    let n_vref_pin = onoise_total_rref^2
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
        tran 10n 20u
      else
        tran 10n 20u 0 7n
      end
      let t_end = -1
      let t_end = time[length(time) - 1]
      let t_start_off = 1
      let t_start_off = abs(v(xdut.vg)[0] - v(xdut.xrst.vgref)[0])
      let t_good = (t_end ge 20e-6 * 0.999) and (t_start_off le 0.015)
      if t_good eq 0
        echo "noise: transient try $t_try stopped early or started unsettled"
      end
    end
  end
  if t_good eq 0
    echo "noise: transient stopped early or started unsettled in every try"
    quit 1
  end
  let base = -1
  let top = -1
  meas tran base find v(out) at=9.5u
  meas tran top max v(out) from=10u to=18u
  if (base lt 0) or (top lt 0)
    echo "noise: gain measure failed"
    quit 1
  end
  let volts_per_electron = (top - base) / (10 * 6241.5)
  if $range gt 0
    let enc_e = noise_rms / volts_per_electron
    let vpe_b = volts_per_electron
    let n_total_b = noise_rms
  else
    let enc_a_e = noise_rms / volts_per_electron
  end
end
if (enc_e lt 0) or (enc_a_e lt 0)
  echo "noise: a range gave no result"
  quit 1
end
print enc_e enc_a_e
* range B contributions in electrons rms from the per-generator totals of
* .noise (they add in squares); other_e holds the rest, the rhigh resistors
* among it, whose totals ngspice does not give by name
if (n_detector lt 0) or (n_input_pair lt 0) or (n_fold_sinks lt 0) or (n_reset_b lt 0) or (n_reset_off lt 0)
  echo "noise: a range B contribution is missing"
  quit 1
end
if (n_servo_sink lt 0) or (n_cancel lt 0) or (n_bias_core lt 0) or (n_vref_pin lt 0)
  echo "noise: a range B contribution is missing"
  quit 1
end
let listed = 0
let enc_detector_e = sqrt(n_detector) / vpe_b
let listed = listed + n_detector
let enc_input_pair_e = sqrt(n_input_pair) / vpe_b
let listed = listed + n_input_pair
let enc_fold_sinks_e = sqrt(n_fold_sinks) / vpe_b
let listed = listed + n_fold_sinks
let enc_reset_b_e = sqrt(n_reset_b) / vpe_b
let listed = listed + n_reset_b
let enc_reset_off_e = sqrt(n_reset_off) / vpe_b
let listed = listed + n_reset_off
let enc_servo_sink_e = sqrt(n_servo_sink) / vpe_b
let listed = listed + n_servo_sink
let enc_cancel_e = sqrt(n_cancel) / vpe_b
let listed = listed + n_cancel
let enc_bias_core_e = sqrt(n_bias_core) / vpe_b
let listed = listed + n_bias_core
let enc_vref_pin_e = sqrt(n_vref_pin) / vpe_b
let listed = listed + n_vref_pin
let enc_other_e = sqrt(abs(n_total_b^2 - listed)) / vpe_b
print enc_detector_e enc_input_pair_e enc_fold_sinks_e enc_reset_b_e enc_reset_off_e
print enc_servo_sink_e enc_cancel_e enc_bias_core_e enc_vref_pin_e enc_other_e
.endc
.end
