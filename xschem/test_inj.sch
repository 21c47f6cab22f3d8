v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 0 0 0 {name=p1 lab=out}
C {ipin.sym} -300 30 0 0 {name=p2 lab=en}
C {ipin.sym} -300 60 0 0 {name=p3 lab=pos}
C {ipin.sym} -300 90 0 0 {name=p4 lab=big}
C {ipin.sym} -300 120 0 0 {name=p5 lab=vbn}
C {ipin.sym} -300 150 0 0 {name=p6 lab=vbp}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPEN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNEN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {enable inverter} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPPOS L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=posb}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=pos}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {polarity inverter} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=MNPOS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 sig_type=std_logic lab=posb}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=pos}
C {lab_pin.sym} 1180 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {polarity inverter} 1100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 0 0 0 {name=MPBIG L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l17 sig_type=std_logic lab=bigb}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=big}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {range inverter} 1420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNBIG L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=bigb}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=big}
C {lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {range inverter} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 240 0 0 {name=MPS5A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l25 sig_type=std_logic lab=src5_b}
C {lab_pin.sym} 180 240 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 210 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 240 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {select decode, static only} 140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=MPS5B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l29 sig_type=std_logic lab=src5_b}
C {lab_pin.sym} 500 240 0 0 {name=l30 sig_type=std_logic lab=pos}
C {lab_pin.sym} 540 210 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 240 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {select decode, static only} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 240 0 0 {name=MPS5C L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l33 sig_type=std_logic lab=src5_b}
C {lab_pin.sym} 820 240 0 0 {name=l34 sig_type=std_logic lab=bigb}
C {lab_pin.sym} 860 210 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 240 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {select decode, static only} 780 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 240 0 0 {name=MNS5A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 210 0 0 {name=l37 sig_type=std_logic lab=src5_b}
C {lab_pin.sym} 1140 240 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 1180 270 0 0 {name=l39 sig_type=std_logic lab=src5_b_s1}
C {lab_pin.sym} 1180 240 0 0 {name=l40 sig_type=std_logic lab=vss}
T {select decode, static only} 1100 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 240 0 0 {name=MNS5B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 210 0 0 {name=l41 sig_type=std_logic lab=src5_b_s1}
C {lab_pin.sym} 1460 240 0 0 {name=l42 sig_type=std_logic lab=pos}
C {lab_pin.sym} 1500 270 0 0 {name=l43 sig_type=std_logic lab=src5_b_s2}
C {lab_pin.sym} 1500 240 0 0 {name=l44 sig_type=std_logic lab=vss}
T {select decode, static only} 1420 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=MNS5C L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 210 0 0 {name=l45 sig_type=std_logic lab=src5_b_s2}
C {lab_pin.sym} 1780 240 0 0 {name=l46 sig_type=std_logic lab=bigb}
C {lab_pin.sym} 1820 270 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 240 0 0 {name=l48 sig_type=std_logic lab=vss}
T {select decode, static only} 1740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MPS5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l49 sig_type=std_logic lab=src5}
C {lab_pin.sym} 180 480 0 0 {name=l50 sig_type=std_logic lab=src5_b}
C {lab_pin.sym} 220 450 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 480 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {select buffer} 140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=MNS5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l53 sig_type=std_logic lab=src5}
C {lab_pin.sym} 500 480 0 0 {name=l54 sig_type=std_logic lab=src5_b}
C {lab_pin.sym} 540 510 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 480 0 0 {name=l56 sig_type=std_logic lab=vss}
T {select buffer} 460 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 480 0 0 {name=MPS200A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 510 0 0 {name=l57 sig_type=std_logic lab=src200_b}
C {lab_pin.sym} 820 480 0 0 {name=l58 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 450 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 480 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {select decode, static only} 780 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 480 0 0 {name=MPS200B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 510 0 0 {name=l61 sig_type=std_logic lab=src200_b}
C {lab_pin.sym} 1140 480 0 0 {name=l62 sig_type=std_logic lab=pos}
C {lab_pin.sym} 1180 450 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 480 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {select decode, static only} 1100 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 480 0 0 {name=MPS200C L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 510 0 0 {name=l65 sig_type=std_logic lab=src200_b}
C {lab_pin.sym} 1460 480 0 0 {name=l66 sig_type=std_logic lab=big}
C {lab_pin.sym} 1500 450 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 480 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {select decode, static only} 1420 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=MNS200A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l69 sig_type=std_logic lab=src200_b}
C {lab_pin.sym} 1780 480 0 0 {name=l70 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 510 0 0 {name=l71 sig_type=std_logic lab=src200_b_s1}
C {lab_pin.sym} 1820 480 0 0 {name=l72 sig_type=std_logic lab=vss}
T {select decode, static only} 1740 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MNS200B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l73 sig_type=std_logic lab=src200_b_s1}
C {lab_pin.sym} 180 720 0 0 {name=l74 sig_type=std_logic lab=pos}
C {lab_pin.sym} 220 750 0 0 {name=l75 sig_type=std_logic lab=src200_b_s2}
C {lab_pin.sym} 220 720 0 0 {name=l76 sig_type=std_logic lab=vss}
T {select decode, static only} 140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 720 0 0 {name=MNS200C L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l77 sig_type=std_logic lab=src200_b_s2}
C {lab_pin.sym} 500 720 0 0 {name=l78 sig_type=std_logic lab=big}
C {lab_pin.sym} 540 750 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 720 0 0 {name=l80 sig_type=std_logic lab=vss}
T {select decode, static only} 460 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 720 0 0 {name=MPS200 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l81 sig_type=std_logic lab=src200}
C {lab_pin.sym} 820 720 0 0 {name=l82 sig_type=std_logic lab=src200_b}
C {lab_pin.sym} 860 690 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 720 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {select buffer} 780 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 720 0 0 {name=MNS200 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 690 0 0 {name=l85 sig_type=std_logic lab=src200}
C {lab_pin.sym} 1140 720 0 0 {name=l86 sig_type=std_logic lab=src200_b}
C {lab_pin.sym} 1180 750 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 720 0 0 {name=l88 sig_type=std_logic lab=vss}
T {select buffer} 1100 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 720 0 0 {name=MPK5A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 750 0 0 {name=l89 sig_type=std_logic lab=snk5_b}
C {lab_pin.sym} 1460 720 0 0 {name=l90 sig_type=std_logic lab=en}
C {lab_pin.sym} 1500 690 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 720 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {select decode, static only} 1420 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=MPK5B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 750 0 0 {name=l93 sig_type=std_logic lab=snk5_b}
C {lab_pin.sym} 1780 720 0 0 {name=l94 sig_type=std_logic lab=posb}
C {lab_pin.sym} 1820 690 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 720 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {select decode, static only} 1740 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MPK5C L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 990 0 0 {name=l97 sig_type=std_logic lab=snk5_b}
C {lab_pin.sym} 180 960 0 0 {name=l98 sig_type=std_logic lab=bigb}
C {lab_pin.sym} 220 930 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 960 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {select decode, static only} 140 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=MNK5A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l101 sig_type=std_logic lab=snk5_b}
C {lab_pin.sym} 500 960 0 0 {name=l102 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 990 0 0 {name=l103 sig_type=std_logic lab=snk5_b_s1}
C {lab_pin.sym} 540 960 0 0 {name=l104 sig_type=std_logic lab=vss}
T {select decode, static only} 460 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=MNK5B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 930 0 0 {name=l105 sig_type=std_logic lab=snk5_b_s1}
C {lab_pin.sym} 820 960 0 0 {name=l106 sig_type=std_logic lab=posb}
C {lab_pin.sym} 860 990 0 0 {name=l107 sig_type=std_logic lab=snk5_b_s2}
C {lab_pin.sym} 860 960 0 0 {name=l108 sig_type=std_logic lab=vss}
T {select decode, static only} 780 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 960 0 0 {name=MNK5C L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 930 0 0 {name=l109 sig_type=std_logic lab=snk5_b_s2}
C {lab_pin.sym} 1140 960 0 0 {name=l110 sig_type=std_logic lab=bigb}
C {lab_pin.sym} 1180 990 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 960 0 0 {name=l112 sig_type=std_logic lab=vss}
T {select decode, static only} 1100 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 960 0 0 {name=MPK5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 990 0 0 {name=l113 sig_type=std_logic lab=snk5}
C {lab_pin.sym} 1460 960 0 0 {name=l114 sig_type=std_logic lab=snk5_b}
C {lab_pin.sym} 1500 930 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 960 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {select buffer} 1420 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MNK5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l117 sig_type=std_logic lab=snk5}
C {lab_pin.sym} 1780 960 0 0 {name=l118 sig_type=std_logic lab=snk5_b}
C {lab_pin.sym} 1820 990 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 960 0 0 {name=l120 sig_type=std_logic lab=vss}
T {select buffer} 1740 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MPK200A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l121 sig_type=std_logic lab=snk200_b}
C {lab_pin.sym} 180 1200 0 0 {name=l122 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 1170 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {select decode, static only} 140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MPK200B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l125 sig_type=std_logic lab=snk200_b}
C {lab_pin.sym} 500 1200 0 0 {name=l126 sig_type=std_logic lab=posb}
C {lab_pin.sym} 540 1170 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1200 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {select decode, static only} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1200 0 0 {name=MPK200C L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1230 0 0 {name=l129 sig_type=std_logic lab=snk200_b}
C {lab_pin.sym} 820 1200 0 0 {name=l130 sig_type=std_logic lab=big}
C {lab_pin.sym} 860 1170 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1200 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {select decode, static only} 780 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1200 0 0 {name=MNK200A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1170 0 0 {name=l133 sig_type=std_logic lab=snk200_b}
C {lab_pin.sym} 1140 1200 0 0 {name=l134 sig_type=std_logic lab=en}
C {lab_pin.sym} 1180 1230 0 0 {name=l135 sig_type=std_logic lab=snk200_b_s1}
C {lab_pin.sym} 1180 1200 0 0 {name=l136 sig_type=std_logic lab=vss}
T {select decode, static only} 1100 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1200 0 0 {name=MNK200B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l137 sig_type=std_logic lab=snk200_b_s1}
C {lab_pin.sym} 1460 1200 0 0 {name=l138 sig_type=std_logic lab=posb}
C {lab_pin.sym} 1500 1230 0 0 {name=l139 sig_type=std_logic lab=snk200_b_s2}
C {lab_pin.sym} 1500 1200 0 0 {name=l140 sig_type=std_logic lab=vss}
T {select decode, static only} 1420 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MNK200C L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l141 sig_type=std_logic lab=snk200_b_s2}
C {lab_pin.sym} 1780 1200 0 0 {name=l142 sig_type=std_logic lab=big}
C {lab_pin.sym} 1820 1230 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l144 sig_type=std_logic lab=vss}
T {select decode, static only} 1740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1440 0 0 {name=MPK200 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l145 sig_type=std_logic lab=snk200}
C {lab_pin.sym} 180 1440 0 0 {name=l146 sig_type=std_logic lab=snk200_b}
C {lab_pin.sym} 220 1410 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1440 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {select buffer} 140 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1440 0 0 {name=MNK200 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1410 0 0 {name=l149 sig_type=std_logic lab=snk200}
C {lab_pin.sym} 500 1440 0 0 {name=l150 sig_type=std_logic lab=snk200_b}
C {lab_pin.sym} 540 1470 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1440 0 0 {name=l152 sig_type=std_logic lab=vss}
T {select buffer} 460 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1440 0 0 {name=MGPN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1410 0 0 {name=l153 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 1440 0 0 {name=l154 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 1470 0 0 {name=l155 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 860 1440 0 0 {name=l156 sig_type=std_logic lab=vss}
T {passes vbp down to 0.5 V at slow_cold} 780 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1440 0 0 {name=MGPP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1470 0 0 {name=l157 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1140 1440 0 0 {name=l158 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 1410 0 0 {name=l159 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1180 1440 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {speeds the gate line down from VDD} 1100 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1440 0 0 {name=MGPOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 0 {name=l161 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1460 1440 0 0 {name=l162 sig_type=std_logic lab=en}
C {lab_pin.sym} 1500 1410 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 1440 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {holds the sources off} 1420 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1440 0 0 {name=MGNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1410 0 0 {name=l165 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1780 1440 0 0 {name=l166 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 1470 0 0 {name=l167 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1820 1440 0 0 {name=l168 sig_type=std_logic lab=vss}
T {passes vbn} 1740 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1680 0 0 {name=MGNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1710 0 0 {name=l169 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 1680 0 0 {name=l170 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 1650 0 0 {name=l171 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 220 1680 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {completes the vbn transmission gate} 140 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1680 0 0 {name=MGNOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1650 0 0 {name=l173 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 500 1680 0 0 {name=l174 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 1710 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1680 0 0 {name=l176 sig_type=std_logic lab=vss}
T {holds the sinks off} 460 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1680 0 0 {name=MS200 L=0.5 W=8 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1710 0 0 {name=l177 sig_type=std_logic lab=src200_d}
C {lab_pin.sym} 820 1680 0 0 {name=l178 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 860 1650 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1680 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {20 p-units, 200 uA} 780 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1680 0 0 {name=MK10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1650 0 0 {name=l181 sig_type=std_logic lab=pgate5}
C {lab_pin.sym} 1140 1680 0 0 {name=l182 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1180 1710 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1680 0 0 {name=l184 sig_type=std_logic lab=vss}
T {n-unit, 10 uA into the half-ratio diode} 1100 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1680 0 0 {name=MP5D L=0.5 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1710 0 0 {name=l185 sig_type=std_logic lab=pgate5}
C {lab_pin.sym} 1460 1680 0 0 {name=l186 sig_type=std_logic lab=pgate5}
C {lab_pin.sym} 1500 1650 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 1680 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {two p-units as diode, 5 uA each} 1420 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1680 0 0 {name=MP5OFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1710 0 0 {name=l189 sig_type=std_logic lab=pgate5}
C {lab_pin.sym} 1780 1680 0 0 {name=l190 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 1650 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1680 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {holds the 5 uA source off} 1740 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1920 0 0 {name=MS5 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1950 0 0 {name=l193 sig_type=std_logic lab=src5_d}
C {lab_pin.sym} 180 1920 0 0 {name=l194 sig_type=std_logic lab=pgate5}
C {lab_pin.sym} 220 1890 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1920 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {one p-unit on the half-ratio diode, 5 uA} 140 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1920 0 0 {name=MSW200 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1950 0 0 {name=l197 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 1920 0 0 {name=l198 sig_type=std_logic lab=src200_b}
C {lab_pin.sym} 540 1890 0 0 {name=l199 sig_type=std_logic lab=src200_d}
C {lab_pin.sym} 540 1920 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {low Vt, 200 uA at under 0.15 V with IN at 1.0 V} 460 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1920 0 0 {name=MSN200 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1890 0 0 {name=l201 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 1920 0 0 {name=l202 sig_type=std_logic lab=src200}
C {lab_pin.sym} 860 1950 0 0 {name=l203 sig_type=std_logic lab=src200_d}
C {lab_pin.sym} 860 1920 0 0 {name=l204 sig_type=std_logic lab=vss}
T {passes 200 uA with IN down to 0.5 V} 780 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1920 0 0 {name=MSD200 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1950 0 0 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1920 0 0 {name=l206 sig_type=std_logic lab=src200}
C {lab_pin.sym} 1180 1890 0 0 {name=l207 sig_type=std_logic lab=src200_d}
C {lab_pin.sym} 1180 1920 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {dump, keeps the mirror running} 1100 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 1920 0 0 {name=MSW5 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 1950 0 0 {name=l209 sig_type=std_logic lab=out}
C {lab_pin.sym} 1460 1920 0 0 {name=l210 sig_type=std_logic lab=src5_b}
C {lab_pin.sym} 1500 1890 0 0 {name=l211 sig_type=std_logic lab=src5_d}
C {lab_pin.sym} 1500 1920 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {low Vt, 5 uA at under 0.1 V with IN at 1.0 V} 1420 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1920 0 0 {name=MSN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 0 {name=l213 sig_type=std_logic lab=out}
C {lab_pin.sym} 1780 1920 0 0 {name=l214 sig_type=std_logic lab=src5}
C {lab_pin.sym} 1820 1950 0 0 {name=l215 sig_type=std_logic lab=src5_d}
C {lab_pin.sym} 1820 1920 0 0 {name=l216 sig_type=std_logic lab=vss}
T {passes 5 uA with IN down to 0.5 V} 1740 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2160 0 0 {name=MSD5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2190 0 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 2160 0 0 {name=l218 sig_type=std_logic lab=src5}
C {lab_pin.sym} 220 2130 0 0 {name=l219 sig_type=std_logic lab=src5_d}
C {lab_pin.sym} 220 2160 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {dump, keeps the mirror running} 140 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2160 0 0 {name=MK200 L=0.5 W=2 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2130 0 0 {name=l221 sig_type=std_logic lab=snk200_d}
C {lab_pin.sym} 500 2160 0 0 {name=l222 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 540 2190 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2160 0 0 {name=l224 sig_type=std_logic lab=vss}
T {20 n-units, 200 uA} 460 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2160 0 0 {name=MS10 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2190 0 0 {name=l225 sig_type=std_logic lab=ngate5}
C {lab_pin.sym} 820 2160 0 0 {name=l226 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 860 2130 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2160 0 0 {name=l228 sig_type=std_logic lab=vdd}
T {p-unit, 10 uA into the half-ratio diode} 780 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2160 0 0 {name=MN5D L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2130 0 0 {name=l229 sig_type=std_logic lab=ngate5}
C {lab_pin.sym} 1140 2160 0 0 {name=l230 sig_type=std_logic lab=ngate5}
C {lab_pin.sym} 1180 2190 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 2160 0 0 {name=l232 sig_type=std_logic lab=vss}
T {two n-units as diode, 5 uA each} 1100 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2160 0 0 {name=MN5OFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 2130 0 0 {name=l233 sig_type=std_logic lab=ngate5}
C {lab_pin.sym} 1460 2160 0 0 {name=l234 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1500 2190 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 2160 0 0 {name=l236 sig_type=std_logic lab=vss}
T {holds the 5 uA sink off} 1420 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2160 0 0 {name=MK5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2130 0 0 {name=l237 sig_type=std_logic lab=snk5_d}
C {lab_pin.sym} 1780 2160 0 0 {name=l238 sig_type=std_logic lab=ngate5}
C {lab_pin.sym} 1820 2190 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2160 0 0 {name=l240 sig_type=std_logic lab=vss}
T {one n-unit on the half-ratio diode, 5 uA} 1740 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2400 0 0 {name=MKW200 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l241 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 2400 0 0 {name=l242 sig_type=std_logic lab=snk200}
C {lab_pin.sym} 220 2430 0 0 {name=l243 sig_type=std_logic lab=snk200_d}
C {lab_pin.sym} 220 2400 0 0 {name=l244 sig_type=std_logic lab=vss}
T {under 80 mV at 200 uA with IN at 0.5 V} 140 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2400 0 0 {name=MKD200 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 2400 0 0 {name=l246 sig_type=std_logic lab=snk200_b}
C {lab_pin.sym} 540 2430 0 0 {name=l247 sig_type=std_logic lab=snk200_d}
C {lab_pin.sym} 540 2400 0 0 {name=l248 sig_type=std_logic lab=vss}
T {dump, keeps the mirror running} 460 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2400 0 0 {name=MKW5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2370 0 0 {name=l249 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 2400 0 0 {name=l250 sig_type=std_logic lab=snk5}
C {lab_pin.sym} 860 2430 0 0 {name=l251 sig_type=std_logic lab=snk5_d}
C {lab_pin.sym} 860 2400 0 0 {name=l252 sig_type=std_logic lab=vss}
T {5 uA, least leakage at out} 780 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2400 0 0 {name=MKD5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2370 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 2400 0 0 {name=l254 sig_type=std_logic lab=snk5_b}
C {lab_pin.sym} 1180 2430 0 0 {name=l255 sig_type=std_logic lab=snk5_d}
C {lab_pin.sym} 1180 2400 0 0 {name=l256 sig_type=std_logic lab=vss}
T {dump, keeps the mirror running} 1100 2450 0 0 0.2 0.2 {}
C {capa.sym} 1480 2400 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 1480 2370 0 0 {name=l257 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1480 2430 0 0 {name=l258 sig_type=std_logic lab=vss}
T {wire load} 1420 2450 0 0 0.2 0.2 {}
C {capa.sym} 1800 2400 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 1800 2370 0 0 {name=l259 sig_type=std_logic lab=posb}
C {lab_pin.sym} 1800 2430 0 0 {name=l260 sig_type=std_logic lab=vss}
T {wire load} 1740 2450 0 0 0.2 0.2 {}
C {capa.sym} 200 2640 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 200 2610 0 0 {name=l261 sig_type=std_logic lab=bigb}
C {lab_pin.sym} 200 2670 0 0 {name=l262 sig_type=std_logic lab=vss}
T {wire load} 140 2690 0 0 0.2 0.2 {}
C {capa.sym} 520 2640 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 520 2610 0 0 {name=l263 sig_type=std_logic lab=src5_b}
C {lab_pin.sym} 520 2670 0 0 {name=l264 sig_type=std_logic lab=vss}
T {wire load} 460 2690 0 0 0.2 0.2 {}
C {capa.sym} 840 2640 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 840 2610 0 0 {name=l265 sig_type=std_logic lab=src5}
C {lab_pin.sym} 840 2670 0 0 {name=l266 sig_type=std_logic lab=vss}
T {wire load} 780 2690 0 0 0.2 0.2 {}
C {capa.sym} 1160 2640 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 1160 2610 0 0 {name=l267 sig_type=std_logic lab=src200_b}
C {lab_pin.sym} 1160 2670 0 0 {name=l268 sig_type=std_logic lab=vss}
T {wire load} 1100 2690 0 0 0.2 0.2 {}
C {capa.sym} 1480 2640 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 1480 2610 0 0 {name=l269 sig_type=std_logic lab=src200}
C {lab_pin.sym} 1480 2670 0 0 {name=l270 sig_type=std_logic lab=vss}
T {wire load} 1420 2690 0 0 0.2 0.2 {}
C {capa.sym} 1800 2640 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 1800 2610 0 0 {name=l271 sig_type=std_logic lab=snk5_b}
C {lab_pin.sym} 1800 2670 0 0 {name=l272 sig_type=std_logic lab=vss}
T {wire load} 1740 2690 0 0 0.2 0.2 {}
C {capa.sym} 200 2880 0 0 {name=CW9 m=1 value=2f}
C {lab_pin.sym} 200 2850 0 0 {name=l273 sig_type=std_logic lab=snk5}
C {lab_pin.sym} 200 2910 0 0 {name=l274 sig_type=std_logic lab=vss}
T {wire load} 140 2930 0 0 0.2 0.2 {}
C {capa.sym} 520 2880 0 0 {name=CW10 m=1 value=2f}
C {lab_pin.sym} 520 2850 0 0 {name=l275 sig_type=std_logic lab=snk200_b}
C {lab_pin.sym} 520 2910 0 0 {name=l276 sig_type=std_logic lab=vss}
T {wire load} 460 2930 0 0 0.2 0.2 {}
C {capa.sym} 840 2880 0 0 {name=CW11 m=1 value=2f}
C {lab_pin.sym} 840 2850 0 0 {name=l277 sig_type=std_logic lab=snk200}
C {lab_pin.sym} 840 2910 0 0 {name=l278 sig_type=std_logic lab=vss}
T {wire load} 780 2930 0 0 0.2 0.2 {}
C {capa.sym} 1160 2880 0 0 {name=CW12 m=1 value=2f}
C {lab_pin.sym} 1160 2850 0 0 {name=l279 sig_type=std_logic lab=src5_b_s1}
C {lab_pin.sym} 1160 2910 0 0 {name=l280 sig_type=std_logic lab=vss}
T {wire load} 1100 2930 0 0 0.2 0.2 {}
C {capa.sym} 1480 2880 0 0 {name=CW13 m=1 value=2f}
C {lab_pin.sym} 1480 2850 0 0 {name=l281 sig_type=std_logic lab=src5_b_s2}
C {lab_pin.sym} 1480 2910 0 0 {name=l282 sig_type=std_logic lab=vss}
T {wire load} 1420 2930 0 0 0.2 0.2 {}
C {capa.sym} 1800 2880 0 0 {name=CW14 m=1 value=2f}
C {lab_pin.sym} 1800 2850 0 0 {name=l283 sig_type=std_logic lab=src200_b_s1}
C {lab_pin.sym} 1800 2910 0 0 {name=l284 sig_type=std_logic lab=vss}
T {wire load} 1740 2930 0 0 0.2 0.2 {}
C {capa.sym} 200 3120 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 200 3090 0 0 {name=l285 sig_type=std_logic lab=src200_b_s2}
C {lab_pin.sym} 200 3150 0 0 {name=l286 sig_type=std_logic lab=vss}
T {wire load} 140 3170 0 0 0.2 0.2 {}
C {capa.sym} 520 3120 0 0 {name=CW16 m=1 value=2f}
C {lab_pin.sym} 520 3090 0 0 {name=l287 sig_type=std_logic lab=snk5_b_s1}
C {lab_pin.sym} 520 3150 0 0 {name=l288 sig_type=std_logic lab=vss}
T {wire load} 460 3170 0 0 0.2 0.2 {}
C {capa.sym} 840 3120 0 0 {name=CW17 m=1 value=2f}
C {lab_pin.sym} 840 3090 0 0 {name=l289 sig_type=std_logic lab=snk5_b_s2}
C {lab_pin.sym} 840 3150 0 0 {name=l290 sig_type=std_logic lab=vss}
T {wire load} 780 3170 0 0 0.2 0.2 {}
C {capa.sym} 1160 3120 0 0 {name=CW18 m=1 value=2f}
C {lab_pin.sym} 1160 3090 0 0 {name=l291 sig_type=std_logic lab=snk200_b_s1}
C {lab_pin.sym} 1160 3150 0 0 {name=l292 sig_type=std_logic lab=vss}
T {wire load} 1100 3170 0 0 0.2 0.2 {}
C {capa.sym} 1480 3120 0 0 {name=CW19 m=1 value=2f}
C {lab_pin.sym} 1480 3090 0 0 {name=l293 sig_type=std_logic lab=snk200_b_s2}
C {lab_pin.sym} 1480 3150 0 0 {name=l294 sig_type=std_logic lab=vss}
T {wire load} 1420 3170 0 0 0.2 0.2 {}
C {capa.sym} 1800 3120 0 0 {name=CW20 m=1 value=2f}
C {lab_pin.sym} 1800 3090 0 0 {name=l295 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1800 3150 0 0 {name=l296 sig_type=std_logic lab=vss}
T {wire load} 1740 3170 0 0 0.2 0.2 {}
C {capa.sym} 200 3360 0 0 {name=CW21 m=1 value=2f}
C {lab_pin.sym} 200 3330 0 0 {name=l297 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 200 3390 0 0 {name=l298 sig_type=std_logic lab=vss}
T {wire load} 140 3410 0 0 0.2 0.2 {}
C {capa.sym} 520 3360 0 0 {name=CW22 m=1 value=2f}
C {lab_pin.sym} 520 3330 0 0 {name=l299 sig_type=std_logic lab=src200_d}
C {lab_pin.sym} 520 3390 0 0 {name=l300 sig_type=std_logic lab=vss}
T {wire load} 460 3410 0 0 0.2 0.2 {}
C {capa.sym} 840 3360 0 0 {name=CW23 m=1 value=2f}
C {lab_pin.sym} 840 3330 0 0 {name=l301 sig_type=std_logic lab=pgate5}
C {lab_pin.sym} 840 3390 0 0 {name=l302 sig_type=std_logic lab=vss}
T {wire load} 780 3410 0 0 0.2 0.2 {}
C {capa.sym} 1160 3360 0 0 {name=CW24 m=1 value=2f}
C {lab_pin.sym} 1160 3330 0 0 {name=l303 sig_type=std_logic lab=src5_d}
C {lab_pin.sym} 1160 3390 0 0 {name=l304 sig_type=std_logic lab=vss}
T {wire load} 1100 3410 0 0 0.2 0.2 {}
C {capa.sym} 1480 3360 0 0 {name=CW25 m=1 value=2f}
C {lab_pin.sym} 1480 3330 0 0 {name=l305 sig_type=std_logic lab=snk200_d}
C {lab_pin.sym} 1480 3390 0 0 {name=l306 sig_type=std_logic lab=vss}
T {wire load} 1420 3410 0 0 0.2 0.2 {}
C {capa.sym} 1800 3360 0 0 {name=CW26 m=1 value=2f}
C {lab_pin.sym} 1800 3330 0 0 {name=l307 sig_type=std_logic lab=ngate5}
C {lab_pin.sym} 1800 3390 0 0 {name=l308 sig_type=std_logic lab=vss}
T {wire load} 1740 3410 0 0 0.2 0.2 {}
C {capa.sym} 200 3600 0 0 {name=CW27 m=1 value=2f}
C {lab_pin.sym} 200 3570 0 0 {name=l309 sig_type=std_logic lab=snk5_d}
C {lab_pin.sym} 200 3630 0 0 {name=l310 sig_type=std_logic lab=vss}
T {wire load} 140 3650 0 0 0.2 0.2 {}
