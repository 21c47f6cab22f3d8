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
C {iopin.sym} -300 120 0 0 {name=p5 lab=fbp}
C {iopin.sym} -300 150 0 0 {name=p6 lab=fbn}
C {ipin.sym} -300 180 0 0 {name=p7 lab=vbn}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1A L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=xa}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {0.3 mA each, gm near 4 mS, even fingers for a common centroid} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M1B L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=xb}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matched to M1A} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MT1 L=0.5 W=2 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {0.6 mA, 60 n-units} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 0 0 0 {name=REA W=1.41 L=10.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 30 0 0 {name=l14 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1140 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {extra load, two thirds of M1's current, X near 1.25 V} 1100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 0 0 0 {name=REB W=1.41 L=10.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -30 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 30 0 0 {name=l17 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {matched to REA} 1420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M2A L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 0 0 0 {name=l20 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1820 30 0 0 {name=l21 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1820 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {0.5 mA each, lvt and width keep 0.3 V on the tail at slow} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 240 0 0 {name=M2B L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 240 0 0 {name=l24 sig_type=std_logic lab=xb}
C {lab_pin.sym} 220 270 0 0 {name=l25 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 220 240 0 0 {name=l26 sig_type=std_logic lab=vss}
T {matched to M2A} 140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=MT2 L=0.5 W=2 nf=1 mult=100 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l27 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 500 240 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 270 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 240 0 0 {name=l30 sig_type=std_logic lab=vss}
T {1.0 mA, 100 n-units} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 240 0 0 {name=RLA W=2.85 L=2.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 210 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 270 0 0 {name=l32 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 240 0 0 {name=l33 sig_type=std_logic lab=vss}
T {0.6 mA, output common mode near 1.55 V} 780 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 240 0 0 {name=RLB W=2.85 L=2.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 210 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 270 0 0 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1140 240 0 0 {name=l36 sig_type=std_logic lab=vss}
T {matched to RLA} 1100 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 240 0 0 {name=RFA W=1.41 L=13.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 210 0 0 {name=l37 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 1480 270 0 0 {name=l38 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1460 240 0 0 {name=l39 sig_type=std_logic lab=vss}
T {about 3.2 kohm sets 12 dB a cell at slow} 1420 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 240 0 0 {name=RFB W=1.41 L=13.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 210 0 0 {name=l40 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 1800 270 0 0 {name=l41 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1780 240 0 0 {name=l42 sig_type=std_logic lab=vss}
T {matched to RFA} 1740 290 0 0 0.2 0.2 {}
T {Modified Cherry-Hooper cell. RF ends on fbp and fbn, which the level above ties to outp and outn, so that a loop-gain probe can sit between them. RE takes two thirds of the input pair's current, so RF carries little DC and X stays high enough for the second tail.} -300 330 0 0 0.25 0.25 {}
