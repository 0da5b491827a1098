* =============================================================================
* standin_comparator.spice    comparator stand-in for comparator_block
* =============================================================================
* Not a circuit of the product. The output switches high where INP - INN
* passes standin_offset + standin_hyst / 2 and low where it falls below
* standin_offset - standin_hyst / 2, through a 50 ns output pole, and the
* cell draws standin_supply_ua besides its bias input.
.subckt comparator inp inn out ibias vdd vss
Bd    state vss V = v(vdd) * 0.5 * (1 + tanh((v(inp) - v(inn) - standin_offset - standin_hyst * (0.5 - v(held) / v(vdd))) / 0.002m))
Rh    state held 1k
Ch    held  vss  1p
Ro    held  out  50k
Co    out   vss  1p
Rib   ibias vss  100k
Bsup  vdd   vss  I = 1e-6 * standin_supply_ua
.ends comparator
