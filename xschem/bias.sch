v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -180 0 1 {name=p1 lab=ibias}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=en}
C {opin.sym} 1220 -60 0 0 {name=p3 lab=vbn}
C {opin.sym} 1220 -140 0 0 {name=p4 lab=vbp}
C {iopin.sym} -400 -280 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 220 0 1 {name=p6 lab=vss}
N -400 -280 660 -280 {lab=vdd}
N 660 -280 840 -280 {lab=vdd}
N 840 -280 1100 -280 {lab=vdd}
N -400 220 -260 220 {lab=vss}
N -260 220 -100 220 {lab=vss}
N -100 220 20 220 {lab=vss}
N 20 220 240 220 {lab=vss}
N 240 220 520 220 {lab=vss}
N 520 220 660 220 {lab=vss}
N -260 20 -260 -10 {lab=vdd}
N 660 -200 660 -230 {lab=vdd}
N 840 -200 840 -230 {lab=vdd}
N 660 -230 660 -280 {lab=vdd}
N 840 -230 840 -280 {lab=vdd}
N -260 140 -260 170 {lab=vss}
N -260 170 -260 220 {lab=vss}
N 20 80 20 110 {lab=vss}
N 20 110 20 220 {lab=vss}
N 520 80 520 110 {lab=vss}
N 520 110 520 220 {lab=vss}
N 660 80 660 110 {lab=vss}
N 660 110 660 220 {lab=vss}
N -260 -10 -260 -40 {lab=vdd}
N -160 -120 -80 -120 {lab=vss}
N 60 -120 140 -120 {lab=vdd}
N -400 -120 -320 -120 {lab=en}
N -320 -120 -200 -120 {lab=en}
N -320 -120 -320 80 {lab=en}
N -320 80 -300 80 {lab=en}
N -300 20 -300 80 {lab=en}
N -300 80 -300 140 {lab=en}
N -260 50 -260 80 {lab=enb}
N -260 80 -260 110 {lab=enb}
N -260 80 -100 80 {lab=enb}
N -100 80 -20 80 {lab=enb}
N -100 140 -100 220 {lab=vss}
N -400 -180 -160 -180 {lab=ibias}
N -160 -180 60 -180 {lab=ibias}
N -160 -180 -160 -150 {lab=ibias}
N 60 -180 60 -150 {lab=ibias}
N -160 -90 -160 -60 {lab=vbn}
N -160 -60 20 -60 {lab=vbn}
N 20 -60 60 -60 {lab=vbn}
N 60 -90 60 -60 {lab=vbn}
N 60 -60 240 -60 {lab=vbn}
N 240 -60 520 -60 {lab=vbn}
N 520 -60 1220 -60 {lab=vbn}
N 20 50 20 -60 {lab=vbn}
N 240 50 240 -60 {lab=vbn}
N 240 110 240 220 {lab=vss}
N 520 50 520 20 {lab=vbn}
N 520 20 520 -60 {lab=vbn}
N 520 20 600 20 {lab=vbn}
N 600 20 600 80 {lab=vbn}
N 560 80 600 80 {lab=vbn}
N 600 80 620 80 {lab=vbn}
N 660 50 660 -140 {lab=vbp}
N 660 -140 660 -170 {lab=vbp}
N 700 -200 700 -140 {lab=vbp}
N 700 -140 660 -140 {lab=vbp}
N 700 -140 840 -140 {lab=vbp}
N 840 -140 1100 -140 {lab=vbp}
N 1100 -140 1220 -140 {lab=vbp}
N 840 -170 840 -140 {lab=vbp}
N 1100 -200 1100 -280 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -280 20 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {enable inverter} -250 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -280 140 0 0 {name=MNI1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enable inverter} -250 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 -120 0 0 {name=MNT L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pass gate, 50 uA
at under 50 mV} -150 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -120 2 1 {name=MPT L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pass gate, 50 uA
at under 50 mV} 70 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds every NMOS tail
off when disabled} 30 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -200 0 0 {name=MPOFF L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds every PMOS source
off when disabled} 850 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 80 0 1 {name=MN0 L=0.5 W=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {five n-units
for 50 uA,
10 uA a unit} 510 110 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 80 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {20 uA into the PMOS diode} 670 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -200 0 1 {name=MP0 L=0.5 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two p-units, 10 uA a unit} 650 -170 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 80 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF keeps tail
kicks off vbn} 260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -170 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF keeps source
kicks off vbp} 1120 -130 0 0 0.2 0.2 {}
C {capa.sym} -100 110 0 0 {name=CW1 m=1 value=2f}
T {wire load} -80 130 0 0 0.2 0.2 {}
C {lab_pin.sym} -260 -40 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -120 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -120 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -180 80 0 0 {name=l4 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -120 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 800 -200 0 0 {name=l6 sig_type=std_logic lab=en}
