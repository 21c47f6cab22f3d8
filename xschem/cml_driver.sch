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
C {ipin.sym} -300 120 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=pn}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {21 um2 gate, 1.2 mV sigma pair offset} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=pp}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {21 um2 gate, 1.2 mV sigma pair offset} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R1 W=12 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 30 0 0 {name=l10 sig_type=std_logic lab=pn}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {260 ohm, 0.39 V of drive, 100 um2 for matching} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 0 0 0 {name=R2 W=12 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 30 0 0 {name=l13 sig_type=std_logic lab=pp}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {260 ohm, 0.39 V of drive, 100 um2 for matching} 1100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=MT1 L=0.5 W=2 nf=1 mult=150 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l15 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1460 0 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1500 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {150 n-units, 1.5 mA for full switching at 3.9 GHz} 1420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M3 L=0.15 W=90 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1780 0 0 0 {name=l20 sig_type=std_logic lab=pp}
C {lab_pin.sym} 1820 30 0 0 {name=l21 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1820 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {switches 6 mA from 0.39 V of drive} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=M4 L=0.15 W=90 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 240 0 0 {name=l24 sig_type=std_logic lab=pn}
C {lab_pin.sym} 220 270 0 0 {name=l25 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 220 240 0 0 {name=l26 sig_type=std_logic lab=vss}
T {switches 6 mA from 0.39 V of drive} 140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 240 0 0 {name=R3 W=40 L=4.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 210 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 270 0 0 {name=l28 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 240 0 0 {name=l29 sig_type=std_logic lab=vss}
T {50 ohm back termination, 194 um2 for matching} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 240 0 0 {name=R4 W=40 L=4.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 210 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 270 0 0 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 240 0 0 {name=l32 sig_type=std_logic lab=vss}
T {50 ohm back termination, 194 um2 for matching} 780 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 240 0 0 {name=MT2 L=0.5 W=2 nf=1 mult=600 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 210 0 0 {name=l33 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1140 240 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 270 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 240 0 0 {name=l36 sig_type=std_logic lab=vss}
T {600 n-units, 6 mA} 1100 290 0 0 0.2 0.2 {}
C {capa.sym} 1480 240 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 1480 210 0 0 {name=l37 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1480 270 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire load} 1420 290 0 0 0.2 0.2 {}
C {capa.sym} 1800 240 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 1800 210 0 0 {name=l39 sig_type=std_logic lab=pp}
C {lab_pin.sym} 1800 270 0 0 {name=l40 sig_type=std_logic lab=vss}
T {wire load} 1740 290 0 0 0.2 0.2 {}
C {capa.sym} 200 480 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 200 450 0 0 {name=l41 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 200 510 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire load} 140 530 0 0 0.2 0.2 {}
C {capa.sym} 520 480 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 520 450 0 0 {name=l43 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 520 510 0 0 {name=l44 sig_type=std_logic lab=vss}
T {wire load} 460 530 0 0 0.2 0.2 {}
