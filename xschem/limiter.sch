v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 20 0 0 {name=p2 lab=inn}
C {opin.sym} 1500 0 0 0 {name=p6 lab=outp}
C {opin.sym} 1500 20 0 0 {name=p7 lab=outn}
C {opin.sym} 200 200 1 0 {name=p10 lab=o1p}
C {opin.sym} 220 200 1 0 {name=p11 lab=o1n}
C {opin.sym} 600 200 1 0 {name=p15 lab=o2p}
C {opin.sym} 620 200 1 0 {name=p16 lab=o2n}
C {opin.sym} 1000 200 1 0 {name=p20 lab=o3p}
C {opin.sym} 1020 200 1 0 {name=p21 lab=o3n}
C {iopin.sym} 140 200 1 0 {name=p8 lab=fb1p}
C {iopin.sym} 120 200 1 0 {name=p9 lab=fb1n}
C {iopin.sym} 540 200 1 0 {name=p13 lab=fb2p}
C {iopin.sym} 520 200 1 0 {name=p14 lab=fb2n}
C {iopin.sym} 940 200 1 0 {name=p18 lab=fb3p}
C {iopin.sym} 920 200 1 0 {name=p19 lab=fb3n}
C {iopin.sym} 1340 200 1 0 {name=p23 lab=fb4p}
C {iopin.sym} 1320 200 1 0 {name=p24 lab=fb4n}
C {ipin.sym} -200 40 0 0 {name=p3 lab=vbn}
C {iopin.sym} -200 -160 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p5 lab=vss}
N -200 -160 1200 -160 {}
N -200 300 1200 300 {}
N -200 0 -100 0 {}
N -200 20 -100 20 {}
N -200 40 -100 40 {}
N 0 -160 0 -40 {}
N 0 100 0 300 {}
N 100 40 140 40 {}
N 140 40 140 200 {}
N 100 60 120 60 {}
N 120 60 120 200 {}
N 100 0 200 0 {}
N 200 0 300 0 {}
N 100 20 220 20 {}
N 220 20 300 20 {}
N 200 0 200 200 {}
N 220 20 220 200 {}
N 400 -160 400 -40 {}
N 400 100 400 300 {}
N 280 40 300 40 {}
N 500 40 540 40 {}
N 540 40 540 200 {}
N 500 60 520 60 {}
N 520 60 520 200 {}
N 500 0 600 0 {}
N 600 0 700 0 {}
N 500 20 620 20 {}
N 620 20 700 20 {}
N 600 0 600 200 {}
N 620 20 620 200 {}
N 800 -160 800 -40 {}
N 800 100 800 300 {}
N 680 40 700 40 {}
N 900 40 940 40 {}
N 940 40 940 200 {}
N 900 60 920 60 {}
N 920 60 920 200 {}
N 900 0 1000 0 {}
N 1000 0 1100 0 {}
N 900 20 1020 20 {}
N 1020 20 1100 20 {}
N 1000 0 1000 200 {}
N 1020 20 1020 200 {}
N 1200 -160 1200 -40 {}
N 1200 100 1200 300 {}
N 1080 40 1100 40 {}
N 1300 40 1340 40 {}
N 1340 40 1340 200 {}
N 1300 60 1320 60 {}
N 1320 60 1320 200 {}
N 1300 0 1500 0 {}
N 1300 20 1500 20 {}
C {cherry_hooper.sym} 0 0 0 0 {name=x1}
C {cherry_hooper.sym} 400 0 0 0 {name=x2}
C {cherry_hooper.sym} 800 0 0 0 {name=x3}
C {cherry_hooper.sym} 1200 0 0 0 {name=x4}
C {lab_pin.sym} 280 40 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 40 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1080 40 0 0 {name=l22 sig_type=std_logic lab=vbn}
T {Four modified Cherry-Hooper cells. Each cell's feedback ends and the first three cells' outputs are ports,
so the level above ties fb<k> to the cell's own outputs and a loop-gain probe can open them.} -200 380 0 0 0.25 0.25 {}
