v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse_drive: edge Dj = NOT TB(j-1) = tap T(j-1), one inverter per tap, all six identical (equal load on every tap); the DAC forms each cell's interval from two edges} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=TB0}
C {ipin.sym} -400 -170 0 0 {name=p1 lab=TB1}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=TB2}
C {ipin.sym} -400 -110 0 0 {name=p3 lab=TB3}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=TB4}
C {ipin.sym} -400 -50 0 0 {name=p5 lab=TB5}
C {opin.sym} -400 -20 0 0 {name=p6 lab=D1}
C {opin.sym} -400 10 0 0 {name=p7 lab=D2}
C {opin.sym} -400 40 0 0 {name=p8 lab=D3}
C {opin.sym} -400 70 0 0 {name=p9 lab=D4}
C {opin.sym} -400 100 0 0 {name=p10 lab=D5}
C {opin.sym} -400 130 0 0 {name=p11 lab=D6}
C {iopin.sym} -400 160 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 190 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNE1 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPE1 W=9 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l4 sig_type=std_logic lab=D1}
C {lab_pin.sym} 240 0 0 1 {name=l5 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 280 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNE2 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l8 sig_type=std_logic lab=D2}
C {lab_pin.sym} 500 0 0 1 {name=l9 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPE2 W=9 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l12 sig_type=std_logic lab=D2}
C {lab_pin.sym} 760 0 0 1 {name=l13 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 800 -30 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 0 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNE3 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l16 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1020 0 0 1 {name=l17 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPE3 W=9 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l20 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1280 0 0 1 {name=l21 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNE4 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l24 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1540 0 0 1 {name=l25 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1580 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MPE4 W=9 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l28 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1800 0 0 1 {name=l29 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1840 -30 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 0 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNE5 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l32 sig_type=std_logic lab=D5}
C {lab_pin.sym} -20 220 0 1 {name=l33 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 20 250 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 220 0 0 {name=MPE5 W=9 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l36 sig_type=std_logic lab=D5}
C {lab_pin.sym} 240 220 0 1 {name=l37 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 280 190 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 220 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=MNE6 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l40 sig_type=std_logic lab=D6}
C {lab_pin.sym} 500 220 0 1 {name=l41 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 540 250 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 220 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 220 0 0 {name=MPE6 W=9 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 250 0 0 {name=l44 sig_type=std_logic lab=D6}
C {lab_pin.sym} 760 220 0 1 {name=l45 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 800 190 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 220 0 0 {name=l47 sig_type=std_logic lab=VDD}
