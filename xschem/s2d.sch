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
C {iopin.sym} -300 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MA L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {half of the TIA M1, about 0.75 mA} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MB L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matched to MA} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=RA W=4 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 30 0 0 {name=l10 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {0.33 kohm, gain near 3, common mode near 1.55 V} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 0 0 0 {name=RB W=4 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 30 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {matched to RA} 1100 50 0 0 0.2 0.2 {}
T {The gates sit at the TIAs' own V_GS, so each device runs at half the TIA's current density and needs no tail.} -300 240 0 0 0.25 0.25 {}
