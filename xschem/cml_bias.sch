v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_bias: replica half-cell (2 RL in series, the on-pair device, one tail unit) held by an OTA at VDD - V(swing), V(swing) from the RD1/RD2 divider: tail current tracks 1/R, swing I*R constant; NB mirrored by MND; line k gets NB through MSk when Lk, else 0 V; EN low opens the divider and OTA tail, parks OY at VDD and NB at 0, and the hvt header MHB cuts the lvt pfets' leakage} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=EN}
C {ipin.sym} -400 -170 0 0 {name=p1 lab=ENB}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=L0}
C {ipin.sym} -400 -110 0 0 {name=p3 lab=L1}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=L2}
C {ipin.sym} -400 -50 0 0 {name=p5 lab=L3}
C {ipin.sym} -400 -20 0 0 {name=p6 lab=L0B}
C {ipin.sym} -400 10 0 0 {name=p7 lab=L1B}
C {ipin.sym} -400 40 0 0 {name=p8 lab=L2B}
C {ipin.sym} -400 70 0 0 {name=p9 lab=L3B}
C {opin.sym} -400 100 0 0 {name=p10 lab=NB0}
C {opin.sym} -400 130 0 0 {name=p11 lab=NB1}
C {opin.sym} -400 160 0 0 {name=p12 lab=NB2}
C {opin.sym} -400 190 0 0 {name=p13 lab=NB3}
C {iopin.sym} -400 220 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 250 0 0 {name=p15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RD1 L=LD1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 0 0 0 {name=RD2 L=LD2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=DV}
C {lab_pin.sym} 240 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MEN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l6 sig_type=std_logic lab=DV}
C {lab_pin.sym} 500 0 0 1 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 540 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 0 0 0 {name=RR1 L=RL model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 -30 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 30 0 0 {name=l11 sig_type=std_logic lab=RM}
C {lab_pin.sym} 760 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 0 0 0 {name=RR2 L=RL model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 sig_type=std_logic lab=RM}
C {lab_pin.sym} 1040 30 0 0 {name=l14 sig_type=std_logic lab=REP}
C {lab_pin.sym} 1020 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MR W=WP L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l16 sig_type=std_logic lab=REP}
C {lab_pin.sym} 1280 0 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 30 0 0 {name=l18 sig_type=std_logic lab=TR}
C {lab_pin.sym} 1320 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MTR W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l20 sig_type=std_logic lab=TR}
C {lab_pin.sym} 1540 0 0 1 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1580 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MO1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l24 sig_type=std_logic lab=OX}
C {lab_pin.sym} 1800 0 0 1 {name=l25 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1840 30 0 0 {name=l26 sig_type=std_logic lab=TO}
C {lab_pin.sym} 1840 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MO2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l28 sig_type=std_logic lab=OY}
C {lab_pin.sym} -20 220 0 1 {name=l29 sig_type=std_logic lab=REP}
C {lab_pin.sym} 20 250 0 0 {name=l30 sig_type=std_logic lab=TO}
C {lab_pin.sym} 20 220 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 220 0 0 {name=MO3 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l32 sig_type=std_logic lab=OX}
C {lab_pin.sym} 240 220 0 1 {name=l33 sig_type=std_logic lab=OX}
C {lab_pin.sym} 280 190 0 0 {name=l34 sig_type=std_logic lab=VDB}
C {lab_pin.sym} 280 220 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 220 0 0 {name=MO4 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 250 0 0 {name=l36 sig_type=std_logic lab=OY}
C {lab_pin.sym} 500 220 0 1 {name=l37 sig_type=std_logic lab=OX}
C {lab_pin.sym} 540 190 0 0 {name=l38 sig_type=std_logic lab=VDB}
C {lab_pin.sym} 540 220 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 220 0 0 {name=RO L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 190 0 0 {name=l40 sig_type=std_logic lab=TO}
C {lab_pin.sym} 780 250 0 0 {name=l41 sig_type=std_logic lab=DO}
C {lab_pin.sym} 760 220 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MEN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l43 sig_type=std_logic lab=DO}
C {lab_pin.sym} 1020 220 0 1 {name=l44 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 250 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 220 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 220 0 0 {name=MPB W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 250 0 0 {name=l47 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1280 220 0 1 {name=l48 sig_type=std_logic lab=OY}
C {lab_pin.sym} 1320 190 0 0 {name=l49 sig_type=std_logic lab=VDB}
C {lab_pin.sym} 1320 220 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=MND W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l51 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1540 220 0 1 {name=l52 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1580 250 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 220 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 220 0 0 {name=MCY W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 250 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 220 0 1 {name=l56 sig_type=std_logic lab=OY}
C {lab_pin.sym} 1840 190 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 220 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MDY W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l59 sig_type=std_logic lab=OY}
C {lab_pin.sym} -20 440 0 1 {name=l60 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 410 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 440 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 440 0 0 {name=MHB W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 470 0 0 {name=l63 sig_type=std_logic lab=VDB}
C {lab_pin.sym} 240 440 0 1 {name=l64 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 280 410 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 440 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 440 0 0 {name=MDN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l67 sig_type=std_logic lab=NB}
C {lab_pin.sym} 500 440 0 1 {name=l68 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 470 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 440 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=MS0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l71 sig_type=std_logic lab=NB}
C {lab_pin.sym} 760 440 0 1 {name=l72 sig_type=std_logic lab=L0}
C {lab_pin.sym} 800 470 0 0 {name=l73 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 800 440 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=MZ0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l75 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 1020 440 0 1 {name=l76 sig_type=std_logic lab=L0B}
C {lab_pin.sym} 1060 470 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 440 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MS1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l79 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1280 440 0 1 {name=l80 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1320 470 0 0 {name=l81 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1320 440 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=MZ1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 410 0 0 {name=l83 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1540 440 0 1 {name=l84 sig_type=std_logic lab=L1B}
C {lab_pin.sym} 1580 470 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 440 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 440 0 0 {name=MS2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 410 0 0 {name=l87 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1800 440 0 1 {name=l88 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1840 470 0 0 {name=l89 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1840 440 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MZ2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l91 sig_type=std_logic lab=NB2}
C {lab_pin.sym} -20 660 0 1 {name=l92 sig_type=std_logic lab=L2B}
C {lab_pin.sym} 20 690 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=MS3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l95 sig_type=std_logic lab=NB}
C {lab_pin.sym} 240 660 0 1 {name=l96 sig_type=std_logic lab=L3}
C {lab_pin.sym} 280 690 0 0 {name=l97 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 280 660 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=MZ3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l99 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 500 660 0 1 {name=l100 sig_type=std_logic lab=L3B}
C {lab_pin.sym} 540 690 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 660 0 0 {name=l102 sig_type=std_logic lab=VSS}
