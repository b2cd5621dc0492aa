* a transistor parameter cut off
.subckt broken a g vss
X1 a g vss vss sg13_hv_nmos w=10u l= ad=1p
.ends
