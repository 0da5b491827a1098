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
Rref  vref_s vref 1k
Vrb   range_b 0 {range_select * vdd}
Xbias ib_pre ib_rst ib_flt ib_ota ib_cmp_lo ib_cmp_hi vdd 0 bias
Vset  settle 0 0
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
* results live in the constant plot, so they outlast each analysis
let tau_a_0na_us = -1
let tau_a_1na_us = -1
let tau_b_0na_us = -1
let tau_b_1na_us = -1
foreach range 0 1
  foreach leak 0 1e-9
    alterparam range_select = $range
    alterparam leakage = $leak
    reset
    option abstol=1e-14
    op
    let bad = (abs(v(in) - v(vref)) gt 0.05) or (abs(v(pre) - v(vref)) gt 0.05)
    if bad
      echo "reset_block: no valid operating point"
      quit 1
    end
    * steps of at most 20 ns: with 50 ns, large events at the fast corner and
    * some mismatch samples ended in 'timestep too small' on VREF
    * abstol 1e-12 in the transient: at the operating point's 1e-14, steps
    * collapsed on VREF after comparator edges in some threshold samples;
    * a sample's passes agreed within 2 ppm of charge at 1e-12
    option abstol=1e-12
    tran 50n 80u 0 20n
    * the end time reached, -1 when the analysis made no points
    let t_end = -1
    let t_end = time[length(time) - 1]
    if t_end lt 80e-6 * 0.999
      * a stop has come from a step collapse on VREF after an event or a
      * comparator edge, which 7 ns steps ran through in the runs tried, or
      * from the operating point that the transient solves at the looser abstol
      option abstol=1e-14
      echo "reset_block: transient stopped early, rerun with 7 ns steps"
      tran 50n 80u 0 7n
      let t_end = -1
      let t_end = time[length(time) - 1]
    end
    if t_end lt 80e-6 * 0.999
      echo "reset_block: transient stopped early"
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
let tau_spread_1na_pct = 100 * abs(tau_b_1na_us - tau_a_1na_us) / tau_a_1na_us
print tau_a_0na_us tau_a_1na_us tau_b_0na_us tau_b_1na_us tau_spread_1na_pct
.endc
.end
