* =============================================================================
* standin_preamp_ratio_cells.spice    reset and bias stand-ins, preamp_ratio test
* =============================================================================
* Not circuits of the product. With standin_preamp.spice they take the place
* of the cells that benches/preamp_ratio.spice uses. The reset sinks the
* detector's 1 nA and holds PRE on IN through 100 GOhm, so PRE decays by
* 0.005 % over the bench's 1 us window in range B; its gate line and replica
* sit at 1 V. The bias outputs are plain resistors.
.subckt reset in pre prea vref settle range_b ibias vg vdd vss
Ileak in  vss DC 1n
Rrst  in  pre 100g
Vvg   vgref vss 1
Rvg   vgref vg  1
Rib   ibias vss 10k
.ends reset

.subckt bias ib_pre ib_rst ib_flt ib_ota ib_cmp_lo ib_cmp_hi vdd vss
R1 ib_pre    vss 10k
R2 ib_rst    vss 10k
R3 ib_flt    vss 10k
R4 ib_ota    vss 10k
R5 ib_cmp_lo vss 10k
R6 ib_cmp_hi vss 10k
.ends bias
