reset decay constants, both ranges, 0 and 1 nA
* =============================================================================
* reset_block.spice    decay constant of the preamp and reset
* =============================================================================
* A 5 pF capacitor stands in for the shaper input on PRE. A small charge keeps
* the reset units near Vds = 0, where the decay is exponential.
.param range_select = 0
.param leakage = 1n
.param q_unit = 0.1u

Vdd   vdd    0 {vdd}
Vref  vref_s 0 0.9
* VREF pin: 1 kOhm source, 100 pF decoupling (doc/notes/timestep.rst)
Rref  vref_s vref 1k
Cref vref 0 100p
Vrb   range_b 0 {range_select * vdd}
Xbias ib_pre ib_rst ib_flt ib_ota ib_cmp_lo ib_cmp_hi vdd 0 bias
Vset  set_s  0 0
Rset  set_s  settle 1k
Xpre  in pre prea vref settle range_b ib_pre ib_flt vdd 0 preamp
Xrst  in pre prea vref settle range_b ib_rst vg vdd 0 reset
Cdet  in  0 10p
Ileak 0   in {leakage}
Cpre  pre 0 5p
Rota  ib_ota 0 100k
Rclo  ib_cmp_lo 0 100k
Rchi  ib_cmp_hi 0 100k

* 2 fC in range B and 20 fC in range A, 20 ns
Iq 0 in pwl(0 0 10u 0 10.005u {q_unit*(1+9*(1-range_select))} 10.020u {q_unit*(1+9*(1-range_select))} 10.025u 0)

.control
save in pre vref vg xrst.vgref xrst.sint xpre.vrf

* guards in the constant plot
let op_in = 0
let op_pre = 0
let op_vg = 0
let op_sint = 0
let op_vrf = 0
let t_end = -1
let tau_a_0na_us = -1
let tau_a_1na_us = -1
let tau_b_0na_us = -1
let tau_b_1na_us = -1
foreach range 0 1
  foreach leak 0 1e-9
    alterparam range_select = $range
    alterparam leakage = $leak
    reset

    * ---------------------------------------------------------------- operating point
    op
    let off_in = abs(v(in) - v(vref))
    let off_pre = abs(v(pre) - v(in))
    let off_vg = abs(v(vg) - v(xrst.vgref))
    let off_vrf = abs(v(xpre.vrf) - v(vref))
    * the servo's and the gate buffer's offsets reach 11 and 13 mV at 4 sigma
    if (off_in gt 5e-3) or (off_pre gt 15e-3) or (off_vg gt 15e-3) or (off_vrf gt 1e-3)
      echo "reset_block: slow node off at the operating point (IN $&off_in, PRE $&off_pre, gate line $&off_vg, VREF filter $&off_vrf V)"
      quit 1
    end
    let op_in = v(in)
    let op_pre = v(pre)
    let op_vg = v(vg)
    let op_sint = v(xrst.sint)
    let op_vrf = v(xpre.vrf)

    * ---------------------------------------------------------------- decay
    tran 20n 80u 0 50n
    let t_end = time[length(time) - 1]
    if t_end lt 80e-6 * 0.999
      echo "reset_block: transient stopped at $&t_end s"
      quit 1
    end
    let start_off = abs(v(in)[0] - op_in) + abs(v(pre)[0] - op_pre) + abs(v(vg)[0] - op_vg)
    let start_off = start_off + abs(v(xrst.sint)[0] - op_sint) + abs(v(xpre.vrf)[0] - op_vrf)
    if start_off gt 1e-3
      echo "reset_block: transient starts $&start_off V away from the checked operating point"
      quit 1
    end
    let base = -1
    let start = -1
    meas tran base find v(pre) at=9.5u
    meas tran start find v(pre) at=12u
    let level = base + (start - base) / exp(1)
    let crossing = -1
    meas tran crossing when v(pre)=$&level cross=1 td=12u
    if (base lt 0) or (start lt 0) or (crossing lt 0)
      echo "reset_block: decay measure failed"
      quit 1
    end
    let tau_us = (crossing - 12e-6) * 1e6
    if $range gt 0
      if $leak gt 0
        let tau_b_1na_us = tau_us
      else
        let tau_b_0na_us = tau_us
      end
    else
      if $leak gt 0
        let tau_a_1na_us = tau_us
      else
        let tau_a_0na_us = tau_us
      end
    end
  end
end
if (tau_a_0na_us lt 0) or (tau_a_1na_us lt 0) or (tau_b_0na_us lt 0) or (tau_b_1na_us lt 0)
  echo "reset_block: a range gave no result"
  quit 1
end
setplot const
let tau_spread_1na_pct = 100 * abs(tau_b_1na_us - tau_a_1na_us) / tau_a_1na_us
print tau_a_0na_us tau_a_1na_us tau_b_0na_us tau_b_1na_us tau_spread_1na_pct
.endc
.end
