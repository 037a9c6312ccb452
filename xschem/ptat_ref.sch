v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat_ref: pnp_05v5 1:8 dVbe/R PTAT core, OTA-forced; IREF_DAC SOURCES 2x branch current} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=EN}
C {ipin.sym} -300 30 0 0 {name=p1 lab=ENB}
C {opin.sym} -300 60 0 0 {name=p2 lab=IREF_DAC}
C {opin.sym} -300 90 0 0 {name=p3 lab=PGP}
C {opin.sym} -300 120 0 0 {name=p4 lab=NBP}
C {opin.sym} -300 150 0 0 {name=p5 lab=VBE}
C {iopin.sym} -300 180 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 210 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA W=5 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=VBE}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPB W=5 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=BT}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=R1 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=BT}
C {lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=B8}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 600 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -30 0 0 {name=l14 sig_type=std_logic lab=VBE}
C {sky130_fd_pr/pnp_05v5.sym} 800 0 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=B8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MN1 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l18 sig_type=std_logic lab=D1}
C {lab_pin.sym} 980 0 0 0 {name=l19 sig_type=std_logic lab=BT}
C {lab_pin.sym} 1020 30 0 0 {name=l20 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1020 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN2 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l22 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 1180 0 0 0 {name=l23 sig_type=std_logic lab=VBE}
C {lab_pin.sym} 1220 30 0 0 {name=l24 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1220 0 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP3 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l26 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1380 0 0 0 {name=l27 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1420 -30 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP4 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l30 sig_type=std_logic lab=PGP}
C {lab_pin.sym} -20 160 0 0 {name=l31 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 130 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MN5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l34 sig_type=std_logic lab=TL}
C {lab_pin.sym} 180 160 0 0 {name=l35 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 220 190 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 160 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MP6 W=5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l38 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 380 160 0 0 {name=l39 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 420 130 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 160 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MN7 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l42 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 580 160 0 0 {name=l43 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 620 190 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 160 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 160 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l46 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 800 190 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MPS1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l48 sig_type=std_logic lab=SU}
C {lab_pin.sym} 980 160 0 0 {name=l49 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 130 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 160 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MNS2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l52 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1180 160 0 0 {name=l53 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 1220 190 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 160 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MNS3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l56 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 1380 160 0 0 {name=l57 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1420 190 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 160 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNS4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l60 sig_type=std_logic lab=SU}
C {lab_pin.sym} -20 320 0 0 {name=l61 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 350 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 320 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=MPE1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 350 0 0 {name=l64 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 180 320 0 0 {name=l65 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 290 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 320 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MNE2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l68 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 380 320 0 0 {name=l69 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 350 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 320 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=MPO W=5 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 350 0 0 {name=l72 sig_type=std_logic lab=IREF_DAC}
C {lab_pin.sym} 580 320 0 0 {name=l73 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 620 290 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 320 0 0 {name=l75 sig_type=std_logic lab=VDD}
