charge preamplifier alone, open loop
* =============================================================================
* preamp_block.spice    preamp open-loop transfer and supply current
* =============================================================================

Vdd   vdd    0 {vdd}
Vref  vref_s 0 0.9
Rref  vref_s vref 1k
Vrb   range_b 0 0
Ipre  vdd ib_pre 20u
Vin   in 0 0.9
Vset  settle 0 0
Iflt  vdd ib_flt 0.27u
Xpre  in pre prea vref settle range_b ib_pre ib_flt vdd 0 preamp
Cpre  pre 0 5p

.control
op
let supply_ua = -1e6 * i(vdd)
dc vin 0.8995 0.9005 0.00001
let slope = -deriv(v(pre))
let open_loop_gain = vecmax(slope)
let open_loop_db = 20 * log10(open_loop_gain)
print supply_ua open_loop_db
.endc
.end
