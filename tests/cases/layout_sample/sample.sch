v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {layout_sample: two inverter taps (delay-line stand-in) in a guard ring, res_high_po + MIM RC load} -200 -250 0 0 0.35 0.35 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p3 lab=IN}
C {opin.sym} -200 90 0 0 {name=p4 lab=TAP1}
C {opin.sym} -200 120 0 0 {name=p5 lab=TAP2}
C {opin.sym} -200 150 0 0 {name=p6 lab=ROUT}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=TAP1}
C {lab_pin.sym} 80 100 0 1 {name=l2 lab=IN}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l5 lab=TAP1}
C {lab_pin.sym} 80 -100 0 1 {name=l6 lab=IN}
C {lab_pin.sym} 120 -130 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 120 -100 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 100 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 70 0 0 {name=l9 lab=TAP2}
C {lab_pin.sym} 340 100 0 1 {name=l10 lab=TAP1}
C {lab_pin.sym} 380 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 -100 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -70 0 0 {name=l13 lab=TAP2}
C {lab_pin.sym} 340 -100 0 1 {name=l14 lab=TAP1}
C {lab_pin.sym} 380 -130 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 0 0 0 {name=R1 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=TAP2}
C {lab_pin.sym} 620 30 0 0 {name=l18 lab=ROUT}
C {lab_pin.sym} 600 0 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 0 0 0 {name=C1 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l20 lab=ROUT}
C {lab_pin.sym} 820 30 0 0 {name=l21 lab=VSS}
