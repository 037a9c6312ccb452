v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: nfet pair (tail 1 unit from NB, a 1/4-unit bleed in each diode so the mirror gates never turn off: the timed edge moves a current, it does not charge an idle mirror gate) into lvt pfet diodes, mirrored to a rail-to-rail output Y (pfet up 1:1, nfet mirror down 1:2: the timed rising edge does not race an equal, decaying pull-down; a plain mirror-load pair stops at its tail node, ~0.7 V); hvt header MH (gate OFF) cuts the lvt leakage of an unselected or disabled converter; hvt pfets in the inverters (idle OUT low holds MP2 off), then two inverters (last 2/4 for the ~58 fF tap load); OFF high pulls Y and so OUT low (idle line: static low, as tapmux expects)} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=INP}
C {ipin.sym} -400 -170 0 0 {name=p1 lab=INN}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=NB}
C {ipin.sym} -400 -110 0 0 {name=p3 lab=OFF}
C {opin.sym} -400 -80 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MAP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=TC}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MAN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l4 sig_type=std_logic lab=XN}
C {lab_pin.sym} 240 0 0 1 {name=l5 sig_type=std_logic lab=INN}
C {lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=TC}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MTC W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l8 sig_type=std_logic lab=TC}
C {lab_pin.sym} 500 0 0 1 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MBP W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l12 sig_type=std_logic lab=XP}
C {lab_pin.sym} 760 0 0 1 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MBN W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l16 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1020 0 0 1 {name=l17 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 0 0 0 {name=MH W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l20 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 1280 0 0 1 {name=l21 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MDP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l24 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1540 0 0 1 {name=l25 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1580 -30 0 0 {name=l26 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 1580 0 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=MDN W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l28 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1800 0 0 1 {name=l29 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1840 -30 0 0 {name=l30 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 1840 0 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=MOP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l32 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 220 0 1 {name=l33 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 190 0 0 {name=l34 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 20 220 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 220 0 0 {name=MON W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l36 sig_type=std_logic lab=W}
C {lab_pin.sym} 240 220 0 1 {name=l37 sig_type=std_logic lab=XN}
C {lab_pin.sym} 280 190 0 0 {name=l38 sig_type=std_logic lab=VDC}
C {lab_pin.sym} 280 220 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=MNW W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l40 sig_type=std_logic lab=W}
C {lab_pin.sym} 500 220 0 1 {name=l41 sig_type=std_logic lab=W}
C {lab_pin.sym} 540 250 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 220 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 220 0 0 {name=MNY W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l44 sig_type=std_logic lab=Y}
C {lab_pin.sym} 760 220 0 1 {name=l45 sig_type=std_logic lab=W}
C {lab_pin.sym} 800 250 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 220 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l48 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1020 220 0 1 {name=l49 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 1060 250 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 220 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l52 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1280 220 0 1 {name=l53 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1320 250 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 220 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 220 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1580 250 0 0 {name=l56 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1540 220 0 1 {name=l57 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1580 190 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 220 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1820 220 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 190 0 0 {name=l60 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1800 220 0 1 {name=l61 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1840 250 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 220 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 440 0 0 {name=MP2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l64 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 440 0 1 {name=l65 sig_type=std_logic lab=Z}
C {lab_pin.sym} 20 410 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 440 0 0 {name=l67 sig_type=std_logic lab=VDD}
