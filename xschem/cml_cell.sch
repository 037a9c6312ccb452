v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_cell: nfet pair, res_high_po loads RL, tail 2 units of the replica bias (I*R held by cml_bias), nfet MOS caps CW x CL on each output set the delay (RC, ln2 R C)} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=INP}
C {ipin.sym} -400 -170 0 0 {name=p1 lab=INN}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=NB}
C {opin.sym} -400 -110 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -80 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RLP L=RL model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 0 0 0 {name=RLN L=RL model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 240 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNP W=WP L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l6 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 0 0 1 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 540 30 0 0 {name=l8 sig_type=std_logic lab=TS}
C {lab_pin.sym} 540 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNN W=WP L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l10 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 760 0 0 1 {name=l11 sig_type=std_logic lab=INN}
C {lab_pin.sym} 800 30 0 0 {name=l12 sig_type=std_logic lab=TS}
C {lab_pin.sym} 800 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MT W=2 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l14 sig_type=std_logic lab=TS}
C {lab_pin.sym} 1020 0 0 1 {name=l15 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1060 30 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MCP W=CW L=CL nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l19 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1320 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MCN W=CW L=CL nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 0 0 1 {name=l23 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1580 30 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l25 sig_type=std_logic lab=VSS}
