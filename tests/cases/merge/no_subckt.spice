* devices without a subcircuit around them
X1 a g vss vss sg13_hv_nmos w=10u l=1u
