* =============================================================================
* docafe.spice    two-range alpha front end, top level
* =============================================================================
.subckt docafe in out disc_lo disc_hi vth_lo vth_hi vref settle range_b vdd vss
Xbias ib_pre ib_rst ib_flt ib_ota ib_cmp_lo ib_cmp_hi vdd vss bias
Xpre  in pre prea vref settle range_b ib_pre ib_flt vdd vss preamp
Xrst  in pre prea vref settle range_b ib_rst vg vdd vss reset
Xsh   pre sum out vg vref vss shaper
Xota  vref sum out ib_ota vdd vss gain_ota
Xlo   out vth_lo disc_lo ib_cmp_lo vdd vss comparator
Xhi   out vth_hi disc_hi ib_cmp_hi vdd vss comparator
.ends docafe
