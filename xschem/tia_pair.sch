v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=in}
C {iopin.sym} -300 40 0 1 {name=p2 lab=fb}
C {opin.sym} 260 0 0 0 {name=p3 lab=out}
C {iopin.sym} 1160 0 0 0 {name=p4 lab=dummy_in}
C {opin.sym} 540 0 0 1 {name=p5 lab=dummy_out}
C {ipin.sym} -300 -120 0 0 {name=p6 lab=vbp}
C {iopin.sym} -300 -200 0 1 {name=p7 lab=vdd}
C {iopin.sym} -300 200 0 1 {name=p8 lab=vss}
N -300 -200 760 -200 {}
N 40 -200 40 -60 {}
N 760 -200 760 -60 {}
N -300 -120 -40 -120 {}
N -40 -120 -40 -60 {}
N -300 200 1040 200 {}
N 0 100 0 200 {}
N 800 100 800 200 {}
N 1040 90 1040 200 {}
N -300 0 -100 0 {}
N -300 40 -100 40 {}
N 100 0 260 0 {}
N 540 0 700 0 {}
N 900 0 1040 0 {}
N 1040 0 1160 0 {}
N 900 40 960 40 {}
N 960 40 960 0 {}
N 1040 0 1040 30 {}
N 840 -60 840 -100 {}
C {tia.sym} 0 0 0 0 {name=xmain}
C {tia.sym} 800 0 0 1 {name=xdummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 60 0 0 {name=CD model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -100 0 1 {name=l1 sig_type=std_logic lab=vbp}
T {0.5 pF, as the
photodiode on in} 1100 110 0 0 0.2 0.2 {}
T {Main TIA and its dummy, drawn as one cell. The level above ties fb to in.} -300 280 0 0 0.25 0.25 {}
