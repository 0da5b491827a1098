* =============================================================================
* standin_reset_block.spice    preamp and reset stand-ins for reset_block
* =============================================================================
* Not a circuit of the product. The preamp is that of standin_preamp.spice
* with 2 pF and 0.2 pF of feedback and a gain of 1e5. The reset is
* standin_rb from IN to PRE and standin_ra from IN to PREA, so the decay
* constants are standin_rb x 0.2 pF in range B and standin_ra || standin_rb
* x 2 pF in range A. A sink of the bench's own leakage stands for the servo.
.subckt preamp in pre prea vref settle range_b ibias ib_flt vdd vss
Rf    vref vrf 1
Rl    vrf  0   1g
Bpre  pre  vss V = 0.9 + 1e5 * (v(vrf) - v(in))
Cfb   in   pre  0.2p
Cfa   in   prea 1.8p
Bsw   prea vss V = v(pre) + u(v(range_b) - 1.65) * (v(vref) - v(pre))
Rib   ibias vss 10k
Rif   ib_flt vss 1meg
.ends preamp

.subckt reset in pre prea vref settle range_b ibias vg vdd vss
Rb    in   pre  {standin_rb}
Ra    in   prea {standin_ra}
Isk   in   vss  {leakage}
Vvg   vg   vss  1
Rq    vg   vgref 1
Rl    vgref 0   1g
Vs    sint 0    1
Rib   ibias vss 1meg
.ends reset

.subckt bias ib_pre ib_rst ib_flt ib_ota ib_cmp_lo ib_cmp_hi vdd vss
R1    vdd ib_pre    100k
R2    vdd ib_rst    1meg
R3    vdd ib_flt    1meg
R4    vdd ib_ota    100k
R5    vdd ib_cmp_lo 100k
R6    vdd ib_cmp_hi 100k
.ends bias
