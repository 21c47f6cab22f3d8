v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -140 -80 0 0 {name=p1 lab=inp}
C {ipin.sym} -140 -40 0 0 {name=p2 lab=inn}
C {opin.sym} 1120 -230 0 0 {name=p3 lab=outp}
C {opin.sym} 1120 -250 0 0 {name=p4 lab=outn}
C {ipin.sym} -140 40 0 0 {name=p5 lab=vbn}
C {iopin.sym} -140 -400 0 1 {name=p6 lab=vdd}
C {iopin.sym} -140 160 0 1 {name=p7 lab=vss}
N -140 -400 100 -400 {lab=vdd}
N 100 -400 300 -400 {lab=vdd}
N 300 -400 700 -400 {lab=vdd}
N 700 -400 900 -400 {lab=vdd}
N -140 160 200 160 {lab=vss}
N 200 160 800 160 {lab=vss}
N 100 -250 100 -400 {lab=vdd}
N 300 -250 300 -400 {lab=vdd}
N 900 -330 900 -400 {lab=vdd}
N 700 -330 700 -400 {lab=vdd}
N 200 40 200 70 {lab=vss}
N 200 70 200 160 {lab=vss}
N 800 0 800 30 {lab=vss}
N 800 30 800 160 {lab=vss}
N 100 -80 180 -80 {lab=vss}
N 180 -80 300 -80 {lab=vss}
N 180 -80 180 -100 {lab=vss}
N 700 -130 780 -130 {lab=vss}
N 780 -130 900 -130 {lab=vss}
N 780 -130 780 -150 {lab=vss}
N 120 -220 200 -220 {lab=vss}
N 200 -220 280 -220 {lab=vss}
N 200 -220 200 -240 {lab=vss}
N 720 -300 800 -300 {lab=vss}
N 800 -300 880 -300 {lab=vss}
N 800 -300 800 -320 {lab=vss}
N -140 -80 60 -80 {lab=inp}
N 100 -190 100 -110 {lab=pn}
N 300 -190 300 -130 {lab=pp}
N 300 -130 300 -110 {lab=pp}
N 100 -50 100 -20 {lab=tail1}
N 100 -20 200 -20 {lab=tail1}
N 200 -20 300 -20 {lab=tail1}
N 300 -50 300 -20 {lab=tail1}
N 200 -20 200 10 {lab=tail1}
N -140 40 160 40 {lab=vbn}
N 300 -130 660 -130 {lab=pp}
N 700 -270 700 -250 {lab=outn}
N 700 -250 700 -160 {lab=outn}
N 900 -270 900 -230 {lab=outp}
N 900 -230 900 -160 {lab=outp}
N 700 -250 1120 -250 {lab=outn}
N 900 -230 1120 -230 {lab=outp}
N 700 -100 700 -70 {lab=tail2}
N 700 -70 800 -70 {lab=tail2}
N 800 -70 900 -70 {lab=tail2}
N 900 -70 900 -100 {lab=tail2}
N 800 -70 800 -30 {lab=tail2}
C {sky130_fd_pr/nfet_01v8.sym} 80 -80 0 0 {name=M1 L=0.35 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {21 um2 gate, 1.2 mV sigma
pair offset, 12 fingers} 70 -50 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -80 0 1 {name=M2 L=0.35 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {21 um2 gate, 1.2 mV sigma
pair offset, 12 fingers} 330 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -220 0 1 {name=R1 W=5.73 L=7.88 model=res_high_po spiceprefix=X mult=2}
T {260 ohm, 0.39 V of drive,
two 5.73 um segments, 90 um2} 90 -390 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -220 0 0 {name=R2 W=5.73 L=7.88 model=res_high_po spiceprefix=X mult=2}
T {260 ohm, 0.39 V of drive,
two 5.73 um segments, 90 um2} 310 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 40 0 0 {name=MT1 L=0.5 W=2 nf=1 mult=150 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {150 n-units, 1.5 mA for
full switching at 3.9 GHz} 210 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -130 0 0 {name=M3 L=0.15 W=90 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switches 6 mA from 0.39 V
of drive, 12 fingers} 670 -190 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -130 0 1 {name=M4 L=0.15 W=90 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switches 6 mA from 0.39 V
of drive, 12 fingers} 930 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=R3 W=5.73 L=5.77 model=res_high_po spiceprefix=X mult=8}
T {50 ohm back termination, eight
5.73 um segments for 4.5 mA} 910 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 1 {name=R4 W=5.73 L=5.77 model=res_high_po spiceprefix=X mult=8}
T {50 ohm back termination, eight
5.73 um segments for 4.5 mA} 690 -390 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MT2 L=0.5 W=2 nf=1 mult=600 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {600 n-units, 6 mA} 810 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -100 1 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -150 1 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -240 1 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -320 1 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -80 0 1 {name=l5 sig_type=std_logic lab=inn}
C {lab_wire.sym} 100 -150 0 0 {name=l7 sig_type=std_logic lab=pn}
C {lab_wire.sym} 160 -20 0 0 {name=l8 sig_type=std_logic lab=tail1}
C {lab_wire.sym} 460 -130 0 0 {name=l9 sig_type=std_logic lab=pp}
C {lab_pin.sym} 940 -130 0 1 {name=l10 sig_type=std_logic lab=pn}
C {lab_wire.sym} 760 -70 0 0 {name=l11 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 760 0 0 0 {name=l12 sig_type=std_logic lab=vbn}
