v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -480 -300 0 0 {name=p1 lab=vin}
C {iopin.sym} -480 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -480 -240 0 0 {name=p3 lab=gate}
C {iopin.sym} -480 -210 0 0 {name=p4 lab=icopy}
C {iopin.sym} -480 -180 0 0 {name=p5 lab=test}
C {ipin.sym} -480 -150 0 0 {name=p6 lab=ptat}
C {ipin.sym} -480 -120 0 0 {name=p7 lab=ptatb}
C {ipin.sym} -480 -90 0 0 {name=p8 lab=iq}
C {ipin.sym} -480 -60 0 0 {name=p9 lab=iqb}

T {ptat copy to test} -260 -190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -60 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -60 0 0 {name=p10 lab=ptat}
C {lab_pin.sym} -180 -90 0 1 {name=p11 lab=test}
C {lab_pin.sym} -180 -30 0 1 {name=p12 lab=icopy}
C {lab_pin.sym} -180 -60 0 1 {name=p13 lab=vss}
T {carries the copy, with test at 0.6 V it sees about 1 V of gate drive} -130 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 60 0 0 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -220 60 0 0 {name=p14 lab=ptatb}
C {lab_pin.sym} -180 30 0 1 {name=p15 lab=test}
C {lab_pin.sym} -180 90 0 1 {name=p16 lab=icopy}
C {lab_pin.sym} -180 60 0 1 {name=p17 lab=vin}
T {as M1, conducts when test is held high} -130 50 0 0 0.25 0.25 {}

T {copy dump} 0 -190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -60 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -60 0 0 {name=p33 lab=ptat}
C {lab_pin.sym} 80 -90 0 1 {name=p34 lab=dump}
C {lab_pin.sym} 80 -30 0 1 {name=p35 lab=icopy}
C {lab_pin.sym} 80 -60 0 1 {name=p36 lab=vin}
T {keeps the copy flowing outside ptat mode} 100 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 60 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 40 60 0 0 {name=p37 lab=dump}
C {lab_pin.sym} 80 30 0 1 {name=p38 lab=vin}
C {lab_pin.sym} 80 90 0 1 {name=p39 lab=dump}
C {lab_pin.sym} 80 60 0 1 {name=p40 lab=vin}
T {diode holds the copy drain near 1 v, so the sink stays saturated} 100 50 0 0 0.25 0.25 {}

T {pass gate pull-up} 260 -190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -60 0 0 {name=M3 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -60 0 0 {name=p18 lab=iqb}
C {lab_pin.sym} 320 -90 0 1 {name=p19 lab=vin}
C {lab_pin.sym} 320 -30 0 1 {name=p20 lab=gate}
N 320 -90 320 -60 {lab=vin}
T {lifts the 10 pF pass gate to within 10 mV of vin in under 50 ns} 370 -70 0 0 0.25 0.25 {}
