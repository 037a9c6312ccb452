v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctrl_io: pulled-down Schmitt inputs, one-hot line enables Lk = EN & (SEL1:SEL0 == k)} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=SEL0}
C {ipin.sym} -300 30 0 0 {name=p1 lab=SEL1}
C {ipin.sym} -300 60 0 0 {name=p2 lab=EN}
C {opin.sym} -300 90 0 0 {name=p3 lab=EN_I}
C {opin.sym} -300 120 0 0 {name=p4 lab=ENB_I}
C {opin.sym} -300 150 0 0 {name=p5 lab=L0}
C {opin.sym} -300 180 0 0 {name=p6 lab=L1}
C {opin.sym} -300 210 0 0 {name=p7 lab=L2}
C {opin.sym} -300 240 0 0 {name=p8 lab=L3}
C {opin.sym} -300 270 0 0 {name=p9 lab=L0B}
C {opin.sym} -300 300 0 0 {name=p10 lab=L1B}
C {opin.sym} -300 330 0 0 {name=p11 lab=L2B}
C {opin.sym} -300 360 0 0 {name=p12 lab=L3B}
C {iopin.sym} -300 390 0 0 {name=p13 lab=VDD}
C {iopin.sym} -300 420 0 0 {name=p14 lab=VSS}
C {ctrl_in.sym} 400 -2000 0 0 {name=XS0}
C {lab_pin.sym} 300 -1990 0 0 {name=l1 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 500 -1990 0 0 {name=l2 sig_type=std_logic lab=s0}
C {lab_pin.sym} 500 -1970 0 0 {name=l3 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 500 -1950 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -1930 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {ctrl_in.sym} 800 -2000 0 0 {name=XS1}
C {lab_pin.sym} 700 -1990 0 0 {name=l6 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 900 -1990 0 0 {name=l7 sig_type=std_logic lab=s1}
C {lab_pin.sym} 900 -1970 0 0 {name=l8 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 900 -1950 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -1930 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {ctrl_in.sym} 1200 -2000 0 0 {name=XE}
C {lab_pin.sym} 1100 -1990 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1300 -1990 0 0 {name=l12 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 1300 -1970 0 0 {name=l13 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 1300 -1950 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -1930 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MND0_0 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l16 sig_type=std_logic lab=L0B}
C {lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 20 30 0 0 {name=l18 sig_type=std_logic lab=D0_x0}
C {lab_pin.sym} 20 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=MPD0_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l20 sig_type=std_logic lab=L0B}
C {lab_pin.sym} 180 0 0 0 {name=l21 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 220 -30 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MND0_1 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l24 sig_type=std_logic lab=D0_x0}
C {lab_pin.sym} 380 0 0 0 {name=l25 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 420 30 0 0 {name=l26 sig_type=std_logic lab=D0_x1}
C {lab_pin.sym} 420 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MPD0_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l28 sig_type=std_logic lab=L0B}
C {lab_pin.sym} 580 0 0 0 {name=l29 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 620 -30 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MND0_2 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l32 sig_type=std_logic lab=D0_x1}
C {lab_pin.sym} 780 0 0 0 {name=l33 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 820 30 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=MPD0_2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l36 sig_type=std_logic lab=L0B}
C {lab_pin.sym} 980 0 0 0 {name=l37 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 1020 -30 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNI0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l40 sig_type=std_logic lab=L0}
C {lab_pin.sym} 1180 0 0 0 {name=l41 sig_type=std_logic lab=L0B}
C {lab_pin.sym} 1220 30 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 0 0 0 {name=MPI0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l44 sig_type=std_logic lab=L0}
C {lab_pin.sym} 1380 0 0 0 {name=l45 sig_type=std_logic lab=L0B}
C {lab_pin.sym} 1420 -30 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MND1_0 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l48 sig_type=std_logic lab=L1B}
C {lab_pin.sym} -20 160 0 0 {name=l49 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 20 190 0 0 {name=l50 sig_type=std_logic lab=D1_x0}
C {lab_pin.sym} 20 160 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 160 0 0 {name=MPD1_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l52 sig_type=std_logic lab=L1B}
C {lab_pin.sym} 180 160 0 0 {name=l53 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 220 130 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 160 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MND1_1 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l56 sig_type=std_logic lab=D1_x0}
C {lab_pin.sym} 380 160 0 0 {name=l57 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 420 190 0 0 {name=l58 sig_type=std_logic lab=D1_x1}
C {lab_pin.sym} 420 160 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 160 0 0 {name=MPD1_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l60 sig_type=std_logic lab=L1B}
C {lab_pin.sym} 580 160 0 0 {name=l61 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 620 130 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 160 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MND1_2 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l64 sig_type=std_logic lab=D1_x1}
C {lab_pin.sym} 780 160 0 0 {name=l65 sig_type=std_logic lab=s0}
C {lab_pin.sym} 820 190 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 160 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 160 0 0 {name=MPD1_2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l68 sig_type=std_logic lab=L1B}
C {lab_pin.sym} 980 160 0 0 {name=l69 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1020 130 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 160 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l72 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1180 160 0 0 {name=l73 sig_type=std_logic lab=L1B}
C {lab_pin.sym} 1220 190 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 160 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 160 0 0 {name=MPI1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l76 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1380 160 0 0 {name=l77 sig_type=std_logic lab=L1B}
C {lab_pin.sym} 1420 130 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 160 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MND2_0 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l80 sig_type=std_logic lab=L2B}
C {lab_pin.sym} -20 320 0 0 {name=l81 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 20 350 0 0 {name=l82 sig_type=std_logic lab=D2_x0}
C {lab_pin.sym} 20 320 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 320 0 0 {name=MPD2_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 350 0 0 {name=l84 sig_type=std_logic lab=L2B}
C {lab_pin.sym} 180 320 0 0 {name=l85 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 220 290 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 320 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MND2_1 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l88 sig_type=std_logic lab=D2_x0}
C {lab_pin.sym} 380 320 0 0 {name=l89 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 350 0 0 {name=l90 sig_type=std_logic lab=D2_x1}
C {lab_pin.sym} 420 320 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 320 0 0 {name=MPD2_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 350 0 0 {name=l92 sig_type=std_logic lab=L2B}
C {lab_pin.sym} 580 320 0 0 {name=l93 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 290 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 320 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MND2_2 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l96 sig_type=std_logic lab=D2_x1}
C {lab_pin.sym} 780 320 0 0 {name=l97 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 820 350 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 320 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 320 0 0 {name=MPD2_2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 350 0 0 {name=l100 sig_type=std_logic lab=L2B}
C {lab_pin.sym} 980 320 0 0 {name=l101 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 1020 290 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 320 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MNI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l104 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1180 320 0 0 {name=l105 sig_type=std_logic lab=L2B}
C {lab_pin.sym} 1220 350 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 320 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 320 0 0 {name=MPI2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l108 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1380 320 0 0 {name=l109 sig_type=std_logic lab=L2B}
C {lab_pin.sym} 1420 290 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 320 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MND3_0 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l112 sig_type=std_logic lab=L3B}
C {lab_pin.sym} -20 480 0 0 {name=l113 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 20 510 0 0 {name=l114 sig_type=std_logic lab=D3_x0}
C {lab_pin.sym} 20 480 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 480 0 0 {name=MPD3_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l116 sig_type=std_logic lab=L3B}
C {lab_pin.sym} 180 480 0 0 {name=l117 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 220 450 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 480 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MND3_1 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l120 sig_type=std_logic lab=D3_x0}
C {lab_pin.sym} 380 480 0 0 {name=l121 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 510 0 0 {name=l122 sig_type=std_logic lab=D3_x1}
C {lab_pin.sym} 420 480 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 480 0 0 {name=MPD3_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l124 sig_type=std_logic lab=L3B}
C {lab_pin.sym} 580 480 0 0 {name=l125 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 450 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 480 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MND3_2 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l128 sig_type=std_logic lab=D3_x1}
C {lab_pin.sym} 780 480 0 0 {name=l129 sig_type=std_logic lab=s0}
C {lab_pin.sym} 820 510 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 480 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 480 0 0 {name=MPD3_2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 510 0 0 {name=l132 sig_type=std_logic lab=L3B}
C {lab_pin.sym} 980 480 0 0 {name=l133 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1020 450 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 480 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MNI3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l136 sig_type=std_logic lab=L3}
C {lab_pin.sym} 1180 480 0 0 {name=l137 sig_type=std_logic lab=L3B}
C {lab_pin.sym} 1220 510 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 480 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 480 0 0 {name=MPI3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l140 sig_type=std_logic lab=L3}
C {lab_pin.sym} 1380 480 0 0 {name=l141 sig_type=std_logic lab=L3B}
C {lab_pin.sym} 1420 450 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 480 0 0 {name=l143 sig_type=std_logic lab=VDD}
