v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gilbert: current-mode double-balanced Gilbert cell; tails XMTA/XMTB mirror SA/SB x K; res_high_po loads} -700 -200 0 0 0.35 0.35 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 90 0 0 {name=p4 lab=SA}
C {ipin.sym} -200 120 0 0 {name=p5 lab=SB}
C {ipin.sym} -200 150 0 0 {name=p6 lab=LOP}
C {ipin.sym} -200 180 0 0 {name=p7 lab=LON}
C {opin.sym} -200 210 0 0 {name=p8 lab=XP}
C {opin.sym} -200 240 0 0 {name=p9 lab=XN}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MNEN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 80 100 0 1 {name=l11 lab=EN}
C {lab_pin.sym} 120 130 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 100 0 0 {name=MPEN W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 130 0 0 {name=l15 lab=ENB}
C {lab_pin.sym} 340 100 0 1 {name=l16 lab=EN}
C {lab_pin.sym} 380 70 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MDA W=3 L=0.35 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l20 lab=SA}
C {lab_pin.sym} 600 100 0 1 {name=l21 lab=SA}
C {lab_pin.sym} 640 130 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 640 100 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=MDB W=3 L=0.35 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l25 lab=SB}
C {lab_pin.sym} 860 100 0 1 {name=l26 lab=SB}
C {lab_pin.sym} 900 130 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 900 100 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 0 {name=MTA W=3 L=0.35 nf=1 mult=72 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 70 0 0 {name=l30 lab=CA}
C {lab_pin.sym} 1120 100 0 1 {name=l31 lab=SA}
C {lab_pin.sym} 1160 130 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1160 100 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MTB W=3 L=0.35 nf=1 mult=72 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l35 lab=CB}
C {lab_pin.sym} 1380 100 0 1 {name=l36 lab=SB}
C {lab_pin.sym} 1420 130 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1420 100 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 100 0 0 {name=MOFFA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 70 0 0 {name=l40 lab=SA}
C {lab_pin.sym} 1640 100 0 1 {name=l41 lab=ENB}
C {lab_pin.sym} 1680 130 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1680 100 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 100 0 0 {name=MOFFB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 70 0 0 {name=l45 lab=SB}
C {lab_pin.sym} 1900 100 0 1 {name=l46 lab=ENB}
C {lab_pin.sym} 1940 130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1940 100 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=MQ1 W=5 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l50 lab=XP}
C {lab_pin.sym} 80 320 0 1 {name=l51 lab=GLP}
C {lab_pin.sym} 120 350 0 0 {name=l52 lab=CA}
C {lab_pin.sym} 120 320 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 320 0 0 {name=MQ2 W=5 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l55 lab=XN}
C {lab_pin.sym} 340 320 0 1 {name=l56 lab=GLN}
C {lab_pin.sym} 380 350 0 0 {name=l57 lab=CA}
C {lab_pin.sym} 380 320 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 320 0 0 {name=MQ3 W=5 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l60 lab=XN}
C {lab_pin.sym} 600 320 0 1 {name=l61 lab=GLP}
C {lab_pin.sym} 640 350 0 0 {name=l62 lab=CB}
C {lab_pin.sym} 640 320 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 320 0 0 {name=MQ4 W=5 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 290 0 0 {name=l65 lab=XP}
C {lab_pin.sym} 860 320 0 1 {name=l66 lab=GLN}
C {lab_pin.sym} 900 350 0 0 {name=l67 lab=CB}
C {lab_pin.sym} 900 320 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1140 320 0 0 {name=RLP L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 290 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1140 350 0 0 {name=l71 lab=XP}
C {lab_pin.sym} 1120 320 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 320 0 0 {name=RLN L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 290 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1400 350 0 0 {name=l75 lab=XN}
C {lab_pin.sym} 1380 320 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 320 0 0 {name=CLP W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1660 290 0 0 {name=l78 lab=LOP}
C {lab_pin.sym} 1660 350 0 0 {name=l79 lab=GLP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 320 0 0 {name=CLN W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1920 290 0 0 {name=l81 lab=LON}
C {lab_pin.sym} 1920 350 0 0 {name=l82 lab=GLN}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 540 0 0 {name=RBP L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 510 0 0 {name=l84 lab=VCM}
C {lab_pin.sym} 100 570 0 0 {name=l85 lab=GLP}
C {lab_pin.sym} 80 540 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 540 0 0 {name=RBN L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 510 0 0 {name=l88 lab=VCM}
C {lab_pin.sym} 360 570 0 0 {name=l89 lab=GLN}
C {lab_pin.sym} 340 540 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 540 0 0 {name=MCMEN W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l92 lab=VDDC}
C {lab_pin.sym} 600 540 0 1 {name=l93 lab=ENB}
C {lab_pin.sym} 640 510 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 640 540 0 0 {name=l95 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 540 0 0 {name=RT L=28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 880 510 0 0 {name=l97 lab=VDDC}
C {lab_pin.sym} 880 570 0 0 {name=l98 lab=VCM}
C {lab_pin.sym} 860 540 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 540 0 0 {name=RB L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 510 0 0 {name=l101 lab=VCM}
C {lab_pin.sym} 1140 570 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1120 540 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 540 0 0 {name=CCM W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 510 0 0 {name=l105 lab=VCM}
C {lab_pin.sym} 1400 570 0 0 {name=l106 lab=VSS}
