v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -40 210 0 0 {name=p1 lab=lp}
C {ipin.sym} -40 350 0 0 {name=p2 lab=ln}
C {iopin.sym} 2800 200 0 0 {name=p3 lab=sink}
C {iopin.sym} 2800 240 0 0 {name=p4 lab=sink_dummy}
C {ipin.sym} -40 600 0 0 {name=p5 lab=hold}
C {ipin.sym} -40 520 0 0 {name=p6 lab=vbn}
C {ipin.sym} -40 640 0 0 {name=p7 lab=vbp}
C {iopin.sym} -40 0 2 0 {name=p8 lab=vdd}
C {iopin.sym} -40 780 2 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 60 240 0 0 {name=RFA W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 60 380 0 0 {name=RFB W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 370 0 0 {name=CF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MA L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 1 {name=MB L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 530 520 0 0 {name=MT L=0.9 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 120 0 0 {name=MPA L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 120 0 1 {name=MPB L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 300 0 0 {name=MOA1 L=11.3 W=1.19 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 120 0 0 {name=MOA2 L=11.3 W=1.19 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 300 0 0 {name=MOB1 L=11.3 W=1.19 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 120 0 0 {name=MOB2 L=11.3 W=1.19 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 660 0 1 {name=MND L=16 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 480 0 0 {name=MNOC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 660 0 0 {name=MNO L=16 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 120 0 0 {name=MHP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 300 0 0 {name=MHN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 360 2 1 {name=MSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 360 0 1 {name=MSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 360 0 0 {name=CI model=cap_mim_m3_1 W=28 L=28 MF=16 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2320 300 0 0 {name=MS L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2340 480 0 0 {name=RD W=5.73 L=3 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2100 600 0 0 {name=RLF W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 720 0 0 {name=CLF model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2320 660 0 0 {name=MLIM L=0.5 W=2 nf=1 mult=80 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2100 180 2 1 {name=RPF W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 60 0 0 {name=CPF model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2320 120 0 0 {name=MPED L=0.5 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2580 300 0 0 {name=MSR L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2580 120 0 0 {name=MPEDR L=0.5 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -40 210 60 210 {}
N -40 350 60 350 {}
N 60 270 60 300 {}
N 60 300 240 300 {}
N 240 300 240 340 {}
N 60 410 60 440 {}
N 60 440 240 440 {}
N 240 400 240 440 {}
N 240 300 380 300 {}
N 420 150 420 190 {}
N 420 190 420 230 {}
N 420 230 420 270 {}
N 380 120 360 120 {}
N 360 120 360 190 {}
N 360 190 420 190 {}
N 680 150 680 190 {}
N 680 190 680 270 {}
N 720 120 740 120 {}
N 740 120 740 190 {}
N 740 190 680 190 {}
N 420 90 420 0 {}
N 680 90 680 0 {}
N 420 120 420 90 {}
N 680 120 680 90 {}
N 420 300 490 300 {}
N 680 300 610 300 {}
N 420 330 420 380 {}
N 420 380 550 380 {}
N 680 330 680 380 {}
N 680 380 550 380 {}
N 550 380 550 490 {}
N 550 550 550 780 {}
N 550 520 550 550 {}
N -40 520 510 520 {}
N 240 440 760 440 {}
N 760 440 760 300 {}
N 760 300 720 300 {}
N 740 120 820 120 {}
N 820 120 840 120 {}
N 820 120 820 300 {}
N 820 300 840 300 {}
N 880 90 880 0 {}
N 880 120 880 90 {}
N 880 150 880 270 {}
N 880 300 950 300 {}
N 880 330 880 580 {}
N 880 580 880 630 {}
N 880 690 880 780 {}
N 880 660 880 690 {}
N 1080 90 1080 0 {}
N 1080 120 1080 90 {}
N 1080 150 1080 270 {}
N 1080 330 1080 390 {}
N 1080 390 1080 450 {}
N 1080 510 1080 630 {}
N 1080 690 1080 780 {}
N 1080 660 1080 690 {}
N 1080 300 1150 300 {}
N 1080 480 1150 480 {}
N 1040 120 1020 120 {}
N 1020 120 1020 230 {}
N 1020 230 1020 300 {}
N 1020 300 1040 300 {}
N 420 230 1020 230 {}
N 920 660 940 660 {}
N 940 660 1040 660 {}
N 940 660 940 580 {}
N 940 580 880 580 {}
N 1380 90 1380 0 {}
N 1380 120 1380 90 {}
N 1380 150 1380 210 {}
N 1380 210 1380 270 {}
N 1380 330 1380 780 {}
N 1380 300 1380 330 {}
N 1340 120 1320 120 {}
N 1320 120 1320 210 {}
N 1320 210 1320 300 {}
N 1320 300 1340 300 {}
N 1300 210 1320 210 {}
N 1080 390 1580 390 {}
N 1580 390 1820 390 {}
N 1580 330 1580 300 {}
N 1580 300 1820 300 {}
N 1820 300 1820 330 {}
N 1380 210 1520 210 {}
N 1520 210 1520 360 {}
N 1520 360 1540 360 {}
N 1580 360 1630 360 {}
N 1820 360 1770 360 {}
N 1820 300 1980 300 {}
N 1980 300 1980 330 {}
N 1980 390 1980 780 {}
N 2340 90 2340 0 {}
N 2340 120 2340 90 {}
N 2340 150 2340 200 {}
N 2340 200 2340 270 {}
N 2340 330 2340 450 {}
N 2340 510 2340 630 {}
N 2340 690 2340 780 {}
N 2340 660 2340 690 {}
N 2340 300 2410 300 {}
N 1980 300 2300 300 {}
N 2100 150 2100 120 {}
N 2100 120 2180 120 {}
N 2180 120 2300 120 {}
N 2180 90 2180 120 {}
N 2180 30 2180 0 {}
N 2100 630 2100 660 {}
N 2100 660 2220 660 {}
N 2220 660 2300 660 {}
N 2220 660 2220 690 {}
N 2220 750 2220 780 {}
N 2600 90 2600 0 {}
N 2600 120 2600 90 {}
N 2560 120 2540 120 {}
N 2540 120 2540 0 {}
N 2600 150 2600 240 {}
N 2600 240 2600 270 {}
N 2600 330 2600 360 {}
N 2600 360 2600 780 {}
N 2600 300 2600 330 {}
N 2560 300 2540 300 {}
N 2540 300 2540 360 {}
N 2540 360 2600 360 {}
N 2340 200 2800 200 {}
N 2600 240 2800 240 {}
N -40 0 420 0 {}
N 420 0 680 0 {}
N 680 0 880 0 {}
N 880 0 1080 0 {}
N 1080 0 1380 0 {}
N 1380 0 2180 0 {}
N 2180 0 2340 0 {}
N 2340 0 2540 0 {}
N 2540 0 2600 0 {}
N -40 780 550 780 {}
N 550 780 880 780 {}
N 880 780 1080 780 {}
N 1080 780 1380 780 {}
N 1380 780 1980 780 {}
N 1980 780 2220 780 {}
N 2220 780 2340 780 {}
N 2340 780 2600 780 {}
C {lab_pin.sym} 40 240 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 380 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 490 300 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 610 300 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 950 300 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1150 300 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1150 480 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 480 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 210 0 0 {name=l9 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1860 360 0 1 {name=l10 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1630 360 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 360 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2410 300 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 480 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 210 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2080 180 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 570 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2080 600 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_wire.sym} 240 300 0 0 {name=w19 sig_type=std_logic lab=fp}
C {lab_wire.sym} 240 440 0 0 {name=w20 sig_type=std_logic lab=fn}
C {lab_wire.sym} 420 170 0 0 {name=w21 sig_type=std_logic lab=da}
C {lab_wire.sym} 680 210 0 0 {name=w22 sig_type=std_logic lab=db}
C {lab_wire.sym} 480 380 0 0 {name=w23 sig_type=std_logic lab=tail}
C {lab_wire.sym} 880 200 0 0 {name=w24 sig_type=std_logic lab=pb}
C {lab_wire.sym} 880 480 0 0 {name=w25 sig_type=std_logic lab=nd}
C {lab_wire.sym} 1080 200 0 0 {name=w26 sig_type=std_logic lab=pa}
C {lab_wire.sym} 1080 390 0 0 {name=w27 sig_type=std_logic lab=out}
C {lab_wire.sym} 1080 570 0 0 {name=w28 sig_type=std_logic lab=nod}
C {lab_wire.sym} 1380 210 0 0 {name=w29 sig_type=std_logic lab=holdb}
C {lab_wire.sym} 1920 300 0 0 {name=w30 sig_type=std_logic lab=ctl}
C {lab_wire.sym} 2340 390 0 0 {name=w31 sig_type=std_logic lab=degen}
C {lab_wire.sym} 2340 570 0 0 {name=w32 sig_type=std_logic lab=limit}
C {lab_wire.sym} 2180 120 0 0 {name=w33 sig_type=std_logic lab=vbp_quiet}
C {lab_wire.sym} 2220 660 0 0 {name=w34 sig_type=std_logic lab=vbn_quiet}
T {92 kohm, with CF
a pole near 4.3 MHz} 150 220 0 0 0.2 0.2 {}
T {matched to RFA} 80 410 0 0 0.2 0.2 {}
T {0.2 pF differential} 260 410 0 0 0.2 0.2 {}
T {lvt keeps MA saturated
at slow_cold} 430 160 0 0 0.2 0.2 {}
T {matched to MPA} 670 160 0 1 0.2 0.2 {}
T {weak inversion, 80 um2
for about 1 mV sigma} 430 340 0 0 0.2 0.2 {}
T {matched to MA} 670 340 0 1 0.2 0.2 {}
T {about 2.0 uA for the pair (tt)} 560 560 0 0 0.2 0.2 {}
T {matched to MOA2} 890 160 0 0 0.2 0.2 {}
T {matched to MOA1} 890 340 0 0 0.2 0.2 {}
T {128 um2, its slow pole
sits below every crossover} 870 700 0 1 0.2 0.2 {}
T {second half of the copy} 1090 160 0 0 0.2 0.2 {}
T {two in series, 1:607 of MPA by W/L,
1:358 in current at balance (tt);
13.4 um2 a device: offset against
the pole at their midpoint} 1090 340 0 0 0.2 0.2 {}
T {cascode holds MNO near MND's
drain voltage over the whole
sink range} 1090 520 0 0 0.2 0.2 {}
T {matched to MND} 1090 700 0 0 0.2 0.2 {}
T {hold inverter} 1390 160 0 0 0.2 0.2 {}
T {hold inverter} 1390 340 0 0 0.2 0.2 {}
T {minimum size, injects
a few fC into C_I} 1590 410 0 0 0.2 0.2 {}
T {complementary half cancels
part of the charge} 1810 250 0 1 0.2 0.2 {}
T {25 pF integrating capacitor} 2000 400 0 0 0.2 0.2 {}
T {40 uA pedestal, four p-units} 2350 160 0 0 0.2 0.2 {}
T {0.65 mA at 0.35 V drain to source} 2350 340 0 0 0.2 0.2 {}
T {230 ohm flattens the sink
gm at high current} 2350 510 0 0 0.2 0.2 {}
T {caps the sink near 0.78 mA,
below M1's current} 2350 700 0 0 0.2 0.2 {}
T {100 kohm with CPF keeps
vbp ripple off the pedestal} 2020 230 0 0 0.2 0.2 {}
T {1 pF, a 1.6 MHz pole} 2170 80 0 1 0.2 0.2 {}
T {100 kohm with CLF keeps tail
kicks on vbn off the sink} 2040 500 0 0 0.2 0.2 {}
T {1 pF, a 1.6 MHz pole} 2210 740 0 1 0.2 0.2 {}
T {off copy of MPED for the dummy} 2610 160 0 0 0.2 0.2 {}
T {off copy of MS for the dummy} 2610 340 0 0 0.2 0.2 {}
T {The integrator output sits on C_I and the sink gate. Its mirrors let that node swing from about 0.3 V to VDD - 0.3 V.} -40 840 0 0 0.25 0.25 {}
C {booster.sym} 1000 1100 0 0 {name=xbst}
C {lab_pin.sym} 860 1060 0 0 {name=l101 sig_type=std_logic lab=lp}
C {lab_pin.sym} 860 1100 0 0 {name=l102 sig_type=std_logic lab=ln}
C {lab_pin.sym} 860 1140 0 0 {name=l103 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1140 1060 0 1 {name=l104 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 1140 1100 0 1 {name=l105 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1140 1140 0 1 {name=l106 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1140 1160 0 1 {name=l111 sig_type=std_logic lab=nd}
C {lab_pin.sym} 960 1220 0 0 {name=l107 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 1220 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 960 0 0 {name=l109 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 960 0 1 {name=l110 sig_type=std_logic lab=vdd}
N 860 1060 880 1060 {}
N 860 1100 880 1100 {}
N 860 1140 880 1140 {}
N 1120 1060 1140 1060 {}
N 1120 1100 1140 1100 {}
N 1120 1140 1140 1140 {}
N 1120 1160 1140 1160 {}
N 960 1200 960 1220 {}
N 1040 1200 1040 1220 {}
N 1000 960 1000 1000 {}
N 1060 960 1060 1000 {}
T {acquisition booster: 1 uA into ctl, or 47 nA out,
once the limiter output has stood beyond 25 mV for 2.5 us;
it shorts fp to fn while it acts, and
charges nd while it raises ctl} 1180 1060 0 0 0.2 0.2 {}
