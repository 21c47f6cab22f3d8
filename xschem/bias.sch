v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=ibias}
C {ipin.sym} -300 30 0 0 {name=p2 lab=en}
C {opin.sym} -300 60 0 0 {name=p3 lab=vbn}
C {opin.sym} -300 90 0 0 {name=p4 lab=vbp}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNI1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {enable inverter} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNT L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {pass gate, 50 uA at under 50 mV} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=MPT L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 -30 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {pass gate, 50 uA at under 50 mV} 1100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=MNOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1500 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {holds every NMOS tail off when disabled} 1420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPOFF L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {holds every PMOS source off when disabled} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MN0 L=0.5 W=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 240 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 270 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 240 0 0 {name=l28 sig_type=std_logic lab=vss}
T {five n-units for 50 uA, 10 uA a unit} 140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 240 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 270 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 240 0 0 {name=l32 sig_type=std_logic lab=vss}
T {20 uA into the PMOS diode} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 240 0 0 {name=MP0 L=0.5 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 240 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 210 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 240 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {two p-units, 10 uA a unit} 780 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 240 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 210 0 0 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1160 270 0 0 {name=l38 sig_type=std_logic lab=vss}
T {0.8 pF keeps tail kicks off vbn} 1100 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 240 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1480 210 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 270 0 0 {name=l40 sig_type=std_logic lab=vbp}
T {0.8 pF keeps source kicks off vbp} 1420 290 0 0 0.2 0.2 {}
C {capa.sym} 1800 240 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 1800 210 0 0 {name=l41 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1800 270 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire load} 1740 290 0 0 0.2 0.2 {}
