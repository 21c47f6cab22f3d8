v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=in}
C {iopin.sym} -200 -90 0 1 {name=p2 lab=fb}
C {opin.sym} 560 -90 0 0 {name=p3 lab=out}
C {ipin.sym} -200 -220 0 0 {name=p4 lab=vbp}
C {iopin.sym} -200 -300 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 120 0 1 {name=p6 lab=vss}
N -200 -300 380 -300 {}
N -200 120 200 120 {}
N -200 0 160 0 {}
N 200 30 200 120 {}
N 200 0 210 0 {}
N 210 0 210 60 {}
N 210 60 200 60 {}
N 200 -300 200 -190 {}
N 200 -130 200 -90 {}
N 200 -90 200 -30 {}
N 380 -300 380 -190 {}
N 380 -160 370 -160 {}
N 370 -160 370 -220 {}
N 370 -220 380 -220 {}
N 420 -160 440 -160 {}
N 380 -130 380 -90 {}
N 200 -90 380 -90 {}
N 380 -90 560 -90 {}
N 140 -90 200 -90 {}
N -200 -90 80 -90 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=M1 L=0.15 W=60 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 200 -160 0 0 {name=RD W=1.41 L=7.58 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 110 -90 1 0 {name=RF W=1.41 L=3.78 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 1 {name=MP L=0.5 W=8 nf=1 mult=50 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -160 0 1 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 -160 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 -110 0 0 {name=l9 sig_type=std_logic lab=vss}
T {gm for open-loop gain near 10 at 1.5 mA,
8 fingers to interleave with the dummy's} -190 30 0 0 0.2 0.2 {}
T {1 mA of M1's current,
out near V_GS, 1.01 kohm
in two 1.41 um segments} 30 -240 0 0 0.2 0.2 {}
T {Z_T near 0.5 kohm,
0.5 mA overload, 574 ohm
in two 1.41 um segments} -80 -180 0 0 0.2 0.2 {}
T {0.5 mA helper keeps
M1 on at overload} 460 -200 0 0 0.2 0.2 {}
T {RF ends on its own pin so that a loop-gain probe can sit between fb and in. The level above ties fb to in.} -200 180 0 0 0.25 0.25 {}
