v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 30 0 0 {name=p2 lab=inn}
C {opin.sym} -300 60 0 0 {name=p3 lab=outp}
C {opin.sym} -300 90 0 0 {name=p4 lab=outn}
C {opin.sym} -300 120 0 0 {name=p5 lab=o1p}
C {opin.sym} -300 150 0 0 {name=p6 lab=o1n}
C {opin.sym} -300 180 0 0 {name=p7 lab=o2p}
C {opin.sym} -300 210 0 0 {name=p8 lab=o2n}
C {opin.sym} -300 240 0 0 {name=p9 lab=o3p}
C {opin.sym} -300 270 0 0 {name=p10 lab=o3n}
C {iopin.sym} -300 300 0 0 {name=p11 lab=fb1p}
C {iopin.sym} -300 330 0 0 {name=p12 lab=fb1n}
C {iopin.sym} -300 360 0 0 {name=p13 lab=fb2p}
C {iopin.sym} -300 390 0 0 {name=p14 lab=fb2n}
C {iopin.sym} -300 420 0 0 {name=p15 lab=fb3p}
C {iopin.sym} -300 450 0 0 {name=p16 lab=fb3n}
C {iopin.sym} -300 480 0 0 {name=p17 lab=fb4p}
C {iopin.sym} -300 510 0 0 {name=p18 lab=fb4n}
C {ipin.sym} -300 540 0 0 {name=p19 lab=vbn}
C {iopin.sym} -300 570 0 0 {name=p20 lab=vdd}
C {iopin.sym} -300 600 0 0 {name=p21 lab=vss}
C {cherry_hooper.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 100 0 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 100 20 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 40 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 300 0 0 1 {name=l4 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 300 20 0 1 {name=l5 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 300 40 0 1 {name=l6 sig_type=std_logic lab=fb1p}
C {lab_pin.sym} 300 60 0 1 {name=l7 sig_type=std_logic lab=fb1n}
C {lab_pin.sym} 300 80 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 100 0 1 {name=l9 sig_type=std_logic lab=vss}
C {cherry_hooper.sym} 600 0 0 0 {name=x2}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 500 20 0 0 {name=l11 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 500 40 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 700 0 0 1 {name=l13 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 700 20 0 1 {name=l14 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 700 40 0 1 {name=l15 sig_type=std_logic lab=fb2p}
C {lab_pin.sym} 700 60 0 1 {name=l16 sig_type=std_logic lab=fb2n}
C {lab_pin.sym} 700 80 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 100 0 1 {name=l18 sig_type=std_logic lab=vss}
C {cherry_hooper.sym} 1000 0 0 0 {name=x3}
C {lab_pin.sym} 900 0 0 0 {name=l19 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 900 20 0 0 {name=l20 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 900 40 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 0 0 1 {name=l22 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 1100 20 0 1 {name=l23 sig_type=std_logic lab=o3n}
C {lab_pin.sym} 1100 40 0 1 {name=l24 sig_type=std_logic lab=fb3p}
C {lab_pin.sym} 1100 60 0 1 {name=l25 sig_type=std_logic lab=fb3n}
C {lab_pin.sym} 1100 80 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 100 0 1 {name=l27 sig_type=std_logic lab=vss}
C {cherry_hooper.sym} 1400 0 0 0 {name=x4}
C {lab_pin.sym} 1300 0 0 0 {name=l28 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 1300 20 0 0 {name=l29 sig_type=std_logic lab=o3n}
C {lab_pin.sym} 1300 40 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1500 0 0 1 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1500 20 0 1 {name=l32 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1500 40 0 1 {name=l33 sig_type=std_logic lab=fb4p}
C {lab_pin.sym} 1500 60 0 1 {name=l34 sig_type=std_logic lab=fb4n}
C {lab_pin.sym} 1500 80 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Four modified Cherry-Hooper cells. Each cell's feedback ends and the first three cells' outputs are ports, so the level above ties fb<k> to the cell's own outputs and a loop-gain probe can open them.} -300 700 0 0 0.25 0.25 {}
