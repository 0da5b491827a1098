range B charge gain over range A charge gain at PRE, drawn preamp core
* =============================================================================
* preamp_ratio.spice    charge gain ratio of the preamp core at PRE
* =============================================================================
.include circuits/reset.spice
.include circuits/bias.spice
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
.param range_select = 0
.param q_event = 100

* ---- core with its schematic reset and bias
Xbias ib_pre ib_rst ib_flt ib_ota ib_cmp_lo ib_cmp_hi vdd 0 bias
Xpre  in pre prea vref settle range_b ib_pre ib_flt vdd 0 preamp
Xrst  in pre prea vref settle range_b ib_rst vg vdd 0 reset
Xdet  in detector
Vota  ib_ota    0 0
Vclo  ib_cmp_lo 0 0
Vchi  ib_cmp_hi 0 0

* ---- shaper input as the load: Cd into R1, which returns to VREF
XCd   pre    cancel cap_cmim w=57.7u l=57.7u
XR1   cancel vref   0 rhigh w=1u l=124u

* ---- 100 fC in range A, then 20 fC in range B, 10 ns edges
Iq 0 in pwl(0 0 2u 0 2.01u {q_event*50e-9} 2.02u {q_event*50e-9} 2.03u 0)

.control
* results live in the constant plot, so they outlast each analysis
let gain_a = -1
let gain_b = -1
let op_bad = 1
let in_off_mv = 0
let pre_off_mv = 0
let vg_off_mv = 0
foreach range 0 1
  alterparam range_select = $range
  if $range gt 0
    alterparam q_event = 20
  else
    alterparam q_event = 100
  end
  reset
  op
  * IN from VREF, PRE from IN and the reset gate line from its replica, in
  * mV. The servo's and the gate buffer's offsets reach 11 and 13 mV at 4 sigma, and
  * an unsettled point is 50 mV off or more.
  let in_off_mv = 1000 * (v(in) - v(vref))
  let pre_off_mv = 1000 * (v(pre) - v(in))
  let vg_off_mv = 1000 * (v(vg) - v(xrst.vgref))
  echo "preamp_ratio: range_b $range, offsets IN $&in_off_mv mV, PRE $&pre_off_mv mV, gate line $&vg_off_mv mV"
  let op_bad = (abs(in_off_mv) gt 5) or (abs(pre_off_mv) gt 15) or (abs(vg_off_mv) gt 15)
  if op_bad
    echo "preamp_ratio: operating point off (IN over 5 mV from VREF, PRE or the gate line over 15 mV off)"
    quit 1
  end
  tran 10n 3.2u 0 5n
  if time[length(time) - 1] lt 3.2e-6 * 0.999
    echo "preamp_ratio: transient stopped early"
    quit 1
  end
  let base = -1
  let after = -1
  meas tran base find v(pre) at=1.9u
  meas tran after find v(pre) at=3.0u
  if (base lt 0) or (after lt 0) or (after ge base)
    echo "preamp_ratio: no step at PRE"
    quit 1
  end
  if $range gt 0
    let gain_b = (base - after) / 20
  else
    let gain_a = (base - after) / 100
  end
end
if (gain_a le 0) or (gain_b le 0)
  echo "preamp_ratio: a range gave no result"
  quit 1
end
let gain_ratio = gain_b / gain_a
let gain_a_mv_fc = gain_a * 1000
let gain_b_mv_fc = gain_b * 1000
print gain_a_mv_fc gain_b_mv_fc gain_ratio
.endc
.end
