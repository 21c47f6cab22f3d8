v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 30 0 0 {name=p2 lab=inn}
C {opin.sym} -300 60 0 0 {name=p3 lab=out}
C {ipin.sym} -300 90 0 0 {name=p4 lab=en}
C {ipin.sym} -300 120 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPEN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNEN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {enable inverter} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MGN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=tgate}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {passes vbn to the tails} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=MGOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 sig_type=std_logic lab=tgate}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {holds both tails off} 1100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=MT L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=tgate}
C {lab_pin.sym} 1500 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {two n-units, 20 uA} 1420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {2 um2, 3.5 mV sigma, low tail node} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=M2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l25 sig_type=std_logic lab=stage}
C {lab_pin.sym} 180 240 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 270 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 240 0 0 {name=l28 sig_type=std_logic lab=vss}
T {2 um2, 3.5 mV sigma, low tail node} 140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 240 0 0 {name=M3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l29 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 500 240 0 0 {name=l30 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 540 210 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 240 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {low Vt keeps M1 saturated at 1.65 V input, 8 um2} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 240 0 0 {name=M4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l33 sig_type=std_logic lab=stage}
C {lab_pin.sym} 820 240 0 0 {name=l34 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 860 210 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 240 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {low Vt keeps M2 saturated at 1.65 V input, 8 um2} 780 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 240 0 0 {name=MSOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 270 0 0 {name=l37 sig_type=std_logic lab=stage}
C {lab_pin.sym} 1140 240 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 1180 210 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {pulled high while disabled, no path through the pair} 1100 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 240 0 0 {name=MPA L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l41 sig_type=std_logic lab=first}
C {lab_pin.sym} 1460 240 0 0 {name=l42 sig_type=std_logic lab=stage}
C {lab_pin.sym} 1500 210 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 240 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {low Vt, trips near VDD - 0.6 V, above the low stage level} 1420 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=MNA L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 210 0 0 {name=l45 sig_type=std_logic lab=first}
C {lab_pin.sym} 1780 240 0 0 {name=l46 sig_type=std_logic lab=tgate}
C {lab_pin.sym} 1820 270 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 240 0 0 {name=l48 sig_type=std_logic lab=vss}
T {n-unit pull-down, 10 uA} 1740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MFOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l49 sig_type=std_logic lab=first}
C {lab_pin.sym} 180 480 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 450 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 480 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {out low while disabled} 140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=MPB L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 510 0 0 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 480 0 0 {name=l54 sig_type=std_logic lab=first}
C {lab_pin.sym} 540 450 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 480 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {drives a standard-cell input and 10 fF of route} 460 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=MNB L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 450 0 0 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 480 0 0 {name=l58 sig_type=std_logic lab=first}
C {lab_pin.sym} 860 510 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 480 0 0 {name=l60 sig_type=std_logic lab=vss}
T {drives a standard-cell input and 10 fF of route} 780 530 0 0 0.2 0.2 {}
C {capa.sym} 1160 480 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 1160 450 0 0 {name=l61 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1160 510 0 0 {name=l62 sig_type=std_logic lab=vss}
T {wire load} 1100 530 0 0 0.2 0.2 {}
C {capa.sym} 1480 480 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 1480 450 0 0 {name=l63 sig_type=std_logic lab=tgate}
C {lab_pin.sym} 1480 510 0 0 {name=l64 sig_type=std_logic lab=vss}
T {wire load} 1420 530 0 0 0.2 0.2 {}
C {capa.sym} 1800 480 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 1800 450 0 0 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1800 510 0 0 {name=l66 sig_type=std_logic lab=vss}
T {wire load} 1740 530 0 0 0.2 0.2 {}
C {capa.sym} 200 720 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 200 690 0 0 {name=l67 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 200 750 0 0 {name=l68 sig_type=std_logic lab=vss}
T {wire load} 140 770 0 0 0.2 0.2 {}
C {capa.sym} 520 720 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 520 690 0 0 {name=l69 sig_type=std_logic lab=stage}
C {lab_pin.sym} 520 750 0 0 {name=l70 sig_type=std_logic lab=vss}
T {wire load} 460 770 0 0 0.2 0.2 {}
C {capa.sym} 840 720 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 840 690 0 0 {name=l71 sig_type=std_logic lab=first}
C {lab_pin.sym} 840 750 0 0 {name=l72 sig_type=std_logic lab=vss}
T {wire load} 780 770 0 0 0.2 0.2 {}
