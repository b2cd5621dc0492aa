* wiring capacitance: to vss, small and large couplings, a small coupling to vin
.subckt wires a b g vin vss
X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=2u pre_layout=0
C1 a vss 1.5f
C2 a b 0.4f
C3 b a 2f
C4 vin a 0.3f
C5 vss g 0.6f
C6 b g 1e-16
.ends
