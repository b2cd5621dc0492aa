v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dvdd side} -260 -190 0 0 0.4 0.4 {}
T {vin latch} 60 -190 0 0 0.4 0.4 {}
T {output buffers} 660 -190 0 0 0.4 0.4 {}
T {dvdd detector, high while dvdd is absent} -260 230 0 0 0.4 0.4 {}
C {iopin.sym} -480 -300 0 0 {name=p1 lab=vin}
C {iopin.sym} -480 -270 0 0 {name=p2 lab=dvdd}
C {iopin.sym} -480 -240 0 0 {name=p3 lab=vss}
C {ipin.sym} -480 -210 0 0 {name=p4 lab=in}
C {opin.sym} -480 -180 0 0 {name=p5 lab=out}
C {opin.sym} -480 -150 0 0 {name=p6 lab=outb}

C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=p7 lab=in}
C {lab_pin.sym} -180 -130 0 1 {name=p8 lab=dvdd}
C {lab_pin.sym} -180 -70 0 1 {name=p9 lab=inb}
N -180 -130 -180 -100 {lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 0 0 0 {name=p10 lab=in}
C {lab_pin.sym} -180 -30 0 1 {name=p11 lab=inb}
C {lab_pin.sym} -180 30 0 1 {name=p12 lab=vss}
N -180 0 -180 30 {lab=vss}
T {minimum lv inverter} -250 60 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=p13 lab=latch}
C {lab_pin.sym} 120 -130 0 1 {name=p14 lab=vin}
C {lab_pin.sym} 120 -70 0 1 {name=p15 lab=latchb}
N 120 -130 120 -100 {lab=vin}
T {weak, several times M5 so that latchb powers up high} 50 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=p16 lab=in}
C {lab_pin.sym} 120 -30 0 1 {name=p17 lab=latchb}
C {lab_pin.sym} 120 30 0 1 {name=p18 lab=vss}
N 120 0 120 30 {lab=vss}
T {overpowers M3 with in at 1.08 V, ss cold} 50 60 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M5 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=p19 lab=latchb}
C {lab_pin.sym} 420 -130 0 1 {name=p20 lab=vin}
C {lab_pin.sym} 420 -70 0 1 {name=p21 lab=latch}
N 420 -130 420 -100 {lab=vin}
T {weakest, latch powers up low} 350 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=p22 lab=inb}
C {lab_pin.sym} 420 -30 0 1 {name=p23 lab=latch}
C {lab_pin.sym} 420 30 0 1 {name=p24 lab=vss}
N 420 0 420 30 {lab=vss}
T {as M4} 470 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=p25 lab=nodvdd}
C {lab_pin.sym} 420 70 0 1 {name=p26 lab=latch}
C {lab_pin.sym} 420 130 0 1 {name=p27 lab=vss}
N 420 100 420 130 {lab=vss}
T {clears the latch while dvdd is absent} 350 150 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=M8 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=p28 lab=latchb}
C {lab_pin.sym} 720 -130 0 1 {name=p29 lab=vin}
C {lab_pin.sym} 720 -70 0 1 {name=p30 lab=out}
N 720 -130 720 -100 {lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=p31 lab=latchb}
C {lab_pin.sym} 720 -30 0 1 {name=p32 lab=out}
C {lab_pin.sym} 720 30 0 1 {name=p33 lab=vss}
N 720 0 720 30 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=M10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=p34 lab=out}
C {lab_pin.sym} 1020 -130 0 1 {name=p35 lab=vin}
C {lab_pin.sym} 1020 -70 0 1 {name=p36 lab=outb}
N 1020 -130 1020 -100 {lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=p37 lab=out}
C {lab_pin.sym} 1020 -30 0 1 {name=p38 lab=outb}
C {lab_pin.sym} 1020 30 0 1 {name=p39 lab=vss}
N 1020 0 1020 30 {lab=vss}
T {2 ns into 50 fF. out is taken from latchb, which rises with vin at power-up, so out cannot glitch high} 650 60 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -200 300 0 0 {name=M12 l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -220 300 0 0 {name=p40 lab=diode}
C {lab_pin.sym} -180 270 0 1 {name=p41 lab=vin}
C {lab_pin.sym} -180 330 0 1 {name=p42 lab=diode}
N -180 270 -180 300 {lab=vin}
T {long diode, holds the leak to nA with dvdd present} -140 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 400 0 0 {name=M13 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -220 400 0 0 {name=p43 lab=dvdd}
C {lab_pin.sym} -180 370 0 1 {name=p44 lab=diode}
C {lab_pin.sym} -180 400 0 1 {name=p45 lab=diode}
C {lab_pin.sym} -180 430 0 1 {name=p46 lab=nodvdd}
T {on while dvdd is absent, body on its source to keep it strong at ss cold} -140 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 500 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 500 0 0 {name=p47 lab=dvdd}
C {lab_pin.sym} -180 470 0 1 {name=p48 lab=nodvdd}
C {lab_pin.sym} -180 530 0 1 {name=p49 lab=vss}
N -180 500 -180 530 {lab=vss}
T {senses dvdd, overpowers M17} -140 490 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 350 0 0 {name=M15 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 350 0 0 {name=p50 lab=nodvdd}
C {lab_pin.sym} 220 320 0 1 {name=p51 lab=vin}
C {lab_pin.sym} 220 380 0 1 {name=p52 lab=dvdd_ok}
N 220 320 220 350 {lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 450 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 450 0 0 {name=p53 lab=nodvdd}
C {lab_pin.sym} 220 420 0 1 {name=p54 lab=dvdd_ok}
C {lab_pin.sym} 220 480 0 1 {name=p55 lab=vss}
N 220 450 220 480 {lab=vss}
T {low threshold, since nodvdd only reaches vin less a diode} 150 510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 350 0 0 {name=M17 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 350 0 0 {name=p56 lab=dvdd_ok}
C {lab_pin.sym} 520 320 0 1 {name=p57 lab=vin}
C {lab_pin.sym} 520 380 0 1 {name=p58 lab=nodvdd}
N 520 320 520 350 {lab=vin}
T {weak keeper, pulls nodvdd to vin} 560 340 0 0 0.25 0.25 {}
