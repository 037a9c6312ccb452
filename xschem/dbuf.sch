v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dbuf: two-inverter drivers for the tap edges D1..D6; stage B scaled with the unit switches each edge toggles (1,3,6,6,3,1), stage A equal and equally loaded (idle B fingers), so all six edges have one delay; hvt pfets hold the idle-low outputs' leakage down} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=DI1}
C {ipin.sym} -400 -170 0 0 {name=p1 lab=DI2}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=DI3}
C {ipin.sym} -400 -110 0 0 {name=p3 lab=DI4}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=DI5}
C {ipin.sym} -400 -50 0 0 {name=p5 lab=DI6}
C {opin.sym} -400 -20 0 0 {name=p6 lab=D1}
C {opin.sym} -400 10 0 0 {name=p7 lab=D2}
C {opin.sym} -400 40 0 0 {name=p8 lab=D3}
C {opin.sym} -400 70 0 0 {name=p9 lab=D4}
C {opin.sym} -400 100 0 0 {name=p10 lab=D5}
C {opin.sym} -400 130 0 0 {name=p11 lab=D6}
C {iopin.sym} -400 160 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 190 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=db1}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=DI1}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 0 0 0 {name=MPA1 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l4 sig_type=std_logic lab=db1}
C {lab_pin.sym} 240 0 0 1 {name=l5 sig_type=std_logic lab=DI1}
C {lab_pin.sym} 280 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNB1 W=4 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l8 sig_type=std_logic lab=D1}
C {lab_pin.sym} 500 0 0 1 {name=l9 sig_type=std_logic lab=db1}
C {lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 0 0 0 {name=MPB1 W=12 L=0.15 nf=1 mult=3 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l12 sig_type=std_logic lab=D1}
C {lab_pin.sym} 760 0 0 1 {name=l13 sig_type=std_logic lab=db1}
C {lab_pin.sym} 800 -30 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 0 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNC1 W=4 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l17 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 0 0 0 {name=MPC1 W=12 L=0.15 nf=1 mult=3 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 0 0 1 {name=l21 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNA2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l24 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1540 0 0 1 {name=l25 sig_type=std_logic lab=DI2}
C {lab_pin.sym} 1580 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1820 0 0 0 {name=MPA2 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l28 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1800 0 0 1 {name=l29 sig_type=std_logic lab=DI2}
C {lab_pin.sym} 1840 -30 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 0 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNB2 W=4 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l32 sig_type=std_logic lab=D2}
C {lab_pin.sym} -20 220 0 1 {name=l33 sig_type=std_logic lab=db2}
C {lab_pin.sym} 20 250 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 220 0 0 {name=MPB2 W=12 L=0.15 nf=1 mult=4 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l36 sig_type=std_logic lab=D2}
C {lab_pin.sym} 240 220 0 1 {name=l37 sig_type=std_logic lab=db2}
C {lab_pin.sym} 280 190 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 220 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=MNC2 W=4 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 220 0 1 {name=l41 sig_type=std_logic lab=db2}
C {lab_pin.sym} 540 250 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 220 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 220 0 0 {name=MPC2 W=12 L=0.15 nf=1 mult=2 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 800 250 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 220 0 1 {name=l45 sig_type=std_logic lab=db2}
C {lab_pin.sym} 800 190 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 220 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MNA3 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l48 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1020 220 0 1 {name=l49 sig_type=std_logic lab=DI3}
C {lab_pin.sym} 1060 250 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 220 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 220 0 0 {name=MPA3 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 250 0 0 {name=l52 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1280 220 0 1 {name=l53 sig_type=std_logic lab=DI3}
C {lab_pin.sym} 1320 190 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 220 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=MNB3 W=4 L=0.15 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l56 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1540 220 0 1 {name=l57 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1580 250 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 220 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1820 220 0 0 {name=MPB3 W=12 L=0.15 nf=1 mult=6 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1840 250 0 0 {name=l60 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1800 220 0 1 {name=l61 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1840 190 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 220 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNA4 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l64 sig_type=std_logic lab=db4}
C {lab_pin.sym} -20 440 0 1 {name=l65 sig_type=std_logic lab=DI4}
C {lab_pin.sym} 20 470 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 440 0 0 {name=MPA4 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 470 0 0 {name=l68 sig_type=std_logic lab=db4}
C {lab_pin.sym} 240 440 0 1 {name=l69 sig_type=std_logic lab=DI4}
C {lab_pin.sym} 280 410 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 440 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 440 0 0 {name=MNB4 W=4 L=0.15 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l72 sig_type=std_logic lab=D4}
C {lab_pin.sym} 500 440 0 1 {name=l73 sig_type=std_logic lab=db4}
C {lab_pin.sym} 540 470 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 440 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 440 0 0 {name=MPB4 W=12 L=0.15 nf=1 mult=6 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l76 sig_type=std_logic lab=D4}
C {lab_pin.sym} 760 440 0 1 {name=l77 sig_type=std_logic lab=db4}
C {lab_pin.sym} 800 410 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 440 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=MNA5 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l80 sig_type=std_logic lab=db5}
C {lab_pin.sym} 1020 440 0 1 {name=l81 sig_type=std_logic lab=DI5}
C {lab_pin.sym} 1060 470 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 440 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 440 0 0 {name=MPA5 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l84 sig_type=std_logic lab=db5}
C {lab_pin.sym} 1280 440 0 1 {name=l85 sig_type=std_logic lab=DI5}
C {lab_pin.sym} 1320 410 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 440 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=MNB5 W=4 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 410 0 0 {name=l88 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1540 440 0 1 {name=l89 sig_type=std_logic lab=db5}
C {lab_pin.sym} 1580 470 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 440 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1820 440 0 0 {name=MPB5 W=12 L=0.15 nf=1 mult=4 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1840 470 0 0 {name=l92 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1800 440 0 1 {name=l93 sig_type=std_logic lab=db5}
C {lab_pin.sym} 1840 410 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 440 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MNC5 W=4 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 660 0 1 {name=l97 sig_type=std_logic lab=db5}
C {lab_pin.sym} 20 690 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 660 0 0 {name=MPC5 W=12 L=0.15 nf=1 mult=2 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 690 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 660 0 1 {name=l101 sig_type=std_logic lab=db5}
C {lab_pin.sym} 280 630 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 660 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=MNA6 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l104 sig_type=std_logic lab=db6}
C {lab_pin.sym} 500 660 0 1 {name=l105 sig_type=std_logic lab=DI6}
C {lab_pin.sym} 540 690 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 660 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 660 0 0 {name=MPA6 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=l108 sig_type=std_logic lab=db6}
C {lab_pin.sym} 760 660 0 1 {name=l109 sig_type=std_logic lab=DI6}
C {lab_pin.sym} 800 630 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 660 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=MNB6 W=4 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l112 sig_type=std_logic lab=D6}
C {lab_pin.sym} 1020 660 0 1 {name=l113 sig_type=std_logic lab=db6}
C {lab_pin.sym} 1060 690 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 660 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 660 0 0 {name=MPB6 W=12 L=0.15 nf=1 mult=3 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 690 0 0 {name=l116 sig_type=std_logic lab=D6}
C {lab_pin.sym} 1280 660 0 1 {name=l117 sig_type=std_logic lab=db6}
C {lab_pin.sym} 1320 630 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 660 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 660 0 0 {name=MNC6 W=4 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 660 0 1 {name=l121 sig_type=std_logic lab=db6}
C {lab_pin.sym} 1580 690 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 660 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1820 660 0 0 {name=MPC6 W=12 L=0.15 nf=1 mult=3 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1840 690 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 660 0 1 {name=l125 sig_type=std_logic lab=db6}
C {lab_pin.sym} 1840 630 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 660 0 0 {name=l127 sig_type=std_logic lab=VDD}
