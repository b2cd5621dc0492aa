v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback stack} -120 -760 0 0 0.3 0.3 {}
T {comparator and second stage} 180 -820 0 0 0.3 0.3 {}
T {compensation} 960 -680 0 0 0.3 0.3 {}
T {gate switch, clamp and pull-up} 1260 -820 0 0 0.3 0.3 {}
T {soft start} 1260 -220 0 0 0.3 0.3 {}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=vin}
C {iopin.sym} -800 -660 0 0 {name=p2 lab=vss}
C {iopin.sym} -800 -620 0 0 {name=p3 lab=vout}
C {opin.sym} -800 -580 0 0 {name=p4 lab=gate}
C {iopin.sym} -800 -540 0 0 {name=p5 lab=iref}
C {iopin.sym} -800 -500 0 0 {name=p6 lab=isrc}
C {ipin.sym} -800 -460 0 0 {name=p7 lab=bgood}
C {ipin.sym} -800 -420 0 0 {name=p8 lab=iq}
C {ipin.sym} -800 -380 0 0 {name=p9 lab=iqb}

C {sg13g2_pr/rhigh.sym} 0 -640 0 0 {name=R_FB1 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -670 0 0 {name=l1 lab=vout}
C {lab_pin.sym} 0 -610 0 0 {name=l2 lab=rfb1}
C {sg13g2_pr/rhigh.sym} 0 -560 0 0 {name=R_FB2 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -590 0 0 {name=l3 lab=rfb1}
C {lab_pin.sym} 0 -530 0 0 {name=l4 lab=rfb2}
C {sg13g2_pr/rhigh.sym} 0 -480 0 0 {name=R_FB3 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -510 0 0 {name=l5 lab=rfb2}
C {lab_pin.sym} 0 -450 0 0 {name=l6 lab=rfb3}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=R_FB4 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l7 lab=rfb3}
C {lab_pin.sym} 0 -370 0 0 {name=l8 lab=rfb4}
C {sg13g2_pr/rhigh.sym} 0 -320 0 0 {name=R_FB5 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -350 0 0 {name=l9 lab=rfb4}
C {lab_pin.sym} 0 -290 0 0 {name=l10 lab=rfb5}
C {sg13g2_pr/rhigh.sym} -100 -320 0 0 {name=R_FB6 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -350 0 0 {name=l105 lab=rfb5}
C {lab_pin.sym} -100 -290 0 0 {name=l106 lab=rfb6}
C {sg13g2_pr/rhigh.sym} -100 -400 0 0 {name=R_FB7 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -430 0 0 {name=l107 lab=rfb6}
C {lab_pin.sym} -100 -370 0 0 {name=l108 lab=fb}
T {seven r_fb units centre vout at 1.2 v at tt} 40 -440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -20 -120 0 0 {name=M_BOOST l=4u w=112u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -120 0 0 {name=l13 lab=fb}
C {lab_pin.sym} 0 -150 0 1 {name=l14 lab=fb}
C {lab_pin.sym} 0 -90 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 0 -120 0 1 {name=l16 lab=vss}
T {lv on top, ic 0.09 at 2 ua and 27 c} 40 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -20 0 0 0 {name=M_NA l=2u w=180u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 0 -30 0 1 {name=l18 lab=nb}
C {lab_pin.sym} 0 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 0 0 0 1 {name=l20 lab=vss}
T {hv at the bottom keeps vds near 0.4 v when hot, ic 0.095 at 27 c} 40 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 -700 0 0 {name=M_P3 l=4u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -700 0 0 {name=l21 lab=iref}
C {lab_pin.sym} 220 -730 0 1 {name=l22 lab=vin}
C {lab_pin.sym} 220 -670 0 1 {name=l23 lab=iref}
C {lab_pin.sym} 220 -700 0 1 {name=l24 lab=vin}
T {reference diode, five units} 160 -780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -700 0 0 {name=M_P4 l=4u w=192u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -700 0 0 {name=l25 lab=ssl}
C {lab_pin.sym} 420 -730 0 1 {name=l26 lab=vin}
C {lab_pin.sym} 420 -670 0 1 {name=l27 lab=cmp}
C {lab_pin.sym} 420 -700 0 1 {name=l28 lab=vin}
T {k_p = 48/5 units} 360 -780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 -700 0 0 {name=M_PD l=4u w=1.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -700 0 0 {name=l29 lab=cmp}
C {lab_pin.sym} 620 -730 0 1 {name=l30 lab=vin}
C {lab_pin.sym} 620 -670 0 1 {name=l31 lab=cmp}
C {lab_pin.sym} 620 -700 0 1 {name=l32 lab=vin}
T {0.2 ua, centres vout and slows the first rise of cmp} 560 -780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 -700 0 0 {name=M_P5 l=2u w=50u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -700 0 0 {name=l33 lab=cmp}
C {lab_pin.sym} 820 -730 0 1 {name=l34 lab=vin}
C {lab_pin.sym} 820 -670 0 1 {name=l35 lab=drv}
C {lab_pin.sym} 820 -700 0 1 {name=l36 lab=vin}
T {ten load units} 760 -780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=M_NC l=1u w=560u ng=56 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l37 lab=rfb3}
C {lab_pin.sym} 420 -430 0 1 {name=l38 lab=cmp}
C {lab_pin.sym} 420 -370 0 1 {name=l39 lab=casc}
C {lab_pin.sym} 420 -400 0 1 {name=l40 lab=vss}
T {gate four r units above fb, so m_n4 stays saturated at 105 c} 460 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M_N4 l=2u w=720u ng=72 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l41 lab=nb}
C {lab_pin.sym} 420 -230 0 1 {name=l42 lab=casc}
C {lab_pin.sym} 420 -170 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 -200 0 1 {name=l44 lab=vss}
T {k_n = 4 units of m_na} 360 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M_B1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l45 lab=isrc}
C {lab_pin.sym} 620 -230 0 1 {name=l46 lab=isrc}
C {lab_pin.sym} 620 -170 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l48 lab=vss}
T {sink mirror unit} 560 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=M_SK l=2u w=36u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l49 lab=isrc}
C {lab_pin.sym} 820 -230 0 1 {name=l50 lab=drv}
C {lab_pin.sym} 820 -170 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 820 -200 0 1 {name=l52 lab=vss}
T {15 ua, gate falls at 1 v/us} 760 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1000 -560 0 0 {name=C_C model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -590 0 0 {name=l53 lab=cmp}
C {lab_pin.sym} 1000 -530 0 0 {name=l54 lab=zc}
C {sg13g2_pr/rppd.sym} 1000 -420 0 0 {name=R_Z w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1000 -450 0 0 {name=l55 lab=zc}
C {lab_pin.sym} 1000 -390 0 0 {name=l56 lab=z1}
T {500 kohm at heavy load, zero near 13 khz;
the switches below add 1 and 6.5 Mohm at light load} 960 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 1150 -560 0 0 {name=R_G w=0.5e-6 l=169e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 -590 0 0 {name=l57 lab=vin}
C {lab_pin.sym} 1150 -530 0 0 {name=l58 lab=drv}
T {R_G holds the dc gain near 80 dB,
so the no-load loop keeps about 60 deg} 960 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -400 0 0 {name=M_TN l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -400 0 0 {name=l59 lab=iqb}
C {lab_pin.sym} 1320 -430 0 1 {name=l60 lab=drv}
C {lab_pin.sym} 1320 -370 0 1 {name=l61 lab=gate}
C {lab_pin.sym} 1320 -400 0 1 {name=l62 lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=M_TP l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=l63 lab=iq}
C {lab_pin.sym} 1520 -430 0 1 {name=l64 lab=drv}
C {lab_pin.sym} 1520 -370 0 1 {name=l65 lab=gate}
C {lab_pin.sym} 1520 -400 0 1 {name=l66 lab=vin}
T {low ohms against 14 pf of gate} 1260 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -700 0 0 {name=M_CL1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -700 0 0 {name=l67 lab=iqb}
C {lab_pin.sym} 1320 -730 0 1 {name=l68 lab=vin}
C {lab_pin.sym} 1320 -670 0 1 {name=l69 lab=drv}
C {lab_pin.sym} 1320 -700 0 1 {name=l70 lab=vin}

C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -700 0 0 {name=M_CL2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -700 0 0 {name=l71 lab=bgood}
C {lab_pin.sym} 1520 -730 0 1 {name=l72 lab=vin}
C {lab_pin.sym} 1520 -670 0 1 {name=l73 lab=drv}
C {lab_pin.sym} 1520 -700 0 1 {name=l74 lab=vin}
T {the clamp also takes the sink while bgood is low,
otherwise the sink runs before bgood and opens the pass array} 1260 -640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -700 0 0 {name=M_PU l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -700 0 0 {name=l75 lab=bgood}
C {lab_pin.sym} 1720 -730 0 1 {name=l76 lab=vin}
C {lab_pin.sym} 1720 -670 0 1 {name=l77 lab=gate}
C {lab_pin.sym} 1720 -700 0 1 {name=l78 lab=vin}
T {holds the gate at vin against the sink until bgood} 1660 -780 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 1300 -100 0 0 {name=R_SS w=0.5e-6 l=169e-6 model=rhigh body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1300 -130 0 0 {name=l79 lab=iref}
C {lab_pin.sym} 1300 -70 0 0 {name=l80 lab=ssl}
C {sg13g2_pr/cap_cmim.sym} 1450 -100 0 0 {name=C_SS model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -130 0 0 {name=l81 lab=vin}
C {lab_pin.sym} 1450 -70 0 0 {name=l82 lab=ssl}
T {11 Mohm keeps the reset current under 0.1 ua,
so m_p3 stays on while the line is held at vin} 1260 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=M_SR1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l83 lab=bgood}
C {lab_pin.sym} 1620 -130 0 1 {name=l84 lab=vin}
C {lab_pin.sym} 1620 -70 0 1 {name=l85 lab=ssl}
C {lab_pin.sym} 1620 -100 0 1 {name=l86 lab=vin}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=M_SR2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l87 lab=iqb}
C {lab_pin.sym} 1820 -130 0 1 {name=l88 lab=vin}
C {lab_pin.sym} 1820 -70 0 1 {name=l89 lab=ssl}
C {lab_pin.sym} 1820 -100 0 1 {name=l90 lab=vin}

T {output rate limit} 2000 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 -700 0 0 {name=M_RLB l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2030 -700 0 0 {name=l401 lab=iref}
C {lab_pin.sym} 2070 -730 0 1 {name=l402 lab=vin}
C {lab_pin.sym} 2070 -670 0 1 {name=l403 lab=sense}
C {lab_pin.sym} 2070 -700 0 1 {name=l404 lab=vin}
T {an eighth of a unit} 2000 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 -900 0 0 {name=M_RLP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2030 -900 0 0 {name=l425 lab=bgood}
C {lab_pin.sym} 2070 -930 0 1 {name=l426 lab=vin}
C {lab_pin.sym} 2070 -870 0 1 {name=l427 lab=sense}
C {lab_pin.sym} 2070 -900 0 1 {name=l428 lab=vin}
T {charges c_rl while bgood is low, so the common gate conducts from the first rise of vout} 2000 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -760 0 0 {name=C_RL model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -790 0 0 {name=l405 lab=vout}
C {lab_pin.sym} 2200 -730 0 0 {name=l406 lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 -600 0 0 {name=M_RLG l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 -600 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 2270 -630 0 1 {name=l408 lab=sense}
C {lab_pin.sym} 2270 -570 0 1 {name=l409 lab=rate}
C {lab_pin.sym} 2270 -600 0 1 {name=l410 lab=vin}
T {common gate, so a rising vout becomes current at once} 2200 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2450 -500 0 0 {name=M_RLS l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2430 -500 0 0 {name=l411 lab=isrc}
C {lab_pin.sym} 2470 -530 0 1 {name=l412 lab=rate}
C {lab_pin.sym} 2470 -470 0 1 {name=l413 lab=vss}
C {lab_pin.sym} 2470 -500 0 1 {name=l414 lab=vss}
T {sinks more than the feed, so the diode idles at rest} 2400 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 -500 0 0 {name=M_RLD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2630 -500 0 0 {name=l415 lab=rate}
C {lab_pin.sym} 2670 -530 0 1 {name=l416 lab=rate}
C {lab_pin.sym} 2670 -470 0 1 {name=l417 lab=vss}
C {lab_pin.sym} 2670 -500 0 1 {name=l418 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 -500 0 0 {name=M_RLM l=1u w=20u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2830 -500 0 0 {name=l419 lab=rate}
C {lab_pin.sym} 2870 -530 0 1 {name=l420 lab=cmp}
C {lab_pin.sym} 2870 -470 0 1 {name=l421 lab=vss}
C {lab_pin.sym} 2870 -500 0 1 {name=l422 lab=vss}
C {sg13g2_pr/rhigh.sym} 2650 -380 0 0 {name=R_RLD w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 2650 -410 0 0 {name=l423 lab=rate}
C {lab_pin.sym} 2650 -350 0 0 {name=l424 lab=vss}
T {25 pf and 20 units hold the rise of vout near 15 mv/us at tt.
no dc current reaches cmp} 2750 -620 0 0 0.2 0.2 {}

T {soft-start bypass} 1260 200 0 0 0.3 0.3 {}
T {shorts r_ss once the timer runs out} 1300 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 340 0 0 {name=M_SSB l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 340 0 0 {name=l601 sig_type=std_logic lab=sst}
C {lab_pin.sym} 1320 310 0 1 {name=l602 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1320 340 0 1 {name=l603 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1320 370 0 1 {name=l604 sig_type=std_logic lab=ssl}
T {timer reset while bgood is low} 1500 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 340 0 0 {name=M_TP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 340 0 0 {name=l605 sig_type=std_logic lab=bgood}
C {lab_pin.sym} 1520 310 0 1 {name=l606 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1520 340 0 1 {name=l607 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1520 370 0 1 {name=l608 sig_type=std_logic lab=sst}
T {and in the quiescent-current mode} 1700 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 340 0 0 {name=M_TP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 340 0 0 {name=l609 sig_type=std_logic lab=iqb}
C {lab_pin.sym} 1720 310 0 1 {name=l610 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1720 340 0 1 {name=l611 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1720 370 0 1 {name=l612 sig_type=std_logic lab=sst}
T {35 na, about 45 us at tt} 1900 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 340 0 0 {name=M_TK l=14u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 340 0 0 {name=l613 sig_type=std_logic lab=isrc}
C {lab_pin.sym} 1920 310 0 1 {name=l614 sig_type=std_logic lab=sst}
C {lab_pin.sym} 1920 340 0 1 {name=l615 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 370 0 1 {name=l616 sig_type=std_logic lab=vss}
T {1.1 pf, about 120 us at tt} 2100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 340 0 0 {name=C_T model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 310 0 0 {name=l617 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2100 370 0 0 {name=l618 sig_type=std_logic lab=sst}

T {adaptive zero} 1000 160 0 0 0.3 0.3 {}
T {r_z rises to 8 mohm at no load, where the pass gm is small} 1000 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R_ZB w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l701 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1000 330 0 0 {name=l702 sig_type=std_logic lab=z2}
C {sg13g2_pr/rhigh.sym} 1000 420 0 0 {name=R_ZC w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1000 390 0 0 {name=l703 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1000 450 0 0 {name=l704 sig_type=std_logic lab=drv}
T {shorts r_zb above about 2 ma} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 300 0 0 {name=M_Z2P l=0.45u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 300 0 0 {name=l705 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1120 270 0 1 {name=l706 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1120 300 0 1 {name=l707 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1120 330 0 1 {name=l708 sig_type=std_logic lab=z2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 300 0 0 {name=M_Z2N l=0.45u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 300 0 0 {name=l709 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 1270 270 0 1 {name=l710 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1270 300 0 1 {name=l711 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 330 0 1 {name=l712 sig_type=std_logic lab=z2}
T {shorts r_zc above about 0.2 ma} 1080 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 440 0 0 {name=M_Z1P l=0.45u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 440 0 0 {name=l713 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1120 410 0 1 {name=l714 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1120 440 0 1 {name=l715 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1120 470 0 1 {name=l716 sig_type=std_logic lab=drv}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 440 0 0 {name=M_Z1N l=0.45u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 440 0 0 {name=l717 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 1270 410 0 1 {name=l718 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1270 440 0 1 {name=l719 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 470 0 1 {name=l720 sig_type=std_logic lab=drv}
T {40 um in ten fingers: about 0.2 mohm at mid-rail at ss, -40 c and 1.62 v,
against 4 mohm of r_zc at its lowest} 1080 500 0 0 0.2 0.2 {}

T {pass current sense} 1000 540 0 0 0.3 0.3 {}
T {about 1/15000 of the pass array} 1000 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 660 0 0 {name=M_ZS l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 660 0 0 {name=l721 sig_type=std_logic lab=drv}
C {lab_pin.sym} 1020 630 0 1 {name=l722 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1020 660 0 1 {name=l723 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1020 690 0 1 {name=l724 sig_type=std_logic lab=zd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 660 0 0 {name=M_ZD l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 660 0 0 {name=l725 sig_type=std_logic lab=zd}
C {lab_pin.sym} 1170 630 0 1 {name=l726 sig_type=std_logic lab=zd}
C {lab_pin.sym} 1170 660 0 1 {name=l727 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 690 0 1 {name=l728 sig_type=std_logic lab=vss}
T {light-load threshold, i_ptat/200} 1300 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 760 0 0 {name=M_ZM1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 760 0 0 {name=l729 sig_type=std_logic lab=zd}
C {lab_pin.sym} 1320 730 0 1 {name=l730 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1320 760 0 1 {name=l731 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 790 0 1 {name=l732 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 660 0 0 {name=M_ZU1 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 660 0 0 {name=l733 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1320 630 0 1 {name=l734 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1320 660 0 1 {name=l735 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1320 690 0 1 {name=l736 sig_type=std_logic lab=g1}
T {heavy-load threshold, ten times higher} 1500 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 760 0 0 {name=M_ZM2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 760 0 0 {name=l737 sig_type=std_logic lab=zd}
C {lab_pin.sym} 1520 730 0 1 {name=l738 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1520 760 0 1 {name=l739 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 790 0 1 {name=l740 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 660 0 0 {name=M_ZU2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 660 0 0 {name=l741 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1520 630 0 1 {name=l742 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1520 660 0 1 {name=l743 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1520 690 0 1 {name=l744 sig_type=std_logic lab=g2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 660 0 0 {name=M_G1P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 660 0 0 {name=l745 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1720 630 0 1 {name=l746 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1720 660 0 1 {name=l747 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1720 690 0 1 {name=l748 sig_type=std_logic lab=g1b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 760 0 0 {name=M_G1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 760 0 0 {name=l749 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1720 730 0 1 {name=l750 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 1720 760 0 1 {name=l751 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 790 0 1 {name=l752 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1850 660 0 0 {name=M_G2P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1830 660 0 0 {name=l753 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1870 630 0 1 {name=l754 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1870 660 0 1 {name=l755 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1870 690 0 1 {name=l756 sig_type=std_logic lab=g2b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 760 0 0 {name=M_G2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 760 0 0 {name=l757 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1870 730 0 1 {name=l758 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 1870 760 0 1 {name=l759 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1870 790 0 1 {name=l760 sig_type=std_logic lab=vss}
