v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctbv_bias: CTAT current VBE/R2 (OTA V-I) + PTAT mirror (PGP) summed per line into NBk/PBk; line off -> NB=VDD PB=VSS; NBk = diode node NBDk through RFk (res_high_po_0p35 L 28.5, 29 kohm) into MOS cap MCNk (nfet W 5.5 L 15.5 x2 to VSS): bias-line noise filter. RFk is res_high_po, not res_xhigh_po: NBk has no DC path but RFk, and the xhigh_po voltage-coefficient fit turns into a negative resistance past ~60 V across an L 4 device, which let the .op settle at NB3 = -376 V (ss/hh -40 C); the high_po model is linear} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=EN}
C {ipin.sym} -300 30 0 0 {name=p1 lab=ENB}
C {ipin.sym} -300 60 0 0 {name=p2 lab=L0}
C {ipin.sym} -300 90 0 0 {name=p3 lab=L1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=L2}
C {ipin.sym} -300 150 0 0 {name=p5 lab=L3}
C {ipin.sym} -300 180 0 0 {name=p6 lab=L0B}
C {ipin.sym} -300 210 0 0 {name=p7 lab=L1B}
C {ipin.sym} -300 240 0 0 {name=p8 lab=L2B}
C {ipin.sym} -300 270 0 0 {name=p9 lab=L3B}
C {ipin.sym} -300 300 0 0 {name=p10 lab=PGP}
C {ipin.sym} -300 330 0 0 {name=p11 lab=NBP}
C {ipin.sym} -300 360 0 0 {name=p12 lab=VBE}
C {opin.sym} -300 390 0 0 {name=p13 lab=NB0}
C {opin.sym} -300 420 0 0 {name=p14 lab=NB1}
C {opin.sym} -300 450 0 0 {name=p15 lab=NB2}
C {opin.sym} -300 480 0 0 {name=p16 lab=NB3}
C {opin.sym} -300 510 0 0 {name=p17 lab=PB0}
C {opin.sym} -300 540 0 0 {name=p18 lab=PB1}
C {opin.sym} -300 570 0 0 {name=p19 lab=PB2}
C {opin.sym} -300 600 0 0 {name=p20 lab=PB3}
C {iopin.sym} -300 630 0 0 {name=p21 lab=VDD}
C {iopin.sym} -300 660 0 0 {name=p22 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TL}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN2 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=VBE}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=TL}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=D1}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=D1}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP4 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=D1}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=TL}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPC W=5 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=R2 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 1200 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l28 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 1400 30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPE1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l30 sig_type=std_logic lab=PGC}
C {lab_pin.sym} -20 160 0 0 {name=l31 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 130 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MPP0 W=0.625 L=1 nf=1 mult=70 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l34 sig_type=std_logic lab=NBD0}
C {lab_pin.sym} 180 160 0 0 {name=l35 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 220 130 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 160 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MPQ0 W=0.625 L=1 nf=1 mult=59 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l38 sig_type=std_logic lab=NBD0}
C {lab_pin.sym} 380 160 0 0 {name=l39 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 420 130 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 160 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MND0 W=2 L=0.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l42 sig_type=std_logic lab=NBD0}
C {lab_pin.sym} 580 160 0 0 {name=l43 sig_type=std_logic lab=NBD0}
C {lab_pin.sym} 620 190 0 0 {name=l44 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 620 160 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MNW0 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l46 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 780 160 0 0 {name=l47 sig_type=std_logic lab=L0}
C {lab_pin.sym} 820 190 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 160 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MPU0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l50 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 980 160 0 0 {name=l51 sig_type=std_logic lab=L0}
C {lab_pin.sym} 1020 130 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 160 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MNM0 W=2 L=0.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l54 sig_type=std_logic lab=PB0}
C {lab_pin.sym} 1180 160 0 0 {name=l55 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 1220 190 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 160 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=MPD0 W=4 L=0.3 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l58 sig_type=std_logic lab=PB0}
C {lab_pin.sym} 1380 160 0 0 {name=l59 sig_type=std_logic lab=PB0}
C {lab_pin.sym} 1420 130 0 0 {name=l60 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 1420 160 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPW0 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l62 sig_type=std_logic lab=SP0}
C {lab_pin.sym} -20 320 0 0 {name=l63 sig_type=std_logic lab=L0B}
C {lab_pin.sym} 20 290 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 320 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=MPP1 W=0.625 L=1 nf=1 mult=13 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 350 0 0 {name=l66 sig_type=std_logic lab=NBD1}
C {lab_pin.sym} 180 320 0 0 {name=l67 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 220 290 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 320 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MPQ1 W=0.625 L=1 nf=1 mult=26 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l70 sig_type=std_logic lab=NBD1}
C {lab_pin.sym} 380 320 0 0 {name=l71 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 420 290 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 320 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MND1 W=2 L=0.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l74 sig_type=std_logic lab=NBD1}
C {lab_pin.sym} 580 320 0 0 {name=l75 sig_type=std_logic lab=NBD1}
C {lab_pin.sym} 620 350 0 0 {name=l76 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 620 320 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MNW1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l78 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 780 320 0 0 {name=l79 sig_type=std_logic lab=L1}
C {lab_pin.sym} 820 350 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 320 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MPU1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 350 0 0 {name=l82 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 980 320 0 0 {name=l83 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1020 290 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 320 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MNM1 W=2 L=0.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l86 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 1180 320 0 0 {name=l87 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1220 350 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 320 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 320 0 0 {name=MPD1 W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l90 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 1380 320 0 0 {name=l91 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 1420 290 0 0 {name=l92 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1420 320 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPW1 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l94 sig_type=std_logic lab=SP1}
C {lab_pin.sym} -20 480 0 0 {name=l95 sig_type=std_logic lab=L1B}
C {lab_pin.sym} 20 450 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MPP2 W=0.625 L=1 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l98 sig_type=std_logic lab=NBD2}
C {lab_pin.sym} 180 480 0 0 {name=l99 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 220 450 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 480 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=MPQ2 W=0.625 L=1 nf=1 mult=19 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 510 0 0 {name=l102 sig_type=std_logic lab=NBD2}
C {lab_pin.sym} 380 480 0 0 {name=l103 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 420 450 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 480 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=MND2 W=2 L=0.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l106 sig_type=std_logic lab=NBD2}
C {lab_pin.sym} 580 480 0 0 {name=l107 sig_type=std_logic lab=NBD2}
C {lab_pin.sym} 620 510 0 0 {name=l108 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 620 480 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MNW2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l110 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 780 480 0 0 {name=l111 sig_type=std_logic lab=L2}
C {lab_pin.sym} 820 510 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 480 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 480 0 0 {name=MPU2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 510 0 0 {name=l114 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 980 480 0 0 {name=l115 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1020 450 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 480 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MNM2 W=2 L=0.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l118 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1180 480 0 0 {name=l119 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1220 510 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 480 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 480 0 0 {name=MPD2 W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l122 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1380 480 0 0 {name=l123 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1420 450 0 0 {name=l124 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 1420 480 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPW2 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l126 sig_type=std_logic lab=SP2}
C {lab_pin.sym} -20 640 0 0 {name=l127 sig_type=std_logic lab=L2B}
C {lab_pin.sym} 20 610 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 640 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=MPP3 W=0.625 L=1 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l130 sig_type=std_logic lab=NBD3}
C {lab_pin.sym} 180 640 0 0 {name=l131 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 220 610 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 640 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=MPQ3 W=0.625 L=1 nf=1 mult=18 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l134 sig_type=std_logic lab=NBD3}
C {lab_pin.sym} 380 640 0 0 {name=l135 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 420 610 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 640 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=MND3 W=2 L=0.3 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 610 0 0 {name=l138 sig_type=std_logic lab=NBD3}
C {lab_pin.sym} 580 640 0 0 {name=l139 sig_type=std_logic lab=NBD3}
C {lab_pin.sym} 620 670 0 0 {name=l140 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 620 640 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=MNW3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 610 0 0 {name=l142 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 780 640 0 0 {name=l143 sig_type=std_logic lab=L3}
C {lab_pin.sym} 820 670 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 640 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 640 0 0 {name=MPU3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l146 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 980 640 0 0 {name=l147 sig_type=std_logic lab=L3}
C {lab_pin.sym} 1020 610 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 640 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=MNM3 W=2 L=0.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l150 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 1180 640 0 0 {name=l151 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 1220 670 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 640 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=MPD3 W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l154 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 1380 640 0 0 {name=l155 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 1420 610 0 0 {name=l156 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 1420 640 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPW3 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l158 sig_type=std_logic lab=SP3}
C {lab_pin.sym} -20 800 0 0 {name=l159 sig_type=std_logic lab=L3B}
C {lab_pin.sym} 20 770 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 160 0 0 {name=RF0 L=28.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 130 0 0 {name=l1000 sig_type=std_logic lab=NBD0}
C {lab_pin.sym} 1600 190 0 0 {name=l1001 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 1580 160 0 0 {name=l1002 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=MCN0 W=5.5 L=15.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 0 {name=l1003 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 160 0 0 {name=l1004 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 1820 190 0 0 {name=l1005 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 160 0 0 {name=l1006 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 320 0 0 {name=RF1 L=28.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 290 0 0 {name=l1010 sig_type=std_logic lab=NBD1}
C {lab_pin.sym} 1600 350 0 0 {name=l1011 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1580 320 0 0 {name=l1012 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MCN1 W=5.5 L=15.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l1013 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 320 0 0 {name=l1014 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1820 350 0 0 {name=l1015 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 320 0 0 {name=l1016 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 480 0 0 {name=RF2 L=28.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 450 0 0 {name=l1020 sig_type=std_logic lab=NBD2}
C {lab_pin.sym} 1600 510 0 0 {name=l1021 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1580 480 0 0 {name=l1022 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=MCN2 W=5.5 L=15.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l1023 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 480 0 0 {name=l1024 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1820 510 0 0 {name=l1025 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 480 0 0 {name=l1026 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 640 0 0 {name=RF3 L=28.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 610 0 0 {name=l1030 sig_type=std_logic lab=NBD3}
C {lab_pin.sym} 1600 670 0 0 {name=l1031 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 1580 640 0 0 {name=l1032 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=MCN3 W=5.5 L=15.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 610 0 0 {name=l1033 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 640 0 0 {name=l1034 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 1820 670 0 0 {name=l1035 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 640 0 0 {name=l1036 sig_type=std_logic lab=VSS}
