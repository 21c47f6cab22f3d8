v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=lp}
C {ipin.sym} -300 30 0 0 {name=p2 lab=ln}
C {iopin.sym} -300 60 0 0 {name=p3 lab=sink}
C {iopin.sym} -300 90 0 0 {name=p4 lab=sink_dummy}
C {ipin.sym} -300 120 0 0 {name=p5 lab=hold}
C {ipin.sym} -300 150 0 0 {name=p6 lab=vbn}
C {ipin.sym} -300 180 0 0 {name=p7 lab=vbp}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RFA W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=lp}
C {lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=fp}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {92 kohm, with CF a pole near 4.3 MHz} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RFB W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l4 sig_type=std_logic lab=ln}
C {lab_pin.sym} 520 30 0 0 {name=l5 sig_type=std_logic lab=fn}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {matched to RFA} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l7 sig_type=std_logic lab=fp}
C {lab_pin.sym} 840 30 0 0 {name=l8 sig_type=std_logic lab=fn}
T {0.2 pF differential} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=MA L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l9 sig_type=std_logic lab=da}
C {lab_pin.sym} 1140 0 0 0 {name=l10 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1180 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {weak inversion, 80 um2 for about 1 mV sigma} 1100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=MB L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l13 sig_type=std_logic lab=db}
C {lab_pin.sym} 1460 0 0 0 {name=l14 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1500 30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1500 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {matched to MA} 1420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MT L=0.9 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {about 1.3 uA for the pair} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 240 0 0 {name=MPA L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l21 sig_type=std_logic lab=da}
C {lab_pin.sym} 180 240 0 0 {name=l22 sig_type=std_logic lab=da}
C {lab_pin.sym} 220 210 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 240 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {lvt keeps MA saturated at slow_cold} 140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 240 0 0 {name=MPB L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l25 sig_type=std_logic lab=db}
C {lab_pin.sym} 500 240 0 0 {name=l26 sig_type=std_logic lab=db}
C {lab_pin.sym} 540 210 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 240 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {matched to MPA} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 240 0 0 {name=MOA1 L=11.3 W=1.19 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 240 0 0 {name=l30 sig_type=std_logic lab=da}
C {lab_pin.sym} 860 210 0 0 {name=l31 sig_type=std_logic lab=pa}
C {lab_pin.sym} 860 240 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {two in series, a 1:300 copy, 13.4 um2 a device: offset against the pole at their midpoint} 780 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 240 0 0 {name=MOA2 L=11.3 W=1.19 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 270 0 0 {name=l33 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1140 240 0 0 {name=l34 sig_type=std_logic lab=da}
C {lab_pin.sym} 1180 210 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {second half of the copy} 1100 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 240 0 0 {name=MOB1 L=11.3 W=1.19 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l37 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1460 240 0 0 {name=l38 sig_type=std_logic lab=db}
C {lab_pin.sym} 1500 210 0 0 {name=l39 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1500 240 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {matched to MOA1} 1420 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 240 0 0 {name=MOB2 L=11.3 W=1.19 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l41 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1780 240 0 0 {name=l42 sig_type=std_logic lab=db}
C {lab_pin.sym} 1820 210 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 240 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {matched to MOA2} 1740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MND L=16 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l45 sig_type=std_logic lab=nd}
C {lab_pin.sym} 180 480 0 0 {name=l46 sig_type=std_logic lab=nd}
C {lab_pin.sym} 220 510 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l48 sig_type=std_logic lab=vss}
T {128 um2, its slow pole sits below every crossover} 140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=MNOC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 480 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 510 0 0 {name=l51 sig_type=std_logic lab=nod}
C {lab_pin.sym} 540 480 0 0 {name=l52 sig_type=std_logic lab=vss}
T {cascode holds MNO near MND's drain voltage over the whole sink range} 460 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=MNO L=16 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 450 0 0 {name=l53 sig_type=std_logic lab=nod}
C {lab_pin.sym} 820 480 0 0 {name=l54 sig_type=std_logic lab=nd}
C {lab_pin.sym} 860 510 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 480 0 0 {name=l56 sig_type=std_logic lab=vss}
T {matched to MND} 780 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 480 0 0 {name=MHP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 510 0 0 {name=l57 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1140 480 0 0 {name=l58 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1180 450 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 480 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {hold inverter} 1100 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 480 0 0 {name=MHN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 450 0 0 {name=l61 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1460 480 0 0 {name=l62 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1500 510 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 480 0 0 {name=l64 sig_type=std_logic lab=vss}
T {hold inverter} 1420 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l65 sig_type=std_logic lab=out}
C {lab_pin.sym} 1780 480 0 0 {name=l66 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1820 510 0 0 {name=l67 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 1820 480 0 0 {name=l68 sig_type=std_logic lab=vss}
T {minimum size, injects a few fC into C_I} 1740 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=MSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 720 0 0 {name=l70 sig_type=std_logic lab=hold}
C {lab_pin.sym} 220 690 0 0 {name=l71 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 220 720 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {complementary half cancels part of the charge} 140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 720 0 0 {name=CI model=cap_mim_m3_1 W=28 L=28 MF=16 spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l73 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 520 750 0 0 {name=l74 sig_type=std_logic lab=vss}
T {25 pF integrating capacitor} 460 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 720 0 0 {name=MS L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 690 0 0 {name=l75 sig_type=std_logic lab=sink}
C {lab_pin.sym} 820 720 0 0 {name=l76 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 860 750 0 0 {name=l77 sig_type=std_logic lab=degen}
C {lab_pin.sym} 860 720 0 0 {name=l78 sig_type=std_logic lab=vss}
T {0.65 mA at 0.35 V drain to source} 780 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 720 0 0 {name=RD W=5.73 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 690 0 0 {name=l79 sig_type=std_logic lab=degen}
C {lab_pin.sym} 1160 750 0 0 {name=l80 sig_type=std_logic lab=limit}
C {lab_pin.sym} 1140 720 0 0 {name=l81 sig_type=std_logic lab=vss}
T {230 ohm flattens the sink gm at high current} 1100 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 720 0 0 {name=RLF W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 690 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1480 750 0 0 {name=l83 sig_type=std_logic lab=vbn_quiet}
C {lab_pin.sym} 1460 720 0 0 {name=l84 sig_type=std_logic lab=vss}
T {100 kohm with CLF keeps tail kicks on vbn off the sink} 1420 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 720 0 0 {name=CLF model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 690 0 0 {name=l85 sig_type=std_logic lab=vbn_quiet}
C {lab_pin.sym} 1800 750 0 0 {name=l86 sig_type=std_logic lab=vss}
T {1 pF, a 1.6 MHz pole} 1740 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=MLIM L=0.5 W=2 nf=1 mult=80 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l87 sig_type=std_logic lab=limit}
C {lab_pin.sym} 180 960 0 0 {name=l88 sig_type=std_logic lab=vbn_quiet}
C {lab_pin.sym} 220 990 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 960 0 0 {name=l90 sig_type=std_logic lab=vss}
T {caps the sink near 0.78 mA, below M1's current} 140 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 960 0 0 {name=RPF W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 930 0 0 {name=l91 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 990 0 0 {name=l92 sig_type=std_logic lab=vbp_quiet}
C {lab_pin.sym} 500 960 0 0 {name=l93 sig_type=std_logic lab=vss}
T {100 kohm with CPF keeps vbp ripple off the pedestal} 460 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 960 0 0 {name=CPF model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 930 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 990 0 0 {name=l95 sig_type=std_logic lab=vbp_quiet}
T {1 pF, a 1.6 MHz pole} 780 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 960 0 0 {name=MPED L=0.5 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 990 0 0 {name=l96 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1140 960 0 0 {name=l97 sig_type=std_logic lab=vbp_quiet}
C {lab_pin.sym} 1180 930 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 960 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {40 uA pedestal, four p-units} 1100 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 960 0 0 {name=MSR L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 930 0 0 {name=l100 sig_type=std_logic lab=sink_dummy}
C {lab_pin.sym} 1460 960 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 990 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 960 0 0 {name=l103 sig_type=std_logic lab=vss}
T {off copy of MS for the dummy} 1420 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=MPEDR L=0.5 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 990 0 0 {name=l104 sig_type=std_logic lab=sink_dummy}
C {lab_pin.sym} 1780 960 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 930 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 960 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {off copy of MPED for the dummy} 1740 1010 0 0 0.2 0.2 {}
T {The integrator output sits on C_I and the sink gate. Its mirrors let that node swing from about 0.3 V to VDD - 0.3 V.} -300 330 0 0 0.25 0.25 {}
