equivalent noise charge in both ranges
* =============================================================================
* noise.spice    ENC from .noise with the detector's shot noise
* =============================================================================
* The detector's 2qI noise is a diode's shot noise copied into IN. ngspice
* has no noise in transient, so the gain per electron comes from a 10 fC
* transient and the noise from .noise at the same operating point. In range B
* the bench also prints the main contributions in electrons from each
* device's total in .noise, which adds its generators in squares.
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
Vrb   rb_s   0 {range_select * vdd}
Rrb   rb_s   range_b 1k
Vlo   lo_s   0 1.054
Rlo   lo_s   vth_lo 1k
Vhi   hi_s   0 1.964
Rhi   hi_s   vth_hi 1k
.param range_select = 1
* leakage 150n with temp 85 gives the datasheet's hot figure (make noise_hot)
.param leakage = 1n

* ---- channel and loads
Xdet  in detector ileak={leakage}
Xdut  in out disc_lo disc_hi vth_lo vth_hi vref settle range_b vdd 0 docafe
Cout  out     0 2p
Clo   disc_lo 0 50f
Chi   disc_hi 0 50f

* ---- 10 fC for the gain, and the input of .noise
Iq 0 in dc 0 ac 1 pwl(0 0 10u 0 10.005u 0.5u 10.020u 0.5u 10.025u 0)

.control
save in out vref xdut.pre xdut.vg xdut.xrst.vgref xdut.xrst.sint xdut.xpre.vrf

* guards in the constant plot
let t_end = -1
let noise_rms = -1
let enc_e = -1
let enc_a_e = -1
let vpe_b = -1
let n_detector = -1
let n_reset_b = -1
let n_reset_off = -1
let n_servo_sink = -1
let n_servo_drive = -1
let n_cancel = -1
let n_r1 = -1
let n_bias_core = -1
let n_vref_pin = -1
let n_total_b = -1

foreach range 1 0
  alterparam range_select = $range
  reset

  * ---------------------------------------------------------------- noise
  noise v(out) iq dec 20 1k 100meg 1000
  let noise_rms = onoise_total
  if $range gt 0
    * A MOS device's total has a trailing space in its name and holds both of
    * its generators named 'flicker'. The rhigh total is not a sum in squares,
    * so R1 is summed from its own generators. The drawn preamplifier's
    * devices (input pair, folded-cascode sinks, VREF filter) come from the
    * extracted netlist under numbered names, so their share stays in other_e.
    let n_detector = onoise_total_d.xdet.dshot^2
    let n_reset_b = "onoise_total_n.xdut.xrst.xmfb.nsg13_hv_pmos "^2
    let n_reset_off = "onoise_total_n.xdut.xrst.xmfa.nsg13_hv_pmos "^2
    let n_servo_sink = "onoise_total_n.xdut.xrst.xmso.nsg13_hv_nmos "^2
    let n_servo_drive = "onoise_total_n.xdut.xrst.xmsl.nsg13_hv_nmos "^2 + "onoise_total_n.xdut.xrst.xmsk.nsg13_hv_pmos "^2
    let n_servo_drive = n_servo_drive + "onoise_total_n.xdut.xrst.xmsi.nsg13_hv_pmos "^2
    let n_servo_drive = n_servo_drive + "onoise_total_n.xdut.xrst.xmsj.nsg13_hv_nmos "^2
    let n_servo_drive = n_servo_drive + "onoise_total_n.xdut.xrst.xrsk.nr1_body thermal noise"^2 + "onoise_total_n.xdut.xrst.xrsk.nr1_body 1/f noise"^2
    let n_servo_drive = n_servo_drive + "onoise_total_n.xdut.xrst.xrsk.nr1_end 1 resistance thermal noise"^2 + "onoise_total_n.xdut.xrst.xrsk.nr1_end 2 resistance thermal noise"^2
    let n_servo_drive = n_servo_drive + "onoise_total_n.xdut.xrst.xrsk.nr1_end 1 parasitic shot noise"^2 + "onoise_total_n.xdut.xrst.xrsk.nr1_end 2 parasitic shot noise"^2
    let n_cancel = "onoise_total_n.xdut.xsh.xmz.nsg13_hv_pmos "^2
    let n_r1 = "onoise_total_n.xdut.xsh.xr1.nr1_body thermal noise"^2 + "onoise_total_n.xdut.xsh.xr1.nr1_body 1/f noise"^2 + "onoise_total_n.xdut.xsh.xr1.nr1_end 1 resistance thermal noise"^2 + "onoise_total_n.xdut.xsh.xr1.nr1_end 2 resistance thermal noise"^2 + "onoise_total_n.xdut.xsh.xr1.nr1_end 1 parasitic shot noise"^2 + "onoise_total_n.xdut.xsh.xr1.nr1_end 2 parasitic shot noise"^2
    let n_bias_core = "onoise_total_n.xdut.xbias.xmp1.nsg13_hv_pmos "^2 + "onoise_total_n.xdut.xbias.xmp2.nsg13_hv_pmos "^2
    let n_bias_core = n_bias_core + "onoise_total_n.xdut.xbias.xmn1.nsg13_hv_nmos "^2 + "onoise_total_n.xdut.xbias.xmn2.nsg13_hv_nmos "^2
    let n_vref_pin = onoise_total_rref^2
  end

  * ---------------------------------------------------------------- gain
  tran 10n 20u 0 10n
  let t_end = time[length(time) - 1]
  if t_end lt 20e-6 * 0.999
    echo "noise: transient stopped at $&t_end s"
    quit 1
  end
  * The transient's first point is the operating point, which the noise
  * analysis computed the same way from the same circuit; the slow nodes are
  * checked there, which saves an op analysis of their own.
  let off_in = abs(v(in)[0] - v(vref)[0])
  let off_pre = abs(v(xdut.pre)[0] - v(in)[0])
  let off_vg = abs(v(xdut.vg)[0] - v(xdut.xrst.vgref)[0])
  let off_vrf = abs(v(xdut.xpre.vrf)[0] - v(vref)[0])
  * the servo's and the gate buffer's offsets reach 11 and 13 mV at 4 sigma
  if (off_in gt 5e-3) or (off_pre gt 15e-3) or (off_vg gt 15e-3) or (off_vrf gt 1e-3)
    echo "noise: slow node off at the first transient point, its operating point (IN $&off_in, PRE $&off_pre, gate line $&off_vg, VREF filter $&off_vrf V)"
    quit 1
  end
  let base = -1
  let top = -1
  meas tran base find v(out) at=9.5u
  meas tran top max v(out) from=10u to=18u
  if (base lt 0) or (top lt 0) or (top le base)
    echo "noise: no pulse for the gain"
    quit 1
  end
  let volts_per_electron = (top - base) / (10 * 6241.5)
  if $range gt 0
    let enc_e = noise_rms / volts_per_electron
    let vpe_b = volts_per_electron
    let n_total_b = noise_rms^2
  else
    let enc_a_e = noise_rms / volts_per_electron
  end
end
if (enc_e lt 0) or (enc_a_e lt 0) or (n_total_b lt 0)
  echo "noise: a range gave no result"
  quit 1
end
if (n_detector lt 0) or (n_reset_b lt 0) or (n_reset_off lt 0) or (n_servo_sink lt 0)
  echo "noise: a range B contribution is missing"
  quit 1
end
if (n_servo_drive lt 0) or (n_cancel lt 0) or (n_r1 lt 0) or (n_bias_core lt 0) or (n_vref_pin lt 0)
  echo "noise: a range B contribution is missing"
  quit 1
end
print enc_e enc_a_e

* ---------------------------------------------------------------- range B contributions
* other_e is what the listed devices leave of the total
let enc_detector_e = sqrt(n_detector) / vpe_b
let enc_reset_b_e = sqrt(n_reset_b) / vpe_b
let enc_reset_off_e = sqrt(n_reset_off) / vpe_b
let enc_servo_sink_e = sqrt(n_servo_sink) / vpe_b
let enc_servo_drive_e = sqrt(n_servo_drive) / vpe_b
let enc_cancel_e = sqrt(n_cancel) / vpe_b
let enc_r1_e = sqrt(n_r1) / vpe_b
let enc_bias_core_e = sqrt(n_bias_core) / vpe_b
let enc_vref_pin_e = sqrt(n_vref_pin) / vpe_b
let listed = n_detector + n_reset_b + n_reset_off + n_servo_sink
let listed = listed + n_servo_drive + n_cancel + n_r1 + n_bias_core + n_vref_pin
let enc_other_e = sqrt(abs(n_total_b - listed)) / vpe_b
print enc_detector_e enc_reset_b_e enc_reset_off_e
print enc_servo_sink_e enc_servo_drive_e enc_cancel_e enc_r1_e
print enc_bias_core_e enc_vref_pin_e enc_other_e
.endc
.end
