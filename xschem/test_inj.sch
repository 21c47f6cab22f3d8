v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 2780 680 0 0 {name=p1 lab=out}
C {ipin.sym} 40 140 0 0 {name=p2 lab=en}
C {ipin.sym} 40 500 0 0 {name=p3 lab=pos}
C {ipin.sym} 40 860 0 0 {name=p4 lab=big}
C {ipin.sym} 40 1180 0 0 {name=p5 lab=vbn}
C {ipin.sym} 40 1240 0 0 {name=p6 lab=vbp}
C {iopin.sym} 40 0 0 1 {name=p7 lab=vdd}
C {iopin.sym} 40 1360 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 30 0 0 {name=MPEN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=MNEN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 390 0 0 {name=MPPOS L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 610 0 0 {name=MNPOS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 750 0 0 {name=MPBIG L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 970 0 0 {name=MNBIG L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 30 0 0 {name=MPS5A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 30 0 0 {name=MPS5B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 30 0 0 {name=MPS5C L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 130 0 0 {name=MNS5A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 190 0 0 {name=MNS5B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 250 0 0 {name=MNS5C L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 30 0 0 {name=MPS5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 250 0 0 {name=MNS5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 390 0 0 {name=MPS200A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 390 0 0 {name=MPS200B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 390 0 0 {name=MPS200C L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 490 0 0 {name=MNS200A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 550 0 0 {name=MNS200B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 610 0 0 {name=MNS200C L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 390 0 0 {name=MPS200 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 610 0 0 {name=MNS200 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 750 0 0 {name=MPK5A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 750 0 0 {name=MPK5B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=MPK5C L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 850 0 0 {name=MNK5A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 910 0 0 {name=MNK5B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 970 0 0 {name=MNK5C L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 750 0 0 {name=MPK5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 970 0 0 {name=MNK5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 1110 0 0 {name=MPK200A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 1110 0 0 {name=MPK200B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 1110 0 0 {name=MPK200C L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 1210 0 0 {name=MNK200A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 1270 0 0 {name=MNK200B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 1330 0 0 {name=MNK200C L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1110 0 0 {name=MPK200 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1330 0 0 {name=MNK200 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 200 2 1 {name=MGPN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MGPP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 30 0 0 {name=MGPOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1120 0 0 {name=MGNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1120 2 1 {name=MGNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1330 0 0 {name=MGNOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 30 0 0 {name=MS200 L=0.5 W=8 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1330 0 1 {name=MK10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 750 0 1 {name=MP5D L=0.5 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=MP5OFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 750 0 0 {name=MS5 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 340 0 0 {name=MSW200 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 340 2 1 {name=MSN200 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 340 0 0 {name=MSD200 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 1060 0 0 {name=MSW5 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1060 2 1 {name=MSN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1060 0 0 {name=MSD5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1330 0 0 {name=MK200 L=0.5 W=2 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 30 0 1 {name=MS10 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 610 0 1 {name=MN5D L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 610 0 0 {name=MN5OFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 610 0 0 {name=MK5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1190 0 0 {name=MKW200 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1190 0 0 {name=MKD200 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 470 0 0 {name=MKW5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 470 0 0 {name=MKD5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 240 170 0 0 {name=CW1 m=1 value=2f}
C {capa.sym} 240 530 0 0 {name=CW2 m=1 value=2f}
C {capa.sym} 240 890 0 0 {name=CW3 m=1 value=2f}
C {capa.sym} 1120 110 0 0 {name=CW4 m=1 value=2f}
C {capa.sym} 1380 190 0 0 {name=CW5 m=1 value=2f}
C {capa.sym} 1120 470 0 0 {name=CW6 m=1 value=2f}
C {capa.sym} 1380 550 0 0 {name=CW7 m=1 value=2f}
C {capa.sym} 1120 830 0 0 {name=CW8 m=1 value=2f}
C {capa.sym} 1380 910 0 0 {name=CW9 m=1 value=2f}
C {capa.sym} 1120 1190 0 0 {name=CW10 m=1 value=2f}
C {capa.sym} 1380 1270 0 0 {name=CW11 m=1 value=2f}
C {capa.sym} 1040 190 0 0 {name=CW12 m=1 value=2f}
C {capa.sym} 960 250 0 0 {name=CW13 m=1 value=2f}
C {capa.sym} 1040 550 0 0 {name=CW14 m=1 value=2f}
C {capa.sym} 960 610 0 0 {name=CW15 m=1 value=2f}
C {capa.sym} 1040 910 0 0 {name=CW16 m=1 value=2f}
C {capa.sym} 960 970 0 0 {name=CW17 m=1 value=2f}
C {capa.sym} 1040 1270 0 0 {name=CW18 m=1 value=2f}
C {capa.sym} 960 1330 0 0 {name=CW19 m=1 value=2f}
C {capa.sym} 1740 130 0 0 {name=CW20 m=1 value=2f}
C {capa.sym} 1940 1310 0 0 {name=CW21 m=1 value=2f}
C {capa.sym} 2220 150 0 0 {name=CW22 m=1 value=2f}
C {capa.sym} 1940 850 0 0 {name=CW23 m=1 value=2f}
C {capa.sym} 2220 870 0 0 {name=CW24 m=1 value=2f}
C {capa.sym} 2620 1280 0 0 {name=CW25 m=1 value=2f}
C {capa.sym} 1940 590 0 0 {name=CW26 m=1 value=2f}
C {capa.sym} 2620 560 0 0 {name=CW27 m=1 value=2f}
C {lab_pin.sym} 40 280 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 360 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 640 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 720 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 1000 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 1080 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 140 0 1 {name=l7 sig_type=std_logic lab=enb}
C {lab_pin.sym} 300 500 0 1 {name=l8 sig_type=std_logic lab=posb}
C {lab_pin.sym} 300 860 0 1 {name=l9 sig_type=std_logic lab=bigb}
C {lab_pin.sym} 660 90 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 190 0 0 {name=l11 sig_type=std_logic lab=pos}
C {lab_pin.sym} 380 250 0 0 {name=l12 sig_type=std_logic lab=bigb}
C {lab_wire.sym} 1040 160 0 0 {name=l13 sig_type=std_logic lab=src5_b_s1}
C {lab_wire.sym} 960 220 0 0 {name=l14 sig_type=std_logic lab=src5_b_s2}
C {lab_pin.sym} 1080 40 0 0 {name=l15 sig_type=std_logic lab=src5_b}
C {lab_pin.sym} 1420 160 0 1 {name=l16 sig_type=std_logic lab=src5}
C {lab_pin.sym} 660 450 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 550 0 0 {name=l18 sig_type=std_logic lab=pos}
C {lab_pin.sym} 380 610 0 0 {name=l19 sig_type=std_logic lab=big}
C {lab_wire.sym} 1040 520 0 0 {name=l20 sig_type=std_logic lab=src200_b_s1}
C {lab_wire.sym} 960 580 0 0 {name=l21 sig_type=std_logic lab=src200_b_s2}
C {lab_pin.sym} 1080 400 0 0 {name=l22 sig_type=std_logic lab=src200_b}
C {lab_pin.sym} 1420 520 0 1 {name=l23 sig_type=std_logic lab=src200}
C {lab_pin.sym} 660 810 0 0 {name=l24 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 910 0 0 {name=l25 sig_type=std_logic lab=posb}
C {lab_pin.sym} 380 970 0 0 {name=l26 sig_type=std_logic lab=bigb}
C {lab_wire.sym} 1040 880 0 0 {name=l27 sig_type=std_logic lab=snk5_b_s1}
C {lab_wire.sym} 960 940 0 0 {name=l28 sig_type=std_logic lab=snk5_b_s2}
C {lab_pin.sym} 1080 760 0 0 {name=l29 sig_type=std_logic lab=snk5_b}
C {lab_pin.sym} 1420 880 0 1 {name=l30 sig_type=std_logic lab=snk5}
C {lab_pin.sym} 660 1170 0 0 {name=l31 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 1270 0 0 {name=l32 sig_type=std_logic lab=posb}
C {lab_pin.sym} 380 1330 0 0 {name=l33 sig_type=std_logic lab=big}
C {lab_wire.sym} 1040 1240 0 0 {name=l34 sig_type=std_logic lab=snk200_b_s1}
C {lab_wire.sym} 960 1300 0 0 {name=l35 sig_type=std_logic lab=snk200_b_s2}
C {lab_pin.sym} 1080 1120 0 0 {name=l36 sig_type=std_logic lab=snk200_b}
C {lab_pin.sym} 1420 1240 0 1 {name=l37 sig_type=std_logic lab=snk200}
C {lab_pin.sym} 1780 30 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 1780 610 0 0 {name=l39 sig_type=std_logic lab=enb}
C {lab_wire.sym} 2060 100 0 0 {name=l40 sig_type=std_logic lab=pgate}
C {lab_wire.sym} 2040 560 0 0 {name=l41 sig_type=std_logic lab=ngate5}
C {lab_pin.sym} 1740 160 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 260 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1780 200 0 0 {name=l44 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1960 200 0 0 {name=l45 sig_type=std_logic lab=en}
C {lab_pin.sym} 1830 240 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2010 240 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 180 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2260 280 0 0 {name=l49 sig_type=std_logic lab=src200_d}
C {lab_pin.sym} 2100 340 0 0 {name=l50 sig_type=std_logic lab=src200_b}
C {lab_pin.sym} 2320 340 0 0 {name=l51 sig_type=std_logic lab=src200}
C {lab_pin.sym} 2540 340 0 0 {name=l52 sig_type=std_logic lab=src200}
C {lab_pin.sym} 2150 380 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2370 380 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2590 380 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 370 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2540 530 0 0 {name=l57 sig_type=std_logic lab=snk5_d}
C {lab_pin.sym} 2100 470 0 0 {name=l58 sig_type=std_logic lab=snk5}
C {lab_pin.sym} 2360 470 0 0 {name=l59 sig_type=std_logic lab=snk5_b}
C {lab_pin.sym} 2150 510 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2410 510 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 420 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 750 0 0 {name=l63 sig_type=std_logic lab=en}
C {lab_pin.sym} 1780 1330 0 0 {name=l64 sig_type=std_logic lab=enb}
C {lab_wire.sym} 2060 820 0 0 {name=l65 sig_type=std_logic lab=pgate5}
C {lab_wire.sym} 2040 1280 0 0 {name=l66 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1940 880 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1060 0 0 {name=l68 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1780 1120 0 0 {name=l69 sig_type=std_logic lab=en}
C {lab_pin.sym} 1960 1120 0 0 {name=l70 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1830 1160 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2010 1160 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 900 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2260 1000 0 0 {name=l74 sig_type=std_logic lab=src5_d}
C {lab_pin.sym} 2100 1060 0 0 {name=l75 sig_type=std_logic lab=src5_b}
C {lab_pin.sym} 2320 1060 0 0 {name=l76 sig_type=std_logic lab=src5}
C {lab_pin.sym} 2540 1060 0 0 {name=l77 sig_type=std_logic lab=src5}
C {lab_pin.sym} 2150 1100 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2370 1100 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2590 1100 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 1090 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2540 1250 0 0 {name=l82 sig_type=std_logic lab=snk200_d}
C {lab_pin.sym} 2100 1190 0 0 {name=l83 sig_type=std_logic lab=snk200}
C {lab_pin.sym} 2360 1190 0 0 {name=l84 sig_type=std_logic lab=snk200_b}
C {lab_pin.sym} 2150 1230 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2410 1230 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 1140 0 0 {name=l87 sig_type=std_logic lab=vdd}
N 40 0 120 0 {lab=vdd}
N 120 0 130 0 {lab=vdd}
N 130 0 420 0 {lab=vdd}
N 420 0 430 0 {lab=vdd}
N 430 0 580 0 {lab=vdd}
N 580 0 590 0 {lab=vdd}
N 590 0 740 0 {lab=vdd}
N 740 0 750 0 {lab=vdd}
N 750 0 1260 0 {lab=vdd}
N 1260 0 1270 0 {lab=vdd}
N 1270 0 1650 0 {lab=vdd}
N 1650 0 1660 0 {lab=vdd}
N 1660 0 1820 0 {lab=vdd}
N 1820 0 1830 0 {lab=vdd}
N 1830 0 2140 0 {lab=vdd}
N 2140 0 2150 0 {lab=vdd}
N 2150 0 2680 0 {lab=vdd}
N 40 280 120 280 {lab=vss}
N 120 280 130 280 {lab=vss}
N 130 280 240 280 {lab=vss}
N 240 280 740 280 {lab=vss}
N 740 280 750 280 {lab=vss}
N 750 280 960 280 {lab=vss}
N 960 280 1040 280 {lab=vss}
N 1040 280 1120 280 {lab=vss}
N 1120 280 1260 280 {lab=vss}
N 1260 280 1270 280 {lab=vss}
N 1270 280 1380 280 {lab=vss}
N 1380 280 1440 280 {lab=vss}
N 40 360 120 360 {lab=vdd}
N 120 360 130 360 {lab=vdd}
N 130 360 420 360 {lab=vdd}
N 420 360 430 360 {lab=vdd}
N 430 360 580 360 {lab=vdd}
N 580 360 590 360 {lab=vdd}
N 590 360 740 360 {lab=vdd}
N 740 360 750 360 {lab=vdd}
N 750 360 1260 360 {lab=vdd}
N 1260 360 1270 360 {lab=vdd}
N 1270 360 1440 360 {lab=vdd}
N 40 640 120 640 {lab=vss}
N 120 640 130 640 {lab=vss}
N 130 640 240 640 {lab=vss}
N 240 640 740 640 {lab=vss}
N 740 640 750 640 {lab=vss}
N 750 640 960 640 {lab=vss}
N 960 640 1040 640 {lab=vss}
N 1040 640 1120 640 {lab=vss}
N 1120 640 1260 640 {lab=vss}
N 1260 640 1270 640 {lab=vss}
N 1270 640 1380 640 {lab=vss}
N 1380 640 1650 640 {lab=vss}
N 1650 640 1660 640 {lab=vss}
N 1660 640 1820 640 {lab=vss}
N 1820 640 1830 640 {lab=vss}
N 1830 640 1940 640 {lab=vss}
N 1940 640 2140 640 {lab=vss}
N 2140 640 2150 640 {lab=vss}
N 2150 640 2620 640 {lab=vss}
N 2620 640 2680 640 {lab=vss}
N 40 720 120 720 {lab=vdd}
N 120 720 130 720 {lab=vdd}
N 130 720 420 720 {lab=vdd}
N 420 720 430 720 {lab=vdd}
N 430 720 580 720 {lab=vdd}
N 580 720 590 720 {lab=vdd}
N 590 720 740 720 {lab=vdd}
N 740 720 750 720 {lab=vdd}
N 750 720 1260 720 {lab=vdd}
N 1260 720 1270 720 {lab=vdd}
N 1270 720 1650 720 {lab=vdd}
N 1650 720 1660 720 {lab=vdd}
N 1660 720 1820 720 {lab=vdd}
N 1820 720 1830 720 {lab=vdd}
N 1830 720 2140 720 {lab=vdd}
N 2140 720 2150 720 {lab=vdd}
N 2150 720 2680 720 {lab=vdd}
N 40 1000 120 1000 {lab=vss}
N 120 1000 130 1000 {lab=vss}
N 130 1000 240 1000 {lab=vss}
N 240 1000 740 1000 {lab=vss}
N 740 1000 750 1000 {lab=vss}
N 750 1000 960 1000 {lab=vss}
N 960 1000 1040 1000 {lab=vss}
N 1040 1000 1120 1000 {lab=vss}
N 1120 1000 1260 1000 {lab=vss}
N 1260 1000 1270 1000 {lab=vss}
N 1270 1000 1380 1000 {lab=vss}
N 1380 1000 1440 1000 {lab=vss}
N 40 1080 420 1080 {lab=vdd}
N 420 1080 430 1080 {lab=vdd}
N 430 1080 580 1080 {lab=vdd}
N 580 1080 590 1080 {lab=vdd}
N 590 1080 740 1080 {lab=vdd}
N 740 1080 750 1080 {lab=vdd}
N 750 1080 1260 1080 {lab=vdd}
N 1260 1080 1270 1080 {lab=vdd}
N 1270 1080 1440 1080 {lab=vdd}
N 40 1360 740 1360 {lab=vss}
N 740 1360 750 1360 {lab=vss}
N 750 1360 960 1360 {lab=vss}
N 960 1360 1040 1360 {lab=vss}
N 1040 1360 1120 1360 {lab=vss}
N 1120 1360 1260 1360 {lab=vss}
N 1260 1360 1270 1360 {lab=vss}
N 1270 1360 1380 1360 {lab=vss}
N 1380 1360 1650 1360 {lab=vss}
N 1650 1360 1660 1360 {lab=vss}
N 1660 1360 1820 1360 {lab=vss}
N 1820 1360 1830 1360 {lab=vss}
N 1830 1360 1940 1360 {lab=vss}
N 1940 1360 2140 1360 {lab=vss}
N 2140 1360 2150 1360 {lab=vss}
N 2150 1360 2620 1360 {lab=vss}
N 2620 1360 2680 1360 {lab=vss}
N 120 30 130 30 {lab=vdd}
N 130 30 130 0 {lab=vdd}
N 120 250 130 250 {lab=vss}
N 130 250 130 280 {lab=vss}
N 80 30 60 30 {lab=en}
N 60 30 60 140 {lab=en}
N 60 140 60 250 {lab=en}
N 60 250 80 250 {lab=en}
N 40 140 60 140 {lab=en}
N 120 60 120 140 {lab=enb}
N 120 140 120 220 {lab=enb}
N 120 140 240 140 {lab=enb}
N 240 140 300 140 {lab=enb}
N 240 200 240 280 {lab=vss}
N 120 390 130 390 {lab=vdd}
N 130 390 130 360 {lab=vdd}
N 120 610 130 610 {lab=vss}
N 130 610 130 640 {lab=vss}
N 80 390 60 390 {lab=pos}
N 60 390 60 500 {lab=pos}
N 60 500 60 610 {lab=pos}
N 60 610 80 610 {lab=pos}
N 40 500 60 500 {lab=pos}
N 120 420 120 500 {lab=posb}
N 120 500 120 580 {lab=posb}
N 120 500 240 500 {lab=posb}
N 240 500 300 500 {lab=posb}
N 240 560 240 640 {lab=vss}
N 120 750 130 750 {lab=vdd}
N 130 750 130 720 {lab=vdd}
N 120 970 130 970 {lab=vss}
N 130 970 130 1000 {lab=vss}
N 80 750 60 750 {lab=big}
N 60 750 60 860 {lab=big}
N 60 860 60 970 {lab=big}
N 60 970 80 970 {lab=big}
N 40 860 60 860 {lab=big}
N 120 780 120 860 {lab=bigb}
N 120 860 120 940 {lab=bigb}
N 120 860 240 860 {lab=bigb}
N 240 860 300 860 {lab=bigb}
N 240 920 240 1000 {lab=vss}
N 420 30 430 30 {lab=vdd}
N 430 30 430 0 {lab=vdd}
N 580 30 590 30 {lab=vdd}
N 590 30 590 0 {lab=vdd}
N 740 30 750 30 {lab=vdd}
N 750 30 750 0 {lab=vdd}
N 420 60 580 60 {lab=src5_b}
N 580 60 740 60 {lab=src5_b}
N 740 60 740 80 {lab=src5_b}
N 740 80 740 100 {lab=src5_b}
N 740 130 750 130 {lab=vss}
N 740 190 750 190 {lab=vss}
N 740 250 750 250 {lab=vss}
N 750 130 750 190 {lab=vss}
N 750 190 750 250 {lab=vss}
N 750 250 750 280 {lab=vss}
N 700 30 700 90 {lab=en}
N 700 90 660 90 {lab=en}
N 660 90 660 130 {lab=en}
N 660 130 700 130 {lab=en}
N 540 30 540 190 {lab=pos}
N 540 190 700 190 {lab=pos}
N 380 30 380 250 {lab=bigb}
N 380 250 700 250 {lab=bigb}
N 740 160 1040 160 {lab=src5_b_s1}
N 1040 220 1040 280 {lab=vss}
N 740 220 960 220 {lab=src5_b_s2}
N 740 80 1080 80 {lab=src5_b}
N 1080 80 1120 80 {lab=src5_b}
N 1120 80 1200 80 {lab=src5_b}
N 1120 140 1120 280 {lab=vss}
N 1080 80 1080 40 {lab=src5_b}
N 1260 30 1270 30 {lab=vdd}
N 1270 30 1270 0 {lab=vdd}
N 1260 250 1270 250 {lab=vss}
N 1270 250 1270 280 {lab=vss}
N 1220 30 1200 30 {lab=src5_b}
N 1200 30 1200 80 {lab=src5_b}
N 1200 80 1200 250 {lab=src5_b}
N 1200 250 1220 250 {lab=src5_b}
N 1260 60 1260 160 {lab=src5}
N 1260 160 1260 220 {lab=src5}
N 1260 160 1380 160 {lab=src5}
N 1380 160 1420 160 {lab=src5}
N 1380 220 1380 280 {lab=vss}
N 420 390 430 390 {lab=vdd}
N 430 390 430 360 {lab=vdd}
N 580 390 590 390 {lab=vdd}
N 590 390 590 360 {lab=vdd}
N 740 390 750 390 {lab=vdd}
N 750 390 750 360 {lab=vdd}
N 420 420 580 420 {lab=src200_b}
N 580 420 740 420 {lab=src200_b}
N 740 420 740 440 {lab=src200_b}
N 740 440 740 460 {lab=src200_b}
N 740 490 750 490 {lab=vss}
N 740 550 750 550 {lab=vss}
N 740 610 750 610 {lab=vss}
N 750 490 750 550 {lab=vss}
N 750 550 750 610 {lab=vss}
N 750 610 750 640 {lab=vss}
N 700 390 700 450 {lab=en}
N 700 450 660 450 {lab=en}
N 660 450 660 490 {lab=en}
N 660 490 700 490 {lab=en}
N 540 390 540 550 {lab=pos}
N 540 550 700 550 {lab=pos}
N 380 390 380 610 {lab=big}
N 380 610 700 610 {lab=big}
N 740 520 1040 520 {lab=src200_b_s1}
N 1040 580 1040 640 {lab=vss}
N 740 580 960 580 {lab=src200_b_s2}
N 740 440 1080 440 {lab=src200_b}
N 1080 440 1120 440 {lab=src200_b}
N 1120 440 1200 440 {lab=src200_b}
N 1120 500 1120 640 {lab=vss}
N 1080 440 1080 400 {lab=src200_b}
N 1260 390 1270 390 {lab=vdd}
N 1270 390 1270 360 {lab=vdd}
N 1260 610 1270 610 {lab=vss}
N 1270 610 1270 640 {lab=vss}
N 1220 390 1200 390 {lab=src200_b}
N 1200 390 1200 440 {lab=src200_b}
N 1200 440 1200 610 {lab=src200_b}
N 1200 610 1220 610 {lab=src200_b}
N 1260 420 1260 520 {lab=src200}
N 1260 520 1260 580 {lab=src200}
N 1260 520 1380 520 {lab=src200}
N 1380 520 1420 520 {lab=src200}
N 1380 580 1380 640 {lab=vss}
N 420 750 430 750 {lab=vdd}
N 430 750 430 720 {lab=vdd}
N 580 750 590 750 {lab=vdd}
N 590 750 590 720 {lab=vdd}
N 740 750 750 750 {lab=vdd}
N 750 750 750 720 {lab=vdd}
N 420 780 580 780 {lab=snk5_b}
N 580 780 740 780 {lab=snk5_b}
N 740 780 740 800 {lab=snk5_b}
N 740 800 740 820 {lab=snk5_b}
N 740 850 750 850 {lab=vss}
N 740 910 750 910 {lab=vss}
N 740 970 750 970 {lab=vss}
N 750 850 750 910 {lab=vss}
N 750 910 750 970 {lab=vss}
N 750 970 750 1000 {lab=vss}
N 700 750 700 810 {lab=en}
N 700 810 660 810 {lab=en}
N 660 810 660 850 {lab=en}
N 660 850 700 850 {lab=en}
N 540 750 540 910 {lab=posb}
N 540 910 700 910 {lab=posb}
N 380 750 380 970 {lab=bigb}
N 380 970 700 970 {lab=bigb}
N 740 880 1040 880 {lab=snk5_b_s1}
N 1040 940 1040 1000 {lab=vss}
N 740 940 960 940 {lab=snk5_b_s2}
N 740 800 1080 800 {lab=snk5_b}
N 1080 800 1120 800 {lab=snk5_b}
N 1120 800 1200 800 {lab=snk5_b}
N 1120 860 1120 1000 {lab=vss}
N 1080 800 1080 760 {lab=snk5_b}
N 1260 750 1270 750 {lab=vdd}
N 1270 750 1270 720 {lab=vdd}
N 1260 970 1270 970 {lab=vss}
N 1270 970 1270 1000 {lab=vss}
N 1220 750 1200 750 {lab=snk5_b}
N 1200 750 1200 800 {lab=snk5_b}
N 1200 800 1200 970 {lab=snk5_b}
N 1200 970 1220 970 {lab=snk5_b}
N 1260 780 1260 880 {lab=snk5}
N 1260 880 1260 940 {lab=snk5}
N 1260 880 1380 880 {lab=snk5}
N 1380 880 1420 880 {lab=snk5}
N 1380 940 1380 1000 {lab=vss}
N 420 1110 430 1110 {lab=vdd}
N 430 1110 430 1080 {lab=vdd}
N 580 1110 590 1110 {lab=vdd}
N 590 1110 590 1080 {lab=vdd}
N 740 1110 750 1110 {lab=vdd}
N 750 1110 750 1080 {lab=vdd}
N 420 1140 580 1140 {lab=snk200_b}
N 580 1140 740 1140 {lab=snk200_b}
N 740 1140 740 1160 {lab=snk200_b}
N 740 1160 740 1180 {lab=snk200_b}
N 740 1210 750 1210 {lab=vss}
N 740 1270 750 1270 {lab=vss}
N 740 1330 750 1330 {lab=vss}
N 750 1210 750 1270 {lab=vss}
N 750 1270 750 1330 {lab=vss}
N 750 1330 750 1360 {lab=vss}
N 700 1110 700 1170 {lab=en}
N 700 1170 660 1170 {lab=en}
N 660 1170 660 1210 {lab=en}
N 660 1210 700 1210 {lab=en}
N 540 1110 540 1270 {lab=posb}
N 540 1270 700 1270 {lab=posb}
N 380 1110 380 1330 {lab=big}
N 380 1330 700 1330 {lab=big}
N 740 1240 1040 1240 {lab=snk200_b_s1}
N 1040 1300 1040 1360 {lab=vss}
N 740 1300 960 1300 {lab=snk200_b_s2}
N 740 1160 1080 1160 {lab=snk200_b}
N 1080 1160 1120 1160 {lab=snk200_b}
N 1120 1160 1200 1160 {lab=snk200_b}
N 1120 1220 1120 1360 {lab=vss}
N 1080 1160 1080 1120 {lab=snk200_b}
N 1260 1110 1270 1110 {lab=vdd}
N 1270 1110 1270 1080 {lab=vdd}
N 1260 1330 1270 1330 {lab=vss}
N 1270 1330 1270 1360 {lab=vss}
N 1220 1110 1200 1110 {lab=snk200_b}
N 1200 1110 1200 1160 {lab=snk200_b}
N 1200 1160 1200 1330 {lab=snk200_b}
N 1200 1330 1220 1330 {lab=snk200_b}
N 1260 1140 1260 1240 {lab=snk200}
N 1260 1240 1260 1300 {lab=snk200}
N 1260 1240 1380 1240 {lab=snk200}
N 1380 1240 1420 1240 {lab=snk200}
N 1380 1300 1380 1360 {lab=vss}
N 1660 30 1650 30 {lab=vdd}
N 1650 30 1650 0 {lab=vdd}
N 1660 610 1650 610 {lab=vss}
N 1650 610 1650 640 {lab=vss}
N 1660 60 1660 560 {lab=ngate5}
N 1660 560 1660 580 {lab=ngate5}
N 1660 560 1720 560 {lab=ngate5}
N 1700 30 1700 100 {lab=pgate}
N 1700 610 1720 610 {lab=ngate5}
N 1720 610 1720 560 {lab=ngate5}
N 1820 30 1830 30 {lab=vdd}
N 1830 30 1830 0 {lab=vdd}
N 1820 60 1820 100 {lab=pgate}
N 1820 610 1830 610 {lab=vss}
N 1830 610 1830 640 {lab=vss}
N 1820 580 1820 560 {lab=ngate5}
N 1700 100 1740 100 {lab=pgate}
N 1740 100 1820 100 {lab=pgate}
N 1820 100 1910 100 {lab=pgate}
N 1910 100 2060 100 {lab=pgate}
N 2060 100 2100 100 {lab=pgate}
N 1720 560 1820 560 {lab=ngate5}
N 1820 560 1940 560 {lab=ngate5}
N 1940 560 2040 560 {lab=ngate5}
N 2040 560 2080 560 {lab=ngate5}
N 1940 620 1940 640 {lab=vss}
N 1820 170 1820 140 {lab=pgate}
N 1820 140 1910 140 {lab=pgate}
N 1910 140 2000 140 {lab=pgate}
N 2000 140 2000 170 {lab=pgate}
N 1910 140 1910 100 {lab=pgate}
N 2000 230 2000 260 {lab=vbp}
N 2000 260 1820 260 {lab=vbp}
N 1820 260 1820 230 {lab=vbp}
N 1820 260 1720 260 {lab=vbp}
N 1820 200 1830 200 {lab=vdd}
N 1830 200 1830 240 {lab=vdd}
N 2000 200 2010 200 {lab=vss}
N 2010 200 2010 240 {lab=vss}
N 2140 30 2150 30 {lab=vdd}
N 2150 30 2150 0 {lab=vdd}
N 2100 30 2100 100 {lab=pgate}
N 2140 610 2150 610 {lab=vss}
N 2150 610 2150 640 {lab=vss}
N 2100 610 2080 610 {lab=ngate5}
N 2080 610 2080 560 {lab=ngate5}
N 2140 60 2140 120 {lab=src200_d}
N 2140 120 2140 280 {lab=src200_d}
N 2140 280 2140 310 {lab=src200_d}
N 2140 280 2260 280 {lab=src200_d}
N 2260 280 2360 280 {lab=src200_d}
N 2360 280 2580 280 {lab=src200_d}
N 2580 280 2580 310 {lab=src200_d}
N 2360 280 2360 310 {lab=src200_d}
N 2140 120 2220 120 {lab=src200_d}
N 2140 370 2140 400 {lab=out}
N 2140 400 2360 400 {lab=out}
N 2360 400 2740 400 {lab=out}
N 2360 370 2360 400 {lab=out}
N 2140 340 2150 340 {lab=vdd}
N 2150 340 2150 380 {lab=vdd}
N 2360 340 2370 340 {lab=vss}
N 2370 340 2370 380 {lab=vss}
N 2580 340 2590 340 {lab=vdd}
N 2590 340 2590 380 {lab=vdd}
N 2140 400 2140 440 {lab=out}
N 2140 500 2140 530 {lab=snk5_d}
N 2140 530 2140 580 {lab=snk5_d}
N 2140 530 2400 530 {lab=snk5_d}
N 2400 530 2540 530 {lab=snk5_d}
N 2540 530 2620 530 {lab=snk5_d}
N 2400 500 2400 530 {lab=snk5_d}
N 2620 590 2620 640 {lab=vss}
N 2140 470 2150 470 {lab=vss}
N 2150 470 2150 510 {lab=vss}
N 2400 470 2410 470 {lab=vss}
N 2410 470 2410 510 {lab=vss}
N 2400 440 2400 420 {lab=vdd}
N 1660 750 1650 750 {lab=vdd}
N 1650 750 1650 720 {lab=vdd}
N 1660 1330 1650 1330 {lab=vss}
N 1650 1330 1650 1360 {lab=vss}
N 1660 780 1660 820 {lab=pgate5}
N 1660 820 1660 1300 {lab=pgate5}
N 1660 820 1700 820 {lab=pgate5}
N 1700 750 1700 820 {lab=pgate5}
N 1700 1330 1720 1330 {lab=ngate}
N 1720 1330 1720 1280 {lab=ngate}
N 1820 750 1830 750 {lab=vdd}
N 1830 750 1830 720 {lab=vdd}
N 1820 780 1820 820 {lab=pgate5}
N 1820 1330 1830 1330 {lab=vss}
N 1830 1330 1830 1360 {lab=vss}
N 1820 1300 1820 1280 {lab=ngate}
N 1700 820 1820 820 {lab=pgate5}
N 1820 820 1940 820 {lab=pgate5}
N 1940 820 2060 820 {lab=pgate5}
N 2060 820 2100 820 {lab=pgate5}
N 1720 1280 1820 1280 {lab=ngate}
N 1820 1280 1910 1280 {lab=ngate}
N 1910 1280 1940 1280 {lab=ngate}
N 1940 1280 2040 1280 {lab=ngate}
N 2040 1280 2080 1280 {lab=ngate}
N 1940 1340 1940 1360 {lab=vss}
N 2000 1090 2000 1060 {lab=vbn}
N 2000 1060 1820 1060 {lab=vbn}
N 1820 1060 1820 1090 {lab=vbn}
N 1820 1060 1720 1060 {lab=vbn}
N 1820 1150 1820 1180 {lab=ngate}
N 1820 1180 1910 1180 {lab=ngate}
N 1910 1180 2000 1180 {lab=ngate}
N 2000 1180 2000 1150 {lab=ngate}
N 1910 1180 1910 1280 {lab=ngate}
N 1820 1120 1830 1120 {lab=vss}
N 1830 1120 1830 1160 {lab=vss}
N 2000 1120 2010 1120 {lab=vdd}
N 2010 1120 2010 1160 {lab=vdd}
N 2140 750 2150 750 {lab=vdd}
N 2150 750 2150 720 {lab=vdd}
N 2100 750 2100 820 {lab=pgate5}
N 2140 1330 2150 1330 {lab=vss}
N 2150 1330 2150 1360 {lab=vss}
N 2100 1330 2080 1330 {lab=ngate}
N 2080 1330 2080 1280 {lab=ngate}
N 2140 780 2140 840 {lab=src5_d}
N 2140 840 2140 1000 {lab=src5_d}
N 2140 1000 2140 1030 {lab=src5_d}
N 2140 1000 2260 1000 {lab=src5_d}
N 2260 1000 2360 1000 {lab=src5_d}
N 2360 1000 2580 1000 {lab=src5_d}
N 2580 1000 2580 1030 {lab=src5_d}
N 2360 1000 2360 1030 {lab=src5_d}
N 2140 840 2220 840 {lab=src5_d}
N 2140 1090 2140 1120 {lab=out}
N 2140 1120 2360 1120 {lab=out}
N 2360 1120 2740 1120 {lab=out}
N 2360 1090 2360 1120 {lab=out}
N 2140 1060 2150 1060 {lab=vdd}
N 2150 1060 2150 1100 {lab=vdd}
N 2360 1060 2370 1060 {lab=vss}
N 2370 1060 2370 1100 {lab=vss}
N 2580 1060 2590 1060 {lab=vdd}
N 2590 1060 2590 1100 {lab=vdd}
N 2140 1120 2140 1160 {lab=out}
N 2140 1220 2140 1250 {lab=snk200_d}
N 2140 1250 2140 1300 {lab=snk200_d}
N 2140 1250 2400 1250 {lab=snk200_d}
N 2400 1250 2540 1250 {lab=snk200_d}
N 2540 1250 2620 1250 {lab=snk200_d}
N 2400 1220 2400 1250 {lab=snk200_d}
N 2620 1310 2620 1360 {lab=vss}
N 2140 1190 2150 1190 {lab=vss}
N 2150 1190 2150 1230 {lab=vss}
N 2400 1190 2410 1190 {lab=vss}
N 2410 1190 2410 1230 {lab=vss}
N 2400 1160 2400 1140 {lab=vdd}
N 2740 400 2740 680 {lab=out}
N 2740 680 2740 1120 {lab=out}
N 2740 680 2780 680 {lab=out}
T {enable inverter} 80 -20 0 0 0.2 0.2 {}
T {enable inverter} 80 290 0 0 0.2 0.2 {}
T {wire load} 255 188 0 0 0.2 0.2 {}
T {polarity inverter} 80 340 0 0 0.2 0.2 {}
T {polarity inverter} 80 650 0 0 0.2 0.2 {}
T {wire load} 255 548 0 0 0.2 0.2 {}
T {range inverter} 80 700 0 0 0.2 0.2 {}
T {range inverter} 80 1010 0 0 0.2 0.2 {}
T {wire load} 255 908 0 0 0.2 0.2 {}
T {select decode,
static only} 380 -30 0 0 0.2 0.2 {}
T {select decode,
static only} 540 -30 0 0 0.2 0.2 {}
T {select decode,
static only} 700 -30 0 0 0.2 0.2 {}
T {select decode,
static only} 860 110 0 0 0.2 0.2 {}
T {select decode,
static only} 860 170 0 0 0.2 0.2 {}
T {select decode,
static only} 700 290 0 0 0.2 0.2 {}
T {select buffer} 1220 -20 0 0 0.2 0.2 {}
T {select buffer} 1220 290 0 0 0.2 0.2 {}
T {wire load} 1135 128 0 0 0.2 0.2 {}
T {wire load} 1395 208 0 0 0.2 0.2 {}
T {wire load} 1055 208 0 0 0.2 0.2 {}
T {wire load} 975 268 0 0 0.2 0.2 {}
T {select decode,
static only} 380 330 0 0 0.2 0.2 {}
T {select decode,
static only} 540 330 0 0 0.2 0.2 {}
T {select decode,
static only} 700 330 0 0 0.2 0.2 {}
T {select decode,
static only} 860 470 0 0 0.2 0.2 {}
T {select decode,
static only} 860 530 0 0 0.2 0.2 {}
T {select decode,
static only} 700 650 0 0 0.2 0.2 {}
T {select buffer} 1220 340 0 0 0.2 0.2 {}
T {select buffer} 1220 650 0 0 0.2 0.2 {}
T {wire load} 1135 488 0 0 0.2 0.2 {}
T {wire load} 1395 568 0 0 0.2 0.2 {}
T {wire load} 1055 568 0 0 0.2 0.2 {}
T {wire load} 975 628 0 0 0.2 0.2 {}
T {select decode,
static only} 380 690 0 0 0.2 0.2 {}
T {select decode,
static only} 540 690 0 0 0.2 0.2 {}
T {select decode,
static only} 700 690 0 0 0.2 0.2 {}
T {select decode,
static only} 860 830 0 0 0.2 0.2 {}
T {select decode,
static only} 860 890 0 0 0.2 0.2 {}
T {select decode,
static only} 700 1010 0 0 0.2 0.2 {}
T {select buffer} 1220 700 0 0 0.2 0.2 {}
T {select buffer} 1220 1010 0 0 0.2 0.2 {}
T {wire load} 1135 848 0 0 0.2 0.2 {}
T {wire load} 1395 928 0 0 0.2 0.2 {}
T {wire load} 1055 928 0 0 0.2 0.2 {}
T {wire load} 975 988 0 0 0.2 0.2 {}
T {select decode,
static only} 380 1050 0 0 0.2 0.2 {}
T {select decode,
static only} 540 1050 0 0 0.2 0.2 {}
T {select decode,
static only} 700 1050 0 0 0.2 0.2 {}
T {select decode,
static only} 860 1190 0 0 0.2 0.2 {}
T {select decode,
static only} 860 1250 0 0 0.2 0.2 {}
T {select decode,
static only} 700 1370 0 0 0.2 0.2 {}
T {select buffer} 1220 1060 0 0 0.2 0.2 {}
T {select buffer} 1220 1370 0 0 0.2 0.2 {}
T {wire load} 1135 1208 0 0 0.2 0.2 {}
T {wire load} 1395 1288 0 0 0.2 0.2 {}
T {wire load} 1055 1288 0 0 0.2 0.2 {}
T {wire load} 975 1348 0 0 0.2 0.2 {}
T {p-unit, 10 uA into
the half-ratio diode} 1540 -30 0 0 0.2 0.2 {}
T {two n-units as diode, 5 uA each} 1540 650 0 0 0.2 0.2 {}
T {holds the
sources off} 1760 -30 0 0 0.2 0.2 {}
T {holds the 5 uA sink off} 1760 650 0 0 0.2 0.2 {}
T {wire load} 1755 148 0 0 0.2 0.2 {}
T {wire load} 1955 608 0 0 0.2 0.2 {}
T {speeds the gate
line down from VDD} 1790 270 0 0 0.2 0.2 {}
T {passes vbp down to
0.5 V at slow_cold} 1970 270 0 0 0.2 0.2 {}
T {20 p-units, 200 uA} 2100 -30 0 0 0.2 0.2 {}
T {one n-unit on the half-ratio diode, 5 uA} 2100 650 0 0 0.2 0.2 {}
T {wire load} 2235 168 0 0 0.2 0.2 {}
T {low Vt, 200 uA at under
0.15 V with IN at 1.0 V} 2150 230 0 0 0.2 0.2 {}
T {passes 200 uA with
IN down to 0.5 V} 2370 230 0 0 0.2 0.2 {}
T {dump, keeps the
mirror running} 2590 230 0 0 0.2 0.2 {}
T {wire load} 2635 578 0 0 0.2 0.2 {}
T {5 uA, least leakage at out} 2150 540 0 0 0.2 0.2 {}
T {dump, keeps the mirror running} 2410 540 0 0 0.2 0.2 {}
T {n-unit, 10 uA into
the half-ratio diode} 1540 1370 0 0 0.2 0.2 {}
T {two p-units as diode, 5 uA each} 1540 700 0 0 0.2 0.2 {}
T {holds the 5 uA source off} 1760 700 0 0 0.2 0.2 {}
T {holds the sinks off} 1760 1370 0 0 0.2 0.2 {}
T {wire load} 1955 868 0 0 0.2 0.2 {}
T {wire load} 1955 1328 0 0 0.2 0.2 {}
T {passes vbn} 1790 1020 0 0 0.2 0.2 {}
T {completes the vbn
transmission gate} 1970 1020 0 0 0.2 0.2 {}
T {one p-unit on the half-ratio diode, 5 uA} 2100 700 0 0 0.2 0.2 {}
T {20 n-units, 200 uA} 2100 1370 0 0 0.2 0.2 {}
T {wire load} 2235 888 0 0 0.2 0.2 {}
T {low Vt, 5 uA at under
0.1 V with IN at 1.0 V} 2150 950 0 0 0.2 0.2 {}
T {passes 5 uA with
IN down to 0.5 V} 2370 950 0 0 0.2 0.2 {}
T {dump, keeps the
mirror running} 2590 950 0 0 0.2 0.2 {}
T {wire load} 2635 1298 0 0 0.2 0.2 {}
T {under 80 mV at 200 uA with IN at 0.5 V} 2150 1260 0 0 0.2 0.2 {}
T {dump, keeps the mirror running} 2410 1260 0 0 0.2 0.2 {}
