v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -380 -120 0 0 {name=p1 lab=inp}
C {ipin.sym} -380 -80 0 0 {name=p2 lab=inn}
C {opin.sym} 1420 -100 0 0 {name=p3 lab=out}
C {ipin.sym} -380 220 0 0 {name=p4 lab=en}
C {ipin.sym} -380 0 0 0 {name=p5 lab=vbn}
C {iopin.sym} -380 -380 0 1 {name=p6 lab=vdd}
C {iopin.sym} -380 360 0 1 {name=p7 lab=vss}
N -380 -380 140 -380 {lab=vdd}
N 140 -380 380 -380 {lab=vdd}
N 380 -380 640 -380 {lab=vdd}
N 640 -380 860 -380 {lab=vdd}
N 860 -380 1040 -380 {lab=vdd}
N 1040 -380 1240 -380 {lab=vdd}
N -380 360 -220 360 {lab=vss}
N -220 360 -140 360 {lab=vss}
N -140 360 -20 360 {lab=vss}
N -20 360 120 360 {lab=vss}
N 120 360 260 360 {lab=vss}
N 260 360 380 360 {lab=vss}
N 380 360 740 360 {lab=vss}
N 740 360 860 360 {lab=vss}
N 860 360 1100 360 {lab=vss}
N 1100 360 1240 360 {lab=vss}
N -220 160 -220 130 {lab=vdd}
N 140 -280 140 -310 {lab=vdd}
N 380 -280 380 -310 {lab=vdd}
N 640 -280 640 -310 {lab=vdd}
N 860 -200 860 -230 {lab=vdd}
N 1040 -200 1040 -230 {lab=vdd}
N 1240 -200 1240 -230 {lab=vdd}
N 140 -310 140 -380 {lab=vdd}
N 380 -310 380 -380 {lab=vdd}
N 640 -310 640 -380 {lab=vdd}
N 860 -230 860 -380 {lab=vdd}
N 1040 -230 1040 -380 {lab=vdd}
N 1240 -230 1240 -380 {lab=vdd}
N -220 280 -220 310 {lab=vss}
N -220 310 -220 360 {lab=vss}
N -20 220 -20 250 {lab=vss}
N -20 250 -20 360 {lab=vss}
N 260 160 260 190 {lab=vss}
N 260 190 260 360 {lab=vss}
N 860 0 860 30 {lab=vss}
N 860 30 860 360 {lab=vss}
N 1240 -20 1240 10 {lab=vss}
N 1240 10 1240 360 {lab=vss}
N -220 130 -220 100 {lab=vdd}
N -20 100 60 100 {lab=vss}
N 140 -120 240 -120 {lab=vss}
N 240 -120 380 -120 {lab=vss}
N 240 -120 240 -140 {lab=vss}
N -380 220 -300 220 {lab=en}
N -300 220 -260 220 {lab=en}
N -260 160 -260 220 {lab=en}
N -260 220 -260 280 {lab=en}
N -220 190 -220 220 {lab=enb}
N -220 220 -220 250 {lab=enb}
N -220 220 -140 220 {lab=enb}
N -140 220 -60 220 {lab=enb}
N -140 280 -140 360 {lab=vss}
N -300 220 -300 40 {lab=en}
N -300 40 -100 40 {lab=en}
N -100 40 -100 100 {lab=en}
N -100 100 -60 100 {lab=en}
N -380 0 -20 0 {lab=vbn}
N -20 0 -20 70 {lab=vbn}
N -20 130 -20 160 {lab=tgate}
N -20 160 -20 190 {lab=tgate}
N -20 160 120 160 {lab=tgate}
N 120 160 220 160 {lab=tgate}
N 120 220 120 360 {lab=vss}
N -380 -120 100 -120 {lab=inp}
N 180 -280 220 -280 {lab=mirror}
N 220 -280 340 -280 {lab=mirror}
N 220 -280 220 -220 {lab=mirror}
N 220 -220 140 -220 {lab=mirror}
N 140 -250 140 -220 {lab=mirror}
N 140 -220 140 -150 {lab=mirror}
N 140 -220 60 -220 {lab=mirror}
N 380 -250 380 -200 {lab=stage}
N 380 -200 380 -150 {lab=stage}
N 140 -90 140 -60 {lab=tail}
N 140 -60 260 -60 {lab=tail}
N 260 -60 380 -60 {lab=tail}
N 380 -60 380 -90 {lab=tail}
N 260 -60 260 130 {lab=tail}
N 380 -60 380 -20 {lab=tail}
N 380 40 380 360 {lab=vss}
N 380 -200 640 -200 {lab=stage}
N 640 -200 740 -200 {lab=stage}
N 740 -200 820 -200 {lab=stage}
N 640 -250 640 -200 {lab=stage}
N 740 -140 740 360 {lab=vss}
N 860 -170 860 -100 {lab=first}
N 860 -100 860 -30 {lab=first}
N 1040 -170 1040 -100 {lab=first}
N 860 -100 1040 -100 {lab=first}
N 1040 -100 1100 -100 {lab=first}
N 1100 -100 1200 -100 {lab=first}
N 1100 -40 1100 360 {lab=vss}
N 1200 -200 1200 -100 {lab=first}
N 1200 -100 1200 -20 {lab=first}
N 1240 -170 1240 -100 {lab=out}
N 1240 -100 1240 -50 {lab=out}
N 1240 -100 1420 -100 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} -240 160 0 0 {name=MPEN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {enable inverter} -210 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -240 280 0 0 {name=MNEN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enable inverter} -250 300 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 100 0 0 {name=MGN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {passes vbn
to the tails} 10 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 220 0 0 {name=MGOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds both
tails off} 10 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 160 0 0 {name=MT L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two n-units, 20 uA} 270 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -120 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um2, 3.5 mV sigma,
low tail node} 90 -90 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 1 {name=M2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um2, 3.5 mV sigma,
low tail node} 430 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -280 0 1 {name=M3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low Vt keeps M1 saturated
at 1.65 V input, 8 um2} 130 -360 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -280 0 0 {name=M4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low Vt keeps M2 saturated
at 1.65 V input, 8 um2} 390 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -280 0 0 {name=MSOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pulled high while
disabled, no path
through the pair} 650 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -200 0 0 {name=MPA L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low Vt, trips near
VDD - 0.6 V, above
the low stage level} 870 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNA L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {n-unit pull-down, 10 uA} 870 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -200 0 0 {name=MFOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {out low while
disabled} 1050 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -200 0 0 {name=MPB L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives a standard-cell input
and 10 fF of route} 1250 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -20 0 0 {name=MNB L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives a standard-cell input
and 10 fF of route} 1250 10 0 0 0.2 0.2 {}
C {capa.sym} -140 250 0 0 {name=CW1 m=1 value=2f}
T {wire load} -120 270 0 0 0.2 0.2 {}
C {capa.sym} 120 190 0 0 {name=CW2 m=1 value=2f}
T {wire load} 140 210 0 0 0.2 0.2 {}
C {capa.sym} 380 10 0 0 {name=CW3 m=1 value=2f}
T {wire load} 400 30 0 0 0.2 0.2 {}
C {capa.sym} 60 -190 0 0 {name=CW4 m=1 value=2f}
T {wire load} 80 -170 0 0 0.2 0.2 {}
C {capa.sym} 740 -170 0 0 {name=CW5 m=1 value=2f}
T {wire load} 760 -150 0 0 0.2 0.2 {}
C {capa.sym} 1100 -70 0 0 {name=CW6 m=1 value=2f}
T {wire load} 1120 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 100 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 100 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -140 1 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} -180 220 0 0 {name=l4 sig_type=std_logic lab=enb}
C {lab_wire.sym} 60 160 0 0 {name=l5 sig_type=std_logic lab=tgate}
C {lab_pin.sym} 420 -120 0 1 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 60 -160 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 120 -220 0 0 {name=l8 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 220 -60 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_wire.sym} 520 -200 0 0 {name=l10 sig_type=std_logic lab=stage}
C {lab_pin.sym} 600 -280 0 0 {name=l11 sig_type=std_logic lab=en}
C {lab_wire.sym} 960 -100 0 0 {name=l12 sig_type=std_logic lab=first}
C {lab_pin.sym} 1000 -200 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=tgate}
