* a MOS line whose width is not a number
.subckt broken a g b vdd
X1 a g b vdd sg13_hv_nmos ad=2p pd=10u as=4p ps=20u w=five l=1u
.ends broken
