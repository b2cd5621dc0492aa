v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos mirror with self-biased cascode} -220 -520 0 0 0.4 0.4 {}
T {w/l 1 and 400 um2 for mirror match} 40 -460 0 0 0.2 0.2 {}
T {w/l 5 keeps the cascode vsg low} 40 -250 0 0 0.2 0.2 {}
T {4 units set top vsd near 0.1 v} -180 -250 0 0 0.2 0.2 {}
T {weak-inversion pair, 1 against 8} 380 100 0 0 0.4 0.4 {}
T {800 um2 units, w/l 50 for ic 0.09 at 1 ua} 380 130 0 0 0.2 0.2 {}
T {wide units: 0.1 v drop, 0.4% match} 440 300 0 0 0.2 0.2 {}
T {r_ref, 2 units for about 1 ua} 2020 300 0 0 0.2 0.2 {}
T {same units as the m1 source} 2020 500 0 0 0.2 0.2 {}
T {bias outputs} 2280 100 0 0 0.4 0.4 {}
T {twins of m1 and its resistor, drawn adjacent} 2280 130 0 0 0.2 0.2 {}
T {start-up} 2860 -520 0 0 0.4 0.4 {}
T {gates on vss, so ns rests at vin while the bias is off} 2940 -460 0 0 0.2 0.2 {}
T {216 ff lifts ns on a fast ramp} 3120 -250 0 0 0.2 0.2 {}
T {no degeneration, outsinks the chain} 2760 260 0 0 0.2 0.2 {}
T {off once ns is low} 3320 260 0 0 0.2 0.2 {}
T {bias-good flag} 3580 -220 0 0 0.4 0.4 {}
T {half copy of i_ptat} 1240 -460 0 0 0.2 0.2 {}
T {two m1 units on 14 r units trip near i_ptat/2} 3440 260 0 0 0.2 0.2 {}
T {holds x low while ns is high} 3820 260 0 0 0.2 0.2 {}
T {long l limits the crowbar} 4040 -40 0 0 0.2 0.2 {}
T {drives about 30 ff} 4340 -40 0 0 0.2 0.2 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=vin}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=iref}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=icopy}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=isrc}
C {opin.sym} -600 -450 0 0 {name=p6 lab=bgood}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPD l=20u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=p}
C {lab_pin.sym} 20 -400 0 1 {name=l3 sig_type=std_logic lab=vin}
N 20 -370 20 -330 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPDC l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l4 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 -300 0 1 {name=l5 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 -270 0 1 {name=l6 sig_type=std_logic lab=p}
C {sg13g2_pr/rhigh.sym} -200 -200 0 0 {name=RC1 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -200 -120 0 0 {name=RC2 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -200 -40 0 0 {name=RC3 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -200 40 0 0 {name=RC4 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -230 0 0 {name=l7 sig_type=std_logic lab=p}
N -200 -170 -200 -150 {}
N -200 -90 -200 -70 {}
N -200 -10 -200 10 {}
C {lab_pin.sym} -200 70 0 0 {name=l8 sig_type=std_logic lab=q}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MP1 l=20u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l9 sig_type=std_logic lab=vin}
C {lab_pin.sym} 380 -400 0 0 {name=l10 sig_type=std_logic lab=p}
C {lab_pin.sym} 420 -400 0 1 {name=l11 sig_type=std_logic lab=vin}
N 420 -370 420 -330 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MP1C l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l12 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 -300 0 1 {name=l13 sig_type=std_logic lab=vin}
C {lab_pin.sym} 420 -270 0 1 {name=l14 sig_type=std_logic lab=n1}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MPS l=20u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l15 sig_type=std_logic lab=vin}
C {lab_pin.sym} 780 -400 0 0 {name=l16 sig_type=std_logic lab=p}
C {lab_pin.sym} 820 -400 0 1 {name=l17 sig_type=std_logic lab=vin}
N 820 -370 820 -330 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MPSC l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l18 sig_type=std_logic lab=q}
C {lab_pin.sym} 820 -300 0 1 {name=l19 sig_type=std_logic lab=vin}
C {lab_pin.sym} 820 -270 0 1 {name=l20 sig_type=std_logic lab=isrc}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MPF l=20u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l21 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1180 -400 0 0 {name=l22 sig_type=std_logic lab=p}
C {lab_pin.sym} 1220 -400 0 1 {name=l23 sig_type=std_logic lab=vin}
N 1220 -370 1220 -330 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MPFC l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l24 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 -300 0 1 {name=l25 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1220 -270 0 1 {name=l26 sig_type=std_logic lab=x}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M1 l=4u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l27 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 170 0 1 {name=l28 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 200 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=l30 sig_type=std_logic lab=s1}
C {sg13g2_pr/rhigh.sym} 420 300 0 0 {name=RD1A w=3e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 420 380 0 0 {name=RD1B w=3e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 420 460 0 0 {name=RD1C w=3e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 420 540 0 0 {name=RD1D w=3e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 270 0 0 {name=l31 sig_type=std_logic lab=s1}
N 420 330 420 350 {}
N 420 410 420 430 {}
N 420 490 420 510 {}
C {lab_pin.sym} 420 570 0 0 {name=l32 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=M2A l=4u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 170 0 1 {name=l34 sig_type=std_logic lab=m2d}
C {lab_pin.sym} 720 200 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 230 0 1 {name=l36 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 200 0 0 {name=M2B l=4u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 830 200 0 0 {name=l37 sig_type=std_logic lab=n1}
C {lab_pin.sym} 870 170 0 1 {name=l38 sig_type=std_logic lab=m2d}
C {lab_pin.sym} 870 200 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 230 0 1 {name=l40 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M2C l=4u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l41 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1020 170 0 1 {name=l42 sig_type=std_logic lab=m2d}
C {lab_pin.sym} 1020 200 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 230 0 1 {name=l44 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 200 0 0 {name=M2D l=4u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 200 0 0 {name=l45 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1170 170 0 1 {name=l46 sig_type=std_logic lab=m2d}
C {lab_pin.sym} 1170 200 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 230 0 1 {name=l48 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=M2E l=4u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l49 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1320 170 0 1 {name=l50 sig_type=std_logic lab=m2d}
C {lab_pin.sym} 1320 200 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 230 0 1 {name=l52 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 200 0 0 {name=M2F l=4u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 200 0 0 {name=l53 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1470 170 0 1 {name=l54 sig_type=std_logic lab=m2d}
C {lab_pin.sym} 1470 200 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1470 230 0 1 {name=l56 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=M2G l=4u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l57 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1620 170 0 1 {name=l58 sig_type=std_logic lab=m2d}
C {lab_pin.sym} 1620 200 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 230 0 1 {name=l60 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 200 0 0 {name=M2H l=4u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 200 0 0 {name=l61 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1770 170 0 1 {name=l62 sig_type=std_logic lab=m2d}
C {lab_pin.sym} 1770 200 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 230 0 1 {name=l64 sig_type=std_logic lab=s2}

C {sg13g2_pr/rhigh.sym} 2000 300 0 0 {name=RREF1 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2000 380 0 0 {name=RREF2 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l65 sig_type=std_logic lab=s2}
N 2000 330 2000 350 {}
C {lab_pin.sym} 2000 410 0 0 {name=l66 sig_type=std_logic lab=s2d}
C {sg13g2_pr/rhigh.sym} 2000 500 0 0 {name=RD2A w=3e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2000 580 0 0 {name=RD2B w=3e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2000 660 0 0 {name=RD2C w=3e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2000 740 0 0 {name=RD2D w=3e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 470 0 0 {name=l67 sig_type=std_logic lab=s2d}
N 2000 530 2000 550 {}
N 2000 610 2000 630 {}
N 2000 690 2000 710 {}
C {lab_pin.sym} 2000 770 0 0 {name=l68 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 2300 200 0 0 {name=MREF l=4u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 200 0 0 {name=l69 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2320 170 0 1 {name=l70 sig_type=std_logic lab=mrefd}
C {lab_pin.sym} 2320 200 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 230 0 1 {name=l72 sig_type=std_logic lab=bias_s}
C {sg13g2_pr/rhigh.sym} 2320 300 0 0 {name=RBA w=3e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2320 380 0 0 {name=RBB w=3e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2320 460 0 0 {name=RBC w=3e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2320 540 0 0 {name=RBD w=3e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2320 270 0 0 {name=l73 sig_type=std_logic lab=bias_s}
N 2320 330 2320 350 {}
N 2320 410 2320 430 {}
N 2320 490 2320 510 {}
C {lab_pin.sym} 2320 570 0 0 {name=l74 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 2500 200 0 0 {name=MCOPY l=4u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 200 0 0 {name=l75 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2520 170 0 1 {name=l76 sig_type=std_logic lab=mcopyd}
C {lab_pin.sym} 2520 200 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 230 0 1 {name=l78 sig_type=std_logic lab=copy_s}
C {sg13g2_pr/rhigh.sym} 2520 300 0 0 {name=RCA w=3e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2520 380 0 0 {name=RCB w=3e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2520 460 0 0 {name=RCC w=3e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2520 540 0 0 {name=RCD w=3e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 270 0 0 {name=l79 sig_type=std_logic lab=copy_s}
N 2520 330 2520 350 {}
N 2520 410 2520 430 {}
N 2520 490 2520 510 {}
C {lab_pin.sym} 2520 570 0 0 {name=l80 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -400 0 0 {name=MCH1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -430 0 0 {name=l81 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2880 -400 0 0 {name=l82 sig_type=std_logic lab=chain}
C {lab_pin.sym} 2920 -400 0 1 {name=l83 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2920 -370 0 1 {name=l84 sig_type=std_logic lab=chain}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -300 0 0 {name=MCH2 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -330 0 0 {name=l85 sig_type=std_logic lab=chain}
C {lab_pin.sym} 2880 -300 0 0 {name=l86 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2920 -300 0 1 {name=l87 sig_type=std_logic lab=chain}
C {lab_pin.sym} 2920 -270 0 1 {name=l88 sig_type=std_logic lab=ns}
C {sg13g2_pr/cap_cmim.sym} 3100 -300 0 0 {name=CKICK model=cap_cmim w=12.0e-6 l=12.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 -330 0 0 {name=l89 sig_type=std_logic lab=vin}
C {lab_pin.sym} 3100 -270 0 0 {name=l90 sig_type=std_logic lab=ns}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 200 0 0 {name=MSM l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 200 0 0 {name=l91 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2920 170 0 1 {name=l92 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2920 200 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 230 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 200 0 0 {name=MST l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 200 0 0 {name=l95 sig_type=std_logic lab=ns}
C {lab_pin.sym} 3320 170 0 1 {name=l96 sig_type=std_logic lab=q}
C {lab_pin.sym} 3320 200 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 230 0 1 {name=l98 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 3600 200 0 0 {name=MDET l=4u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 200 0 0 {name=l99 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3620 170 0 1 {name=l100 sig_type=std_logic lab=mdetd}
C {lab_pin.sym} 3620 200 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 230 0 1 {name=l102 sig_type=std_logic lab=det_s}
C {sg13g2_pr/rhigh.sym} 3620 300 0 0 {name=RDET1 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3620 380 0 0 {name=RDET2 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3620 460 0 0 {name=RDET3 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3620 540 0 0 {name=RDET4 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3620 620 0 0 {name=RDET5 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3620 700 0 0 {name=RDET6 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3620 780 0 0 {name=RDET7 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3760 300 0 0 {name=RDET8 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3760 380 0 0 {name=RDET9 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3760 460 0 0 {name=RDET10 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3760 540 0 0 {name=RDET11 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3760 620 0 0 {name=RDET12 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3760 700 0 0 {name=RDET13 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3760 780 0 0 {name=RDET14 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3620 270 0 0 {name=l103 sig_type=std_logic lab=det_s}
N 3620 330 3620 350 {}
N 3620 410 3620 430 {}
N 3620 490 3620 510 {}
N 3620 570 3620 590 {}
N 3620 650 3620 670 {}
N 3620 730 3620 750 {}
N 3620 810 3620 840 {}
N 3620 840 3760 840 {}
N 3760 840 3760 810 {}
N 3760 750 3760 730 {}
N 3760 670 3760 650 {}
N 3760 590 3760 570 {}
N 3760 510 3760 490 {}
N 3760 430 3760 410 {}
N 3760 350 3760 330 {}
C {lab_pin.sym} 3760 270 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 200 0 0 {name=MXR l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 200 0 0 {name=l105 sig_type=std_logic lab=ns}
C {lab_pin.sym} 3920 170 0 1 {name=l106 sig_type=std_logic lab=x}
C {lab_pin.sym} 3920 200 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 230 0 1 {name=l108 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -100 0 0 {name=MI1P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -130 0 0 {name=l109 sig_type=std_logic lab=vin}
C {lab_pin.sym} 3980 -100 0 0 {name=l110 sig_type=std_logic lab=x}
C {lab_pin.sym} 4020 -100 0 1 {name=l111 sig_type=std_logic lab=vin}
N 4020 -70 4020 70 {}
C {lab_pin.sym} 4020 0 0 1 {name=l112 sig_type=std_logic lab=y}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 100 0 0 {name=MI1N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 100 0 0 {name=l113 sig_type=std_logic lab=x}
C {lab_pin.sym} 4020 100 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 130 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -100 0 0 {name=MI2P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -130 0 0 {name=l116 sig_type=std_logic lab=vin}
C {lab_pin.sym} 4280 -100 0 0 {name=l117 sig_type=std_logic lab=y}
C {lab_pin.sym} 4320 -100 0 1 {name=l118 sig_type=std_logic lab=vin}
N 4320 -70 4320 70 {}
C {lab_pin.sym} 4320 0 0 1 {name=l119 sig_type=std_logic lab=bgood}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 100 0 0 {name=MI2N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 100 0 0 {name=l120 sig_type=std_logic lab=y}
C {lab_pin.sym} 4320 100 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 130 0 1 {name=l122 sig_type=std_logic lab=vss}

T {cascode bias} 4000 -520 0 0 0.4 0.4 {}
T {one more pmos unit} 4040 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -400 0 0 {name=MPB l=20u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -400 0 0 {name=l501 sig_type=std_logic lab=p}
C {lab_pin.sym} 4020 -430 0 1 {name=l502 sig_type=std_logic lab=vin}
C {lab_pin.sym} 4020 -400 0 1 {name=l503 sig_type=std_logic lab=vin}
C {lab_pin.sym} 4020 -370 0 1 {name=l504 sig_type=std_logic lab=mpbs}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -300 0 0 {name=MPBC l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -300 0 0 {name=l505 sig_type=std_logic lab=q}
C {lab_pin.sym} 4020 -330 0 1 {name=l506 sig_type=std_logic lab=mpbs}
C {lab_pin.sym} 4020 -300 0 1 {name=l507 sig_type=std_logic lab=vin}
C {lab_pin.sym} 4020 -270 0 1 {name=l508 sig_type=std_logic lab=ncas}
T {w/l 1/8 sets ncas near 1 v} 4040 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 200 0 0 {name=MCB l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 200 0 0 {name=l509 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 4020 170 0 1 {name=l510 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 4020 200 0 1 {name=l511 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 230 0 1 {name=l512 sig_type=std_logic lab=vss}

T {nmos cascodes} 4200 60 0 0 0.4 0.4 {}
T {wide, so m2 and the copies keep 0.2 v of vds} 4240 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 200 0 0 {name=MCAS l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 200 0 0 {name=l513 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 4220 170 0 1 {name=l514 sig_type=std_logic lab=q}
C {lab_pin.sym} 4220 200 0 1 {name=l515 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 230 0 1 {name=l516 sig_type=std_logic lab=m2d}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 200 0 0 {name=MREFC l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 200 0 0 {name=l517 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 4420 170 0 1 {name=l518 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4420 200 0 1 {name=l519 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 230 0 1 {name=l520 sig_type=std_logic lab=mrefd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 200 0 0 {name=MCOPYC l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 200 0 0 {name=l521 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 4620 170 0 1 {name=l522 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 4620 200 0 1 {name=l523 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 230 0 1 {name=l524 sig_type=std_logic lab=mcopyd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 200 0 0 {name=MDETC l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 200 0 0 {name=l525 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 4820 170 0 1 {name=l526 sig_type=std_logic lab=x}
C {lab_pin.sym} 4820 200 0 1 {name=l527 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 230 0 1 {name=l528 sig_type=std_logic lab=mdetd}
