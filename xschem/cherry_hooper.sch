v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} 1160 -100 0 0 {name=p6 lab=outp}
C {opin.sym} 1160 -60 0 0 {name=p7 lab=outn}
C {iopin.sym} 1160 -20 0 0 {name=p8 lab=fbp}
C {iopin.sym} 1160 20 0 0 {name=p9 lab=fbn}
C {ipin.sym} -200 140 0 0 {name=p3 lab=vbn}
C {iopin.sym} -200 -360 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 260 0 1 {name=p5 lab=vss}
N -200 -360 960 -360 {}
N -200 260 860 260 {}
N -200 0 120 0 {}
N -200 140 220 140 {}
N 400 0 420 0 {}
N 160 -360 160 -240 {}
N 160 -180 160 -110 {}
N 160 -110 160 -30 {}
N 360 -360 360 -240 {}
N 360 -180 360 -70 {}
N 360 -70 360 -30 {}
N 160 30 160 80 {}
N 360 30 360 80 {}
N 160 80 260 80 {}
N 260 80 360 80 {}
N 260 80 260 110 {}
N 260 170 260 260 {}
N 260 140 280 140 {}
N 280 140 280 200 {}
N 280 200 260 200 {}
N 160 -110 560 -110 {}
N 560 -150 560 -110 {}
N 560 -110 560 0 {}
N 560 0 720 0 {}
N 620 -150 640 -150 {}
N 360 -70 440 -70 {}
N 500 -70 520 -70 {}
N 1000 0 1020 0 {}
N 800 140 820 140 {}
N 760 -360 760 -240 {}
N 760 -180 760 -100 {}
N 760 -100 760 -30 {}
N 760 -100 1160 -100 {}
N 960 -360 960 -240 {}
N 960 -180 960 -60 {}
N 960 -60 960 -30 {}
N 960 -60 1160 -60 {}
N 760 30 760 80 {}
N 960 30 960 80 {}
N 760 80 860 80 {}
N 860 80 960 80 {}
N 860 80 860 110 {}
N 860 170 860 260 {}
N 860 140 880 140 {}
N 880 140 880 200 {}
N 880 200 860 200 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 0 0 0 {name=M1A L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 0 0 1 {name=M1B L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 140 0 0 {name=MT1 L=0.5 W=2 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 160 -210 0 0 {name=REA W=1.41 L=10.33 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 360 -210 0 1 {name=REB W=1.41 L=10.33 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 0 0 0 {name=M2A L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 0 0 1 {name=M2B L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 140 0 0 {name=MT2 L=0.5 W=2 nf=1 mult=100 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 760 -210 0 0 {name=RLA W=2.85 L=2.65 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 960 -210 0 1 {name=RLB W=2.85 L=2.65 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 590 -150 1 0 {name=RFA W=1.41 L=13.14 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 470 -70 1 0 {name=RFB W=1.41 L=13.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 0 0 1 {name=l10 sig_type=std_logic lab=inn}
C {lab_wire.sym} 210 80 0 0 {name=l11 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 160 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -210 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -210 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} 480 -110 0 0 {name=l16 sig_type=std_logic lab=xa}
C {lab_pin.sym} 640 -150 0 1 {name=l17 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 590 -170 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_wire.sym} 400 -70 0 0 {name=l19 sig_type=std_logic lab=xb}
C {lab_pin.sym} 520 -70 0 1 {name=l20 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 470 -90 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l22 sig_type=std_logic lab=xb}
C {lab_pin.sym} 800 140 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 810 80 0 0 {name=l24 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 760 0 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -210 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -210 0 1 {name=l28 sig_type=std_logic lab=vss}
T {0.3 mA each, gm near 4 mS,
even fingers for a common centroid} -190 -60 0 0 0.2 0.2 {}
T {matched to M1A} 440 30 0 0 0.2 0.2 {}
T {0.6 mA, 60 n-units} 100 170 0 0 0.2 0.2 {}
T {extra load, two thirds of
M1's current, X near 1.25 V} -10 -240 0 0 0.2 0.2 {}
T {matched to REA} 400 -220 0 0 0.2 0.2 {}
T {about 3.2 kohm sets
12 dB a cell at slow} 560 -220 0 0 0.2 0.2 {}
T {matched to RFA} 380 -150 0 0 0.2 0.2 {}
T {0.5 mA each, lvt and width
keep 0.3 V on the tail at slow} 560 30 0 0 0.2 0.2 {}
T {matched to M2A} 1030 20 0 0 0.2 0.2 {}
T {1.0 mA, 100 n-units} 690 170 0 0 0.2 0.2 {}
T {0.6 mA, output common
mode near 1.55 V} 620 -260 0 0 0.2 0.2 {}
T {matched to RLA} 1000 -220 0 0 0.2 0.2 {}
T {Modified Cherry-Hooper cell. RF ends on fbp and fbn, which the level above ties to outp and outn,
so that a loop-gain probe can sit between them. RE takes two thirds of the input pair's current,
so RF carries little DC and X stays high enough for the second tail.} -200 320 0 0 0.25 0.25 {}
