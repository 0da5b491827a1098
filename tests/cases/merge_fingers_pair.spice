* two fingers of one PMOS, drain and source swapped, a dummy and a longer device
.subckt pair a g b vdd
X1 a g b vdd sg13_hv_pmos ad=2p pd=10u as=4p ps=20u w=5u l=1u pre_layout=0
X2 b g a vdd sg13_hv_pmos ad=6p pd=30u as=8p ps=40u w=5u l=1u pre_layout=0
X3 b b b vdd sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=5u l=1u pre_layout=0
X4 a g b vdd sg13_hv_pmos ad=2p pd=10u as=2p ps=10u w=5u l=2u pre_layout=0
X5 a b vdd cap_cmim w=8u l=8u
C1 a vdd 1.5f
.ends pair
