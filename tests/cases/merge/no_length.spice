* a transistor line without its length
.subckt broken a g vss
X1 a g vss vss sg13_hv_nmos w=10u ad=1p pd=4u as=1p ps=4u
.ends
