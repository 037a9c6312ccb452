v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell: starved inverter (n-starve NB sets the rising-tap delay) + fast pfet-skewed inverter (sharp edges, high trip point); PB side only resets; MC (MOS cap) and an 8x starve device (MNS0 W 4->32, MN0 2->8): the delay is set by device C the layout does not add to, more charge per edge lowers jitter; MP1 16 and MPS1 at L 0.15: sharper OUT, less sensitive to the tap load (0.8 ps/fF, was 1.7); reset side scaled with it (MPS0 8/0.15, MP0 4, MN1 1: MP0 8 with MPS0 16 stopped the ss/hh -40 C transient, timestep too small) so a 5 ns trigger period resets the line: the delay is set by C the layout does not add, and more charge per edge lowers jitter. Instance order = layout order (MID devices adjacent)} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IN}
C {ipin.sym} -300 30 0 0 {name=p1 lab=NB}
C {ipin.sym} -300 60 0 0 {name=p2 lab=PB}
C {opin.sym} -300 90 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 150 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS1 W=40 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=xp1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=MID}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=MID}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNS1 W=10 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MC W=3 L=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=MID}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP0 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=MID}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=xp0}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPS0 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l25 sig_type=std_logic lab=xp0}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN0 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=xn0}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNS0 W=32 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 sig_type=std_logic lab=xn0}
C {lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1620 30 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
