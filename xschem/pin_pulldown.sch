v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -480 -300 0 0 {name=p1 lab=pin}
C {iopin.sym} -480 -270 0 0 {name=p2 lab=dvdd}
C {iopin.sym} -480 -240 0 0 {name=p3 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 0 0 0 {name=p4 lab=dvdd}
C {lab_pin.sym} -180 -30 0 1 {name=p5 lab=pin}
C {lab_pin.sym} -180 30 0 1 {name=p6 lab=vss}
N -180 0 -180 30 {lab=vss}
T {about 2 to 8 uA with the pin driven to dvdd, so a 50 Ohm tester pin drops under 1 mV} -150 60 0 0 0.25 0.25 {}
