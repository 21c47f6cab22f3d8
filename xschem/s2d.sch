v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} 600 -60 0 0 {name=p5 lab=outp}
C {opin.sym} 600 -80 0 0 {name=p6 lab=outn}
C {iopin.sym} -200 -240 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 1 {name=p4 lab=vss}
N -200 -240 360 -240 {}
N -200 120 360 120 {}
N -200 0 120 0 {}
N 400 0 420 0 {}
N 160 -240 160 -180 {}
N 160 -120 160 -80 {}
N 160 -80 160 -30 {}
N 360 -240 360 -180 {}
N 360 -120 360 -60 {}
N 360 -60 360 -30 {}
N 160 30 160 120 {}
N 360 30 360 120 {}
N 160 0 170 0 {}
N 170 0 170 60 {}
N 170 60 160 60 {}
N 360 0 350 0 {}
N 350 0 350 60 {}
N 350 60 360 60 {}
N 160 -80 600 -80 {}
N 360 -60 600 -60 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 0 {name=MA L=0.15 W=30 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 1 {name=MB L=0.15 W=30 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 160 -150 0 0 {name=RA W=2.85 L=5.12 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 360 -150 0 1 {name=RB W=2.85 L=5.12 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 420 0 0 1 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 140 -150 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -150 0 1 {name=l9 sig_type=std_logic lab=vss}
T {half the TIA's M1, about 0.9 mA,
eight fingers for a common centroid} -190 -60 0 0 0.2 0.2 {}
T {matched to MA} 420 20 0 0 0.2 0.2 {}
T {0.36 kohm as two segments,
gain near 2.7, common mode near 1.5 V} -130 -190 0 0 0.2 0.2 {}
T {matched to RA} 400 -210 0 0 0.2 0.2 {}
T {The gates sit at the TIAs' own V_GS, so each device's current follows the TIA's and needs no tail.} -200 180 0 0 0.25 0.25 {}
