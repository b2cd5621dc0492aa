v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias mirror} -100 -300 0 0 0.3 0.3 {}
T {threshold comparator} 500 -300 0 0 0.3 0.3 {}
T {gate follower} 1100 -300 0 0 0.3 0.3 {}
T {slice drain held at vout} -100 100 0 0 0.3 0.3 {}
T {sense resistor} 1050 100 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vout}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=gate}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=sense}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=limbias}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MB l=10u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=limbias}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=vin}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=limbias}
N 20 -230 20 -200 {lab=vin}
T {eight 2/10 um units in strong inversion, so the ratios hold to about 1%} -50 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MP2 l=10u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l8 lab=limbias}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=vin}
C {lab_pin.sym} 220 -170 0 1 {name=l10 lab=line}
N 220 -230 220 -200 {lab=vin}
T {half the bias into m2} 150 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l15 lab=limbias}
C {lab_pin.sym} 420 -230 0 1 {name=l16 lab=vin}
C {lab_pin.sym} 420 -170 0 1 {name=l17 lab=trip}
N 420 -230 420 -200 {lab=vin}
T {an eighth of the bias, load of m1} 350 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M2 l=2u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=line}
C {lab_pin.sym} 620 -230 0 1 {name=l23 lab=line}
C {lab_pin.sym} 620 -170 0 1 {name=l24 lab=vss}
N 620 -170 620 -200 {lab=vss}
T {reference diode, ic near 0.05 from 0.4 to 2.2 ua} 550 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=M1 l=2u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l29 lab=line}
C {lab_pin.sym} 820 -230 0 1 {name=l30 lab=trip}
C {lab_pin.sym} 820 -170 0 1 {name=l31 lab=r}
C {lab_pin.sym} 820 -200 0 1 {name=l32 lab=vss}
T {twice m2 at a quarter of its current: trips at u_t ln 8 across rs, 54 mv at 27 c; l=2 um for low drain sensitivity} 750 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=ML l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l36 lab=trip}
C {lab_pin.sym} 1220 -230 0 1 {name=l37 lab=vin}
C {lab_pin.sym} 1220 -170 0 1 {name=l38 lab=gate}
C {lab_pin.sym} 1220 -200 0 1 {name=l39 lab=vss}
T {lifts the pass gate once trip rises, off while trip sits near vss} 1150 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MC l=0.5u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l43 lab=hold}
C {lab_pin.sym} 20 170 0 1 {name=l44 lab=sense}
C {lab_pin.sym} 20 230 0 1 {name=l45 lab=drn}
N 20 170 20 200 {lab=sense}
T {ten units of mr, 40 ua per finger at the 90 ma limit; body on the source so that both match} -50 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MR l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l50 lab=hold}
C {lab_pin.sym} 220 170 0 1 {name=l51 lab=vout}
C {lab_pin.sym} 220 230 0 1 {name=l52 lab=hold}
N 220 170 220 200 {lab=vout}
T {one unit} 150 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN1 l=1u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l57 lab=drn}
C {lab_pin.sym} 420 170 0 1 {name=l58 lab=drn}
C {lab_pin.sym} 420 230 0 1 {name=l59 lab=r}
C {lab_pin.sym} 420 200 0 1 {name=l60 lab=vss}
T {wide, so drn stays 0.4 v under vout} 350 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN2 l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l64 lab=drn}
C {lab_pin.sym} 620 170 0 1 {name=l65 lab=hold}
C {lab_pin.sym} 620 230 0 1 {name=l66 lab=r}
C {lab_pin.sym} 620 200 0 1 {name=l67 lab=vss}
T {a tenth of mn1 feeds mr at the density of mc} 550 260 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} 1150 200 0 0 {name=RS w=2e-6 l=40e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 170 0 0 {name=l200 lab=r}
C {lab_pin.sym} 1150 230 0 0 {name=l201 lab=vss}
T {145 ohm, 20 squares: 360 ua of slice current sets the 90 ma limit at tt,
and +3100 ppm/k follows u_t} 1050 340 0 0 0.2 0.2 {}
