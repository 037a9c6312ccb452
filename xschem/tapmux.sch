v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapmux: TRIG steered to the selected line only (NAND2+INV); taps ORed (NOR4 -> TBj, INV -> Tj); idle lines stay low} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=TRIG}
C {ipin.sym} -300 30 0 0 {name=p1 lab=L0}
C {ipin.sym} -300 60 0 0 {name=p2 lab=L1}
C {ipin.sym} -300 90 0 0 {name=p3 lab=L2}
C {ipin.sym} -300 120 0 0 {name=p4 lab=L3}
C {ipin.sym} -300 150 0 0 {name=p5 lab=T0_0}
C {ipin.sym} -300 180 0 0 {name=p6 lab=T0_1}
C {ipin.sym} -300 210 0 0 {name=p7 lab=T0_2}
C {ipin.sym} -300 240 0 0 {name=p8 lab=T0_3}
C {ipin.sym} -300 270 0 0 {name=p9 lab=T0_4}
C {ipin.sym} -300 300 0 0 {name=p10 lab=T0_5}
C {ipin.sym} -300 330 0 0 {name=p11 lab=T1_0}
C {ipin.sym} -300 360 0 0 {name=p12 lab=T1_1}
C {ipin.sym} -300 390 0 0 {name=p13 lab=T1_2}
C {ipin.sym} -300 420 0 0 {name=p14 lab=T1_3}
C {ipin.sym} -300 450 0 0 {name=p15 lab=T1_4}
C {ipin.sym} -300 480 0 0 {name=p16 lab=T1_5}
C {ipin.sym} -300 510 0 0 {name=p17 lab=T2_0}
C {ipin.sym} -300 540 0 0 {name=p18 lab=T2_1}
C {ipin.sym} -300 570 0 0 {name=p19 lab=T2_2}
C {ipin.sym} -300 600 0 0 {name=p20 lab=T2_3}
C {ipin.sym} -300 630 0 0 {name=p21 lab=T2_4}
C {ipin.sym} -300 660 0 0 {name=p22 lab=T2_5}
C {ipin.sym} -300 690 0 0 {name=p23 lab=T3_0}
C {ipin.sym} -300 720 0 0 {name=p24 lab=T3_1}
C {ipin.sym} -300 750 0 0 {name=p25 lab=T3_2}
C {ipin.sym} -300 780 0 0 {name=p26 lab=T3_3}
C {ipin.sym} -300 810 0 0 {name=p27 lab=T3_4}
C {ipin.sym} -300 840 0 0 {name=p28 lab=T3_5}
C {opin.sym} -300 870 0 0 {name=p29 lab=I0}
C {opin.sym} -300 900 0 0 {name=p30 lab=I1}
C {opin.sym} -300 930 0 0 {name=p31 lab=I2}
C {opin.sym} -300 960 0 0 {name=p32 lab=I3}
C {opin.sym} -300 990 0 0 {name=p33 lab=T0}
C {opin.sym} -300 1020 0 0 {name=p34 lab=T1}
C {opin.sym} -300 1050 0 0 {name=p35 lab=T2}
C {opin.sym} -300 1080 0 0 {name=p36 lab=T3}
C {opin.sym} -300 1110 0 0 {name=p37 lab=T4}
C {opin.sym} -300 1140 0 0 {name=p38 lab=T5}
C {opin.sym} -300 1170 0 0 {name=p39 lab=TB0}
C {opin.sym} -300 1200 0 0 {name=p40 lab=TB1}
C {opin.sym} -300 1230 0 0 {name=p41 lab=TB2}
C {opin.sym} -300 1260 0 0 {name=p42 lab=TB3}
C {opin.sym} -300 1290 0 0 {name=p43 lab=TB4}
C {opin.sym} -300 1320 0 0 {name=p44 lab=TB5}
C {iopin.sym} -300 1350 0 0 {name=p45 lab=VDD}
C {iopin.sym} -300 1380 0 0 {name=p46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPD W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNG0a W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=I0b}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=G0_x}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNG0b W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=G0_x}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=L0}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPG0a W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=I0b}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPG0b W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=I0b}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=L0}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNB0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=I0}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=I0b}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPB0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l25 sig_type=std_logic lab=I0}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=I0b}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNG1a W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=I1b}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=G1_x}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNG1b W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l33 sig_type=std_logic lab=G1_x}
C {lab_pin.sym} -20 160 0 0 {name=l34 sig_type=std_logic lab=L1}
C {lab_pin.sym} 20 190 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MPG1a W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l37 sig_type=std_logic lab=I1b}
C {lab_pin.sym} 180 160 0 0 {name=l38 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 220 130 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 160 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MPG1b W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l41 sig_type=std_logic lab=I1b}
C {lab_pin.sym} 380 160 0 0 {name=l42 sig_type=std_logic lab=L1}
C {lab_pin.sym} 420 130 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 160 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MNB1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l45 sig_type=std_logic lab=I1}
C {lab_pin.sym} 580 160 0 0 {name=l46 sig_type=std_logic lab=I1b}
C {lab_pin.sym} 620 190 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 160 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=MPB1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l49 sig_type=std_logic lab=I1}
C {lab_pin.sym} 780 160 0 0 {name=l50 sig_type=std_logic lab=I1b}
C {lab_pin.sym} 820 130 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 160 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MNG2a W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l53 sig_type=std_logic lab=I2b}
C {lab_pin.sym} 980 160 0 0 {name=l54 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 1020 190 0 0 {name=l55 sig_type=std_logic lab=G2_x}
C {lab_pin.sym} 1020 160 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MNG2b W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l57 sig_type=std_logic lab=G2_x}
C {lab_pin.sym} 1180 160 0 0 {name=l58 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1220 190 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 160 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=MPG2a W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l61 sig_type=std_logic lab=I2b}
C {lab_pin.sym} 1380 160 0 0 {name=l62 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 1420 130 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 160 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPG2b W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l65 sig_type=std_logic lab=I2b}
C {lab_pin.sym} -20 320 0 0 {name=l66 sig_type=std_logic lab=L2}
C {lab_pin.sym} 20 290 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 320 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MNB2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l69 sig_type=std_logic lab=I2}
C {lab_pin.sym} 180 320 0 0 {name=l70 sig_type=std_logic lab=I2b}
C {lab_pin.sym} 220 350 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 320 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MPB2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l73 sig_type=std_logic lab=I2}
C {lab_pin.sym} 380 320 0 0 {name=l74 sig_type=std_logic lab=I2b}
C {lab_pin.sym} 420 290 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 320 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MNG3a W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l77 sig_type=std_logic lab=I3b}
C {lab_pin.sym} 580 320 0 0 {name=l78 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 620 350 0 0 {name=l79 sig_type=std_logic lab=G3_x}
C {lab_pin.sym} 620 320 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MNG3b W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l81 sig_type=std_logic lab=G3_x}
C {lab_pin.sym} 780 320 0 0 {name=l82 sig_type=std_logic lab=L3}
C {lab_pin.sym} 820 350 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 320 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MPG3a W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 350 0 0 {name=l85 sig_type=std_logic lab=I3b}
C {lab_pin.sym} 980 320 0 0 {name=l86 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 1020 290 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 320 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=MPG3b W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 350 0 0 {name=l89 sig_type=std_logic lab=I3b}
C {lab_pin.sym} 1180 320 0 0 {name=l90 sig_type=std_logic lab=L3}
C {lab_pin.sym} 1220 290 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 320 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MNB3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l93 sig_type=std_logic lab=I3}
C {lab_pin.sym} 1380 320 0 0 {name=l94 sig_type=std_logic lab=I3b}
C {lab_pin.sym} 1420 350 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 320 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPB3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l97 sig_type=std_logic lab=I3}
C {lab_pin.sym} -20 480 0 0 {name=l98 sig_type=std_logic lab=I3b}
C {lab_pin.sym} 20 450 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MPO0_0 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l101 sig_type=std_logic lab=O0_x0}
C {lab_pin.sym} 180 480 0 0 {name=l102 sig_type=std_logic lab=T0_0}
C {lab_pin.sym} 220 450 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 480 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MNO0_0 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l105 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 380 480 0 0 {name=l106 sig_type=std_logic lab=T0_0}
C {lab_pin.sym} 420 510 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 480 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=MPO0_1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l109 sig_type=std_logic lab=O0_x1}
C {lab_pin.sym} 580 480 0 0 {name=l110 sig_type=std_logic lab=T1_0}
C {lab_pin.sym} 620 450 0 0 {name=l111 sig_type=std_logic lab=O0_x0}
C {lab_pin.sym} 620 480 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MNO0_1 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l113 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 780 480 0 0 {name=l114 sig_type=std_logic lab=T1_0}
C {lab_pin.sym} 820 510 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 480 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 480 0 0 {name=MPO0_2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 510 0 0 {name=l117 sig_type=std_logic lab=O0_x2}
C {lab_pin.sym} 980 480 0 0 {name=l118 sig_type=std_logic lab=T2_0}
C {lab_pin.sym} 1020 450 0 0 {name=l119 sig_type=std_logic lab=O0_x1}
C {lab_pin.sym} 1020 480 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MNO0_2 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l121 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 1180 480 0 0 {name=l122 sig_type=std_logic lab=T2_0}
C {lab_pin.sym} 1220 510 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 480 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 480 0 0 {name=MPO0_3 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l125 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 1380 480 0 0 {name=l126 sig_type=std_logic lab=T3_0}
C {lab_pin.sym} 1420 450 0 0 {name=l127 sig_type=std_logic lab=O0_x2}
C {lab_pin.sym} 1420 480 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNO0_3 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l129 sig_type=std_logic lab=TB0}
C {lab_pin.sym} -20 640 0 0 {name=l130 sig_type=std_logic lab=T3_0}
C {lab_pin.sym} 20 670 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 640 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MNT0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 610 0 0 {name=l133 sig_type=std_logic lab=T0}
C {lab_pin.sym} 180 640 0 0 {name=l134 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 220 670 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 640 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=MPT0 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l137 sig_type=std_logic lab=T0}
C {lab_pin.sym} 380 640 0 0 {name=l138 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 420 610 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 640 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 640 0 0 {name=MPO1_0 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l141 sig_type=std_logic lab=O1_x0}
C {lab_pin.sym} 580 640 0 0 {name=l142 sig_type=std_logic lab=T0_1}
C {lab_pin.sym} 620 610 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 640 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=MNO1_0 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 610 0 0 {name=l145 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 780 640 0 0 {name=l146 sig_type=std_logic lab=T0_1}
C {lab_pin.sym} 820 670 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 640 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 640 0 0 {name=MPO1_1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l149 sig_type=std_logic lab=O1_x1}
C {lab_pin.sym} 980 640 0 0 {name=l150 sig_type=std_logic lab=T1_1}
C {lab_pin.sym} 1020 610 0 0 {name=l151 sig_type=std_logic lab=O1_x0}
C {lab_pin.sym} 1020 640 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=MNO1_1 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l153 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1180 640 0 0 {name=l154 sig_type=std_logic lab=T1_1}
C {lab_pin.sym} 1220 670 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 640 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=MPO1_2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l157 sig_type=std_logic lab=O1_x2}
C {lab_pin.sym} 1380 640 0 0 {name=l158 sig_type=std_logic lab=T2_1}
C {lab_pin.sym} 1420 610 0 0 {name=l159 sig_type=std_logic lab=O1_x1}
C {lab_pin.sym} 1420 640 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNO1_2 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l161 sig_type=std_logic lab=TB1}
C {lab_pin.sym} -20 800 0 0 {name=l162 sig_type=std_logic lab=T2_1}
C {lab_pin.sym} 20 830 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPO1_3 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l165 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 180 800 0 0 {name=l166 sig_type=std_logic lab=T3_1}
C {lab_pin.sym} 220 770 0 0 {name=l167 sig_type=std_logic lab=O1_x2}
C {lab_pin.sym} 220 800 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNO1_3 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l169 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 380 800 0 0 {name=l170 sig_type=std_logic lab=T3_1}
C {lab_pin.sym} 420 830 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNT1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l173 sig_type=std_logic lab=T1}
C {lab_pin.sym} 580 800 0 0 {name=l174 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 620 830 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPT1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l177 sig_type=std_logic lab=T1}
C {lab_pin.sym} 780 800 0 0 {name=l178 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 820 770 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPO2_0 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l181 sig_type=std_logic lab=O2_x0}
C {lab_pin.sym} 980 800 0 0 {name=l182 sig_type=std_logic lab=T0_2}
C {lab_pin.sym} 1020 770 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 800 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNO2_0 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l185 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1180 800 0 0 {name=l186 sig_type=std_logic lab=T0_2}
C {lab_pin.sym} 1220 830 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MPO2_1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l189 sig_type=std_logic lab=O2_x1}
C {lab_pin.sym} 1380 800 0 0 {name=l190 sig_type=std_logic lab=T1_2}
C {lab_pin.sym} 1420 770 0 0 {name=l191 sig_type=std_logic lab=O2_x0}
C {lab_pin.sym} 1420 800 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNO2_1 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l193 sig_type=std_logic lab=TB2}
C {lab_pin.sym} -20 960 0 0 {name=l194 sig_type=std_logic lab=T1_2}
C {lab_pin.sym} 20 990 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MPO2_2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 990 0 0 {name=l197 sig_type=std_logic lab=O2_x2}
C {lab_pin.sym} 180 960 0 0 {name=l198 sig_type=std_logic lab=T2_2}
C {lab_pin.sym} 220 930 0 0 {name=l199 sig_type=std_logic lab=O2_x1}
C {lab_pin.sym} 220 960 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MNO2_2 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l201 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 380 960 0 0 {name=l202 sig_type=std_logic lab=T2_2}
C {lab_pin.sym} 420 990 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 960 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 960 0 0 {name=MPO2_3 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 990 0 0 {name=l205 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 580 960 0 0 {name=l206 sig_type=std_logic lab=T3_2}
C {lab_pin.sym} 620 930 0 0 {name=l207 sig_type=std_logic lab=O2_x2}
C {lab_pin.sym} 620 960 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MNO2_3 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l209 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 780 960 0 0 {name=l210 sig_type=std_logic lab=T3_2}
C {lab_pin.sym} 820 990 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 960 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 0 {name=MNT2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l213 sig_type=std_logic lab=T2}
C {lab_pin.sym} 980 960 0 0 {name=l214 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1020 990 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 960 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 960 0 0 {name=MPT2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 990 0 0 {name=l217 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1180 960 0 0 {name=l218 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1220 930 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 960 0 0 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 960 0 0 {name=MPO3_0 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 990 0 0 {name=l221 sig_type=std_logic lab=O3_x0}
C {lab_pin.sym} 1380 960 0 0 {name=l222 sig_type=std_logic lab=T0_3}
C {lab_pin.sym} 1420 930 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 960 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNO3_0 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l225 sig_type=std_logic lab=TB3}
C {lab_pin.sym} -20 1120 0 0 {name=l226 sig_type=std_logic lab=T0_3}
C {lab_pin.sym} 20 1150 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1120 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1120 0 0 {name=MPO3_1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1150 0 0 {name=l229 sig_type=std_logic lab=O3_x1}
C {lab_pin.sym} 180 1120 0 0 {name=l230 sig_type=std_logic lab=T1_3}
C {lab_pin.sym} 220 1090 0 0 {name=l231 sig_type=std_logic lab=O3_x0}
C {lab_pin.sym} 220 1120 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1120 0 0 {name=MNO3_1 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1090 0 0 {name=l233 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 380 1120 0 0 {name=l234 sig_type=std_logic lab=T1_3}
C {lab_pin.sym} 420 1150 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1120 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1120 0 0 {name=MPO3_2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1150 0 0 {name=l237 sig_type=std_logic lab=O3_x2}
C {lab_pin.sym} 580 1120 0 0 {name=l238 sig_type=std_logic lab=T2_3}
C {lab_pin.sym} 620 1090 0 0 {name=l239 sig_type=std_logic lab=O3_x1}
C {lab_pin.sym} 620 1120 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1120 0 0 {name=MNO3_2 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1090 0 0 {name=l241 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 780 1120 0 0 {name=l242 sig_type=std_logic lab=T2_3}
C {lab_pin.sym} 820 1150 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1120 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1120 0 0 {name=MPO3_3 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1150 0 0 {name=l245 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 980 1120 0 0 {name=l246 sig_type=std_logic lab=T3_3}
C {lab_pin.sym} 1020 1090 0 0 {name=l247 sig_type=std_logic lab=O3_x2}
C {lab_pin.sym} 1020 1120 0 0 {name=l248 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=MNO3_3 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 0 {name=l249 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1180 1120 0 0 {name=l250 sig_type=std_logic lab=T3_3}
C {lab_pin.sym} 1220 1150 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1120 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1120 0 0 {name=MNT3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 0 {name=l253 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1380 1120 0 0 {name=l254 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1420 1150 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1120 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MPT3 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l257 sig_type=std_logic lab=T3}
C {lab_pin.sym} -20 1280 0 0 {name=l258 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 20 1250 0 0 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1280 0 0 {name=l260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1280 0 0 {name=MPO4_0 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1310 0 0 {name=l261 sig_type=std_logic lab=O4_x0}
C {lab_pin.sym} 180 1280 0 0 {name=l262 sig_type=std_logic lab=T0_4}
C {lab_pin.sym} 220 1250 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1280 0 0 {name=l264 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1280 0 0 {name=MNO4_0 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1250 0 0 {name=l265 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 380 1280 0 0 {name=l266 sig_type=std_logic lab=T0_4}
C {lab_pin.sym} 420 1310 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1280 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1280 0 0 {name=MPO4_1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1310 0 0 {name=l269 sig_type=std_logic lab=O4_x1}
C {lab_pin.sym} 580 1280 0 0 {name=l270 sig_type=std_logic lab=T1_4}
C {lab_pin.sym} 620 1250 0 0 {name=l271 sig_type=std_logic lab=O4_x0}
C {lab_pin.sym} 620 1280 0 0 {name=l272 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1280 0 0 {name=MNO4_1 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1250 0 0 {name=l273 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 780 1280 0 0 {name=l274 sig_type=std_logic lab=T1_4}
C {lab_pin.sym} 820 1310 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1280 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1280 0 0 {name=MPO4_2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1310 0 0 {name=l277 sig_type=std_logic lab=O4_x2}
C {lab_pin.sym} 980 1280 0 0 {name=l278 sig_type=std_logic lab=T2_4}
C {lab_pin.sym} 1020 1250 0 0 {name=l279 sig_type=std_logic lab=O4_x1}
C {lab_pin.sym} 1020 1280 0 0 {name=l280 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1280 0 0 {name=MNO4_2 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 0 {name=l281 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 1180 1280 0 0 {name=l282 sig_type=std_logic lab=T2_4}
C {lab_pin.sym} 1220 1310 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1280 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1280 0 0 {name=MPO4_3 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1310 0 0 {name=l285 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 1380 1280 0 0 {name=l286 sig_type=std_logic lab=T3_4}
C {lab_pin.sym} 1420 1250 0 0 {name=l287 sig_type=std_logic lab=O4_x2}
C {lab_pin.sym} 1420 1280 0 0 {name=l288 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MNO4_3 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l289 sig_type=std_logic lab=TB4}
C {lab_pin.sym} -20 1440 0 0 {name=l290 sig_type=std_logic lab=T3_4}
C {lab_pin.sym} 20 1470 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1440 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1440 0 0 {name=MNT4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1410 0 0 {name=l293 sig_type=std_logic lab=T4}
C {lab_pin.sym} 180 1440 0 0 {name=l294 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 220 1470 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1440 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=MPT4 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l297 sig_type=std_logic lab=T4}
C {lab_pin.sym} 380 1440 0 0 {name=l298 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 420 1410 0 0 {name=l299 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1440 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1440 0 0 {name=MPO5_0 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l301 sig_type=std_logic lab=O5_x0}
C {lab_pin.sym} 580 1440 0 0 {name=l302 sig_type=std_logic lab=T0_5}
C {lab_pin.sym} 620 1410 0 0 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1440 0 0 {name=l304 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1440 0 0 {name=MNO5_0 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1410 0 0 {name=l305 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 780 1440 0 0 {name=l306 sig_type=std_logic lab=T0_5}
C {lab_pin.sym} 820 1470 0 0 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1440 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1440 0 0 {name=MPO5_1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l309 sig_type=std_logic lab=O5_x1}
C {lab_pin.sym} 980 1440 0 0 {name=l310 sig_type=std_logic lab=T1_5}
C {lab_pin.sym} 1020 1410 0 0 {name=l311 sig_type=std_logic lab=O5_x0}
C {lab_pin.sym} 1020 1440 0 0 {name=l312 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=MNO5_1 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l313 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 1180 1440 0 0 {name=l314 sig_type=std_logic lab=T1_5}
C {lab_pin.sym} 1220 1470 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1440 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1440 0 0 {name=MPO5_2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l317 sig_type=std_logic lab=O5_x2}
C {lab_pin.sym} 1380 1440 0 0 {name=l318 sig_type=std_logic lab=T2_5}
C {lab_pin.sym} 1420 1410 0 0 {name=l319 sig_type=std_logic lab=O5_x1}
C {lab_pin.sym} 1420 1440 0 0 {name=l320 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNO5_2 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l321 sig_type=std_logic lab=TB5}
C {lab_pin.sym} -20 1600 0 0 {name=l322 sig_type=std_logic lab=T2_5}
C {lab_pin.sym} 20 1630 0 0 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MPO5_3 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l325 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 180 1600 0 0 {name=l326 sig_type=std_logic lab=T3_5}
C {lab_pin.sym} 220 1570 0 0 {name=l327 sig_type=std_logic lab=O5_x2}
C {lab_pin.sym} 220 1600 0 0 {name=l328 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MNO5_3 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l329 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 380 1600 0 0 {name=l330 sig_type=std_logic lab=T3_5}
C {lab_pin.sym} 420 1630 0 0 {name=l331 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1600 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MNT5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l333 sig_type=std_logic lab=T5}
C {lab_pin.sym} 580 1600 0 0 {name=l334 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 620 1630 0 0 {name=l335 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1600 0 0 {name=l336 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MPT5 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1630 0 0 {name=l337 sig_type=std_logic lab=T5}
C {lab_pin.sym} 780 1600 0 0 {name=l338 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 820 1570 0 0 {name=l339 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1600 0 0 {name=l340 sig_type=std_logic lab=VDD}
