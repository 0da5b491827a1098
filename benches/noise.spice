equivalent noise charge in both ranges
* =============================================================================
* noise.spice    ENC from .noise with the detector's shot noise
* =============================================================================
* The detector's 2qI noise is a diode's shot noise copied into IN. ngspice
* has no noise in transient, so the gain per electron comes from a 10 fC
* transient and the noise from .noise at the same operating point.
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
Xdut  in out disc_lo disc_hi vth_lo vth_hi vref range_b vdd 0 docafe
Cout  out     0 2p
Clo   disc_lo 0 50f
Chi   disc_hi 0 50f
Vrb   range_b 0 {range_select * vdd}
.param range_select = 1

Iq 0 in dc 0 ac 1 pwl(0 0 10u 0 10.005u 0.5u 10.020u 0.5u 10.025u 0)

.control
* results live in the constant plot, so they outlast each analysis
let enc_e = -1
let enc_a_e = -1
foreach range 1 0
  alterparam range_select = $range
  reset
  op
let bad = (abs(v(in) - v(vref)) gt 0.05) or (abs(v(xdut.pre) - v(vref)) gt 0.05)
if bad
  echo "no valid operating point (IN or PRE away from VREF)"
  quit 1
end
  noise v(out) iq dec 20 1k 100meg
  let noise_rms = onoise_total
  tran 50n 20u
  if time[length(time) - 1] lt 20e-6 * 0.999
    echo "noise: transient stopped early"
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
  else
    let enc_a_e = noise_rms / volts_per_electron
  end
end
if (enc_e lt 0) or (enc_a_e lt 0)
  echo "noise: a range gave no result"
  quit 1
end
print enc_e enc_a_e
.endc
.end
