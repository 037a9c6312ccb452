v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo_div2: TSPC (Yuan-Svensson 9T) divide-by-2, D = its own inverted output DQ; buffered Q; EN low: hvt header off} -700 -260 0 0 0.35 0.35 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 90 0 0 {name=p4 lab=CKI}
C {opin.sym} -200 120 0 0 {name=p5 lab=Q}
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 100 0 0 {name=MH W=2 L=0.15 nf=1 mult=2 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 600 100 0 1 {name=l10 lab=ENB}
C {lab_pin.sym} 640 130 0 0 {name=l11 lab=VDDL}
C {lab_pin.sym} 640 100 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 880 100 0 0 {name=M1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l13 lab=VDDL}
C {lab_pin.sym} 860 100 0 1 {name=l14 lab=DQ}
C {lab_pin.sym} 900 130 0 0 {name=l15 lab=N1}
C {lab_pin.sym} 900 100 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1140 100 0 0 {name=M2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 70 0 0 {name=l17 lab=N1}
C {lab_pin.sym} 1120 100 0 1 {name=l18 lab=CKI}
C {lab_pin.sym} 1160 130 0 0 {name=l19 lab=X}
C {lab_pin.sym} 1160 100 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l21 lab=X}
C {lab_pin.sym} 1380 100 0 1 {name=l22 lab=DQ}
C {lab_pin.sym} 1420 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1420 100 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 100 0 0 {name=M4 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 70 0 0 {name=l25 lab=VDDL}
C {lab_pin.sym} 1640 100 0 1 {name=l26 lab=CKI}
C {lab_pin.sym} 1680 130 0 0 {name=l27 lab=Y}
C {lab_pin.sym} 1680 100 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 100 0 0 {name=M5 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 70 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 1900 100 0 1 {name=l30 lab=X}
C {lab_pin.sym} 1940 130 0 0 {name=l31 lab=N2}
C {lab_pin.sym} 1940 100 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=M6 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l33 lab=N2}
C {lab_pin.sym} 80 320 0 1 {name=l34 lab=CKI}
C {lab_pin.sym} 120 350 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 120 320 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 320 0 0 {name=M7 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l37 lab=VDDL}
C {lab_pin.sym} 340 320 0 1 {name=l38 lab=Y}
C {lab_pin.sym} 380 350 0 0 {name=l39 lab=DQ}
C {lab_pin.sym} 380 320 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 320 0 0 {name=M8 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l41 lab=DQ}
C {lab_pin.sym} 600 320 0 1 {name=l42 lab=CKI}
C {lab_pin.sym} 640 350 0 0 {name=l43 lab=N3}
C {lab_pin.sym} 640 320 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 320 0 0 {name=M9 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 290 0 0 {name=l45 lab=N3}
C {lab_pin.sym} 860 320 0 1 {name=l46 lab=Y}
C {lab_pin.sym} 900 350 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 900 320 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1140 320 0 0 {name=MPO W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 290 0 0 {name=l49 lab=VDDL}
C {lab_pin.sym} 1120 320 0 1 {name=l50 lab=DQ}
C {lab_pin.sym} 1160 350 0 0 {name=l51 lab=Q}
C {lab_pin.sym} 1160 320 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MNO W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l53 lab=Q}
C {lab_pin.sym} 1380 320 0 1 {name=l54 lab=DQ}
C {lab_pin.sym} 1420 350 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 320 0 0 {name=l56 lab=VSS}
