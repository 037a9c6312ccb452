v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outstage: MIM output coupling to OUTP/OUTN (100 ohm diff load off-chip) and VDD-VSS MIM decoupling} -700 -200 0 0 0.35 0.35 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p3 lab=XP}
C {ipin.sym} -200 90 0 0 {name=p4 lab=XN}
C {opin.sym} -200 120 0 0 {name=p5 lab=OUTP}
C {opin.sym} -200 150 0 0 {name=p6 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=COP W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l7 lab=XP}
C {lab_pin.sym} 100 130 0 0 {name=l8 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 100 0 0 {name=CON W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 70 0 0 {name=l10 lab=XN}
C {lab_pin.sym} 360 130 0 0 {name=l11 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 100 0 0 {name=CDEC W=30 L=30 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 620 130 0 0 {name=l14 lab=VSS}
