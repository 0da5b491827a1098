operating point of the channel in both ranges, no transient fallback
* =============================================================================
* op_seeds.spice    channel operating point, range A then B
* =============================================================================
.include circuits/docafe.spice
.include benches/detector.spice

* ---- pins
* VREF pin: 1 kOhm source, 100 pF decoupling (doc/notes/timestep.rst)
Vdd   vdd    0 {vdd}
Vref  vref_s 0 0.9
Rref  vref_s vref 1k
Cref  vref   0 100p
Vset  set_s  0 0
Rset  set_s  settle 1k
Vlo   lo_s   0 1.054
Rlo   lo_s   vth_lo 1k
Vhi   hi_s   0 1.964
Rhi   hi_s   vth_hi 1k

* ---- channel and loads
Xdet  in detector
Xdut  in out disc_lo disc_hi vth_lo vth_hi vref settle range_b vdd 0 docafe
Cout  out     0 2p
Clo   disc_lo 0 50f
Chi   disc_hi 0 50f
Vrb   rb_s   0 {range_select * vdd}
Rrb   rb_s   range_b 1k
.param range_select = 0

.control
* A failed operating point must end as a failure here. ngspice would
* otherwise fall back on a short transient and print its last point.
optran 0 1 1 0 10u 0

let found = 0
let found_a = -1
let found_b = -1
foreach range 0 1
  alterparam range_select = $range
  reset
  echo "op_seeds: range $range begin"
  let const.found = 0
  op
  * a failed op leaves an empty plot, where v(out) is missing and the let fails
  let const.found = length(v(out))
  if const.found gt 0
    let off_in_mv = 1000 * abs(v(in) - v(vref))
    let off_out_mv = 1000 * abs(v(out) - v(vref))
    let disc_v = v(disc_lo) + v(disc_hi)
    echo "op_seeds: range $range found"
    echo "op_seeds: off_in_mv $&off_in_mv off_out_mv $&off_out_mv disc_v $&disc_v"
  else
    echo "op_seeds: range $range failed"
  end
  rusage totiter
  rusage time
  echo "op_seeds: range $range end"
  if $range gt 0
    let const.found_b = const.found
  else
    let const.found_a = const.found
  end
end

setplot const
print found_a found_b
.endc

.end
