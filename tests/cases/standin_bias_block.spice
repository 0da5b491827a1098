* =============================================================================
* standin_bias_block.spice    bias stand-in for bias_block
* =============================================================================
* Not a circuit of the product. Each output sources a fixed current into its
* load, and ib_pre, standin_scale times 20 uA, rises by standin_line_pct
* percent from 2.7 V to 3.6 V. The core draws standin_core_ua from the supply.
.subckt bias ib_pre ib_rst ib_flt ib_ota ib_cmp_lo ib_cmp_hi vdd vss
B1    vdd ib_pre    I = 20u * standin_scale * (1 + standin_line_pct / 100 * (v(vdd) - 2.7) / 0.9)
B2    vdd ib_rst    I = 1u
B3    vdd ib_flt    I = 0.27u
B4    vdd ib_ota    I = 10u
B5    vdd ib_cmp_lo I = 5u
B6    vdd ib_cmp_hi I = 5u
Bc    vdd vss       I = 1e-6 * standin_core_ua
.ends bias
