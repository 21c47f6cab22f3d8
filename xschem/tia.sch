v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=in}
C {iopin.sym} -300 30 0 0 {name=p2 lab=fb}
C {opin.sym} -300 60 0 0 {name=p3 lab=out}
C {ipin.sym} -300 90 0 0 {name=p4 lab=vbp}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {gm for open-loop gain near 10 at 1.5 mA} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RD W=2 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {1 mA of M1's current, out near V_GS} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=RF W=2 L=2.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l8 sig_type=std_logic lab=out}
C {lab_pin.sym} 840 30 0 0 {name=l9 sig_type=std_logic lab=fb}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {Z_T near 0.5 kohm, 0.5 mA overload} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=MP L=0.5 W=8 nf=1 mult=50 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 1140 0 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {0.5 mA helper keeps M1 on at overload} 1100 50 0 0 0.2 0.2 {}
T {RF ends on its own pin so that a loop-gain probe can sit between fb and in. The level above ties fb to in.} -300 240 0 0 0.25 0.25 {}
