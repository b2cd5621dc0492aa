* the same nets and length, but fingers of 5 and 10 um, in both orders
.subckt widths a b g vss
X1 a g b vss sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=1u
X2 a g b vss sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=1u
X3 a g b vss sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=1u
X4 a g b vss sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=1u
.ends
