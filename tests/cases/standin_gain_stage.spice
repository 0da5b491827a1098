* =============================================================================
* standin_gain_stage.spice    gain stage stand-in for the gain_loop test
* =============================================================================
* Not a circuit of the product. OUT is A(s) (INP - INN), which the bench's DC
* feedback holds near VREF, with A(s) = A0 / ((1 + s/p1) (1 + s/p2)) from
* standin_a0, standin_p1 and standin_p2, and a supply current of
* standin_supply_ua. The bias and the comparators are resistor loads.
.subckt gain_ota inp inn out ibias vdd vss
E1    n1  vss  inp inn {standin_a0}
R1    n1  n2   1k
C1    n2  vss  {1 / (6.283185307 * 1k * standin_p1)}
E2    n3  vss  n2 vss 1
R2    n3  n4   1k
C2    n4  vss  {1 / (6.283185307 * 1k * standin_p2)}
Eout  out vss  n4 vss 1
Rib   ibias vss 100k
Bsup  vdd   vss I = 1e-6 * standin_supply_ua
.ends gain_ota

.subckt bias ib_pre ib_rst ib_flt ib_ota ib_cmp_lo ib_cmp_hi vdd vss
R1    vdd ib_pre    100k
R2    vdd ib_rst    1meg
R3    vdd ib_flt    1meg
R4    vdd ib_ota    100k
R5    vdd ib_cmp_lo 100k
R6    vdd ib_cmp_hi 100k
.ends bias

.subckt comparator inp inn out ibias vdd vss
Rin   inp vss 1g
Rout  out vss 1k
.ends comparator
