* =============================================================================
* standin_preamp.spice    preamp stand-in for the preamp_block and preamp_ratio tests
* =============================================================================
* Not a circuit of the product. PRE is 0.9 V + A0 (vrf - IN) with A0 =
* standin_a0, where vrf is VREF behind 1 GOhm and 12 pF, as the reference
* input sits behind the VREF filter in the product. standin_cf_b farads sit
* from IN to PRE, and standin_cf_a less that from IN to PREA, which follows
* PRE with RANGE_B low and vrf with it high (the other way round with
* standin_swap = 1), so the load current that a bench returns into the
* VREF pin moves neither. The supply current is standin_supply_ua.
.subckt preamp in pre prea vref settle range_b ibias ib_flt vdd vss
Rf    vref vrf 1g
Cvf   vrf  vss 12p
Bpre  pre  vss V = 0.9 + standin_a0 * (v(vrf) - v(in))
Cfb   in   pre  {standin_cf_b}
Cfa   in   prea {standin_cf_a - standin_cf_b}
Bsw   prea vss V = v(pre) + u((1 - 2 * standin_swap) * (v(range_b) - 1.65)) * (v(vrf) - v(pre))
Bsup  vdd  vss I = 1e-6 * standin_supply_ua
Rib   ibias vss 10k
Rif   ib_flt vss 1meg
.ends preamp
