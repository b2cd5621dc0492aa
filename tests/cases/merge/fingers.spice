* three fingers of one device, one with drain and source exchanged, and a device of another length
.subckt pair a b g vss
X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=2u pre_layout=0
X2 b g a vss sg13_hv_nmos ad=3p pd=8u as=0 ps=0 w=10u l=2u pre_layout=0
X3 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=2u pre_layout=0
X4 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=4u pre_layout=0
X5 a b vss rhigh l=20u w=1u
C1 a vss 1.5f
.ends
