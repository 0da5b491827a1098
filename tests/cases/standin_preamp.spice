* =============================================================================
* standin_preamp.spice    preamp stand-in for the preamp_block test
* =============================================================================
* Not a circuit of the product. PRE is 0.9 V + A0 (vrf - IN) with A0 =
* standin_a0. standin_cf_b farads sit from IN to PRE, and standin_cf_a less
* that from IN to PREA, which follows PRE with RANGE_B low and VREF with it
* high (the other way round with standin_swap = 1). The supply current is
* standin_supply_ua.
.subckt preamp in pre prea vref settle range_b ibias ib_flt vdd vss
Rf    vref vrf 1
Rl    vrf  0   1g
Bpre  pre  vss V = 0.9 + standin_a0 * (v(vrf) - v(in))
Cfb   in   pre  {standin_cf_b}
Cfa   in   prea {standin_cf_a - standin_cf_b}
Bsw   prea vss V = v(pre) + u((1 - 2 * standin_swap) * (v(range_b) - 1.65)) * (v(vref) - v(pre))
Bsup  vdd  vss I = 1e-6 * standin_supply_ua
Rib   ibias vss 10k
Rif   ib_flt vss 1meg
.ends preamp
