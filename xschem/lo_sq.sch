v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo_sq: LO squarer: own MIM coupling from LOP/LON, self-biased inverters (res_high_po feedback), cross-coupled keeper, rail-to-rail CK/CKB; EN low: hvt header off} -700 -260 0 0 0.35 0.35 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 90 0 0 {name=p4 lab=LOP}
C {ipin.sym} -200 120 0 0 {name=p5 lab=LON}
C {opin.sym} -200 150 0 0 {name=p6 lab=CK}
C {opin.sym} -200 180 0 0 {name=p7 lab=CKB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 100 0 0 {name=MENP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 1 {name=l2 lab=EN}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 100 0 0 {name=MENN W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 70 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 340 100 0 1 {name=l6 lab=EN}
C {lab_pin.sym} 380 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 100 0 0 {name=MH W=5 L=0.15 nf=1 mult=2 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 600 100 0 1 {name=l10 lab=ENB}
C {lab_pin.sym} 640 130 0 0 {name=l11 lab=VDDL}
C {lab_pin.sym} 640 100 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 100 0 0 {name=CCP W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 880 70 0 0 {name=l13 lab=LOP}
C {lab_pin.sym} 880 130 0 0 {name=l14 lab=AP}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 100 0 0 {name=RFP L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 70 0 0 {name=l15 lab=AP}
C {lab_pin.sym} 1140 130 0 0 {name=l16 lab=BP}
C {lab_pin.sym} 1120 100 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 100 0 0 {name=MP1P W=3.78 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l18 lab=VDDL}
C {lab_pin.sym} 1380 100 0 1 {name=l19 lab=AP}
C {lab_pin.sym} 1420 130 0 0 {name=l20 lab=BP}
C {lab_pin.sym} 1420 100 0 0 {name=l21 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 100 0 0 {name=MN1P W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 70 0 0 {name=l22 lab=BP}
C {lab_pin.sym} 1640 100 0 1 {name=l23 lab=AP}
C {lab_pin.sym} 1680 130 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1680 100 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 100 0 0 {name=MP2P W=3.78 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 70 0 0 {name=l26 lab=VDDL}
C {lab_pin.sym} 1900 100 0 1 {name=l27 lab=BP}
C {lab_pin.sym} 1940 130 0 0 {name=l28 lab=CP}
C {lab_pin.sym} 1940 100 0 0 {name=l29 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=MN2P W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l30 lab=CP}
C {lab_pin.sym} 80 320 0 1 {name=l31 lab=BP}
C {lab_pin.sym} 120 350 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 120 320 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 320 0 0 {name=MP3P W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l34 lab=VDDL}
C {lab_pin.sym} 340 320 0 1 {name=l35 lab=CP}
C {lab_pin.sym} 380 350 0 0 {name=l36 lab=DP}
C {lab_pin.sym} 380 320 0 0 {name=l37 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 320 0 0 {name=MN3P W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l38 lab=DP}
C {lab_pin.sym} 600 320 0 1 {name=l39 lab=CP}
C {lab_pin.sym} 640 350 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 640 320 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 320 0 0 {name=MP4P W=5.04 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 290 0 0 {name=l42 lab=VDDL}
C {lab_pin.sym} 860 320 0 1 {name=l43 lab=DP}
C {lab_pin.sym} 900 350 0 0 {name=l44 lab=CKB}
C {lab_pin.sym} 900 320 0 0 {name=l45 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 320 0 0 {name=MN4P W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 290 0 0 {name=l46 lab=CKB}
C {lab_pin.sym} 1120 320 0 1 {name=l47 lab=DP}
C {lab_pin.sym} 1160 350 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1160 320 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 320 0 0 {name=CCN W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 290 0 0 {name=l50 lab=LON}
C {lab_pin.sym} 1400 350 0 0 {name=l51 lab=AN}
C {sky130_fd_pr/res_high_po_0p35.sym} 1660 320 0 0 {name=RFN L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 290 0 0 {name=l52 lab=AN}
C {lab_pin.sym} 1660 350 0 0 {name=l53 lab=BN}
C {lab_pin.sym} 1640 320 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 320 0 0 {name=MP1N W=3.78 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 290 0 0 {name=l55 lab=VDDL}
C {lab_pin.sym} 1900 320 0 1 {name=l56 lab=AN}
C {lab_pin.sym} 1940 350 0 0 {name=l57 lab=BN}
C {lab_pin.sym} 1940 320 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 540 0 0 {name=MN1N W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 510 0 0 {name=l59 lab=BN}
C {lab_pin.sym} 80 540 0 1 {name=l60 lab=AN}
C {lab_pin.sym} 120 570 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 120 540 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 540 0 0 {name=MP2N W=3.78 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 510 0 0 {name=l63 lab=VDDL}
C {lab_pin.sym} 340 540 0 1 {name=l64 lab=BN}
C {lab_pin.sym} 380 570 0 0 {name=l65 lab=CN}
C {lab_pin.sym} 380 540 0 0 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 540 0 0 {name=MN2N W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 510 0 0 {name=l67 lab=CN}
C {lab_pin.sym} 600 540 0 1 {name=l68 lab=BN}
C {lab_pin.sym} 640 570 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 640 540 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 540 0 0 {name=MP3N W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 510 0 0 {name=l71 lab=VDDL}
C {lab_pin.sym} 860 540 0 1 {name=l72 lab=CN}
C {lab_pin.sym} 900 570 0 0 {name=l73 lab=DN}
C {lab_pin.sym} 900 540 0 0 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 540 0 0 {name=MN3N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 510 0 0 {name=l75 lab=DN}
C {lab_pin.sym} 1120 540 0 1 {name=l76 lab=CN}
C {lab_pin.sym} 1160 570 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1160 540 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 540 0 0 {name=MP4N W=5.04 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l79 lab=VDDL}
C {lab_pin.sym} 1380 540 0 1 {name=l80 lab=DN}
C {lab_pin.sym} 1420 570 0 0 {name=l81 lab=CK}
C {lab_pin.sym} 1420 540 0 0 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 540 0 0 {name=MN4N W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 510 0 0 {name=l83 lab=CK}
C {lab_pin.sym} 1640 540 0 1 {name=l84 lab=DN}
C {lab_pin.sym} 1680 570 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1680 540 0 0 {name=l86 lab=VSS}
