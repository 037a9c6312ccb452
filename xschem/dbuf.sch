v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dbuf: two-inverter drivers from the tap pulses to the DAC cells, sized with the cell weight (the weight-4 cell's switch gates load 4x); hvt pfets hold the idle-low outputs' leakage down} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=DI1}
C {ipin.sym} -400 -170 0 0 {name=p1 lab=DI2}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=DI3}
C {ipin.sym} -400 -110 0 0 {name=p3 lab=DI4}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=DI5}
C {opin.sym} -400 -50 0 0 {name=p5 lab=D1}
C {opin.sym} -400 -20 0 0 {name=p6 lab=D2}
C {opin.sym} -400 10 0 0 {name=p7 lab=D3}
C {opin.sym} -400 40 0 0 {name=p8 lab=D4}
C {opin.sym} -400 70 0 0 {name=p9 lab=D5}
C {iopin.sym} -400 100 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 130 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNA1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l0 sig_type=std_logic lab=db1}
C {lab_pin.sym} -20 300 0 1 {name=l1 sig_type=std_logic lab=DI1}
C {lab_pin.sym} 20 330 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 100 0 0 {name=MPA1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l4 sig_type=std_logic lab=db1}
C {lab_pin.sym} -20 100 0 1 {name=l5 sig_type=std_logic lab=DI1}
C {lab_pin.sym} 20 70 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 100 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 300 0 0 {name=MNB1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 270 0 0 {name=l8 sig_type=std_logic lab=D1}
C {lab_pin.sym} 140 300 0 1 {name=l9 sig_type=std_logic lab=db1}
C {lab_pin.sym} 180 330 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 100 0 0 {name=MPB1 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 180 130 0 0 {name=l12 sig_type=std_logic lab=D1}
C {lab_pin.sym} 140 100 0 1 {name=l13 sig_type=std_logic lab=db1}
C {lab_pin.sym} 180 70 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=MNA2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=l16 sig_type=std_logic lab=db2}
C {lab_pin.sym} 300 300 0 1 {name=l17 sig_type=std_logic lab=DI2}
C {lab_pin.sym} 340 330 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 300 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 100 0 0 {name=MPA2 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 340 130 0 0 {name=l20 sig_type=std_logic lab=db2}
C {lab_pin.sym} 300 100 0 1 {name=l21 sig_type=std_logic lab=DI2}
C {lab_pin.sym} 340 70 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 100 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=MNB2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l24 sig_type=std_logic lab=D2}
C {lab_pin.sym} 460 300 0 1 {name=l25 sig_type=std_logic lab=db2}
C {lab_pin.sym} 500 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 300 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 100 0 0 {name=MPB2 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 500 130 0 0 {name=l28 sig_type=std_logic lab=D2}
C {lab_pin.sym} 460 100 0 1 {name=l29 sig_type=std_logic lab=db2}
C {lab_pin.sym} 500 70 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 100 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=MNA3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=l32 sig_type=std_logic lab=db3}
C {lab_pin.sym} 620 300 0 1 {name=l33 sig_type=std_logic lab=DI3}
C {lab_pin.sym} 660 330 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 300 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 100 0 0 {name=MPA3 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 130 0 0 {name=l36 sig_type=std_logic lab=db3}
C {lab_pin.sym} 620 100 0 1 {name=l37 sig_type=std_logic lab=DI3}
C {lab_pin.sym} 660 70 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 100 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNB3 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l40 sig_type=std_logic lab=D3}
C {lab_pin.sym} 780 300 0 1 {name=l41 sig_type=std_logic lab=db3}
C {lab_pin.sym} 820 330 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 100 0 0 {name=MPB3 W=24 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l44 sig_type=std_logic lab=D3}
C {lab_pin.sym} 780 100 0 1 {name=l45 sig_type=std_logic lab=db3}
C {lab_pin.sym} 820 70 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 100 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=MNA4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l48 sig_type=std_logic lab=db4}
C {lab_pin.sym} 940 300 0 1 {name=l49 sig_type=std_logic lab=DI4}
C {lab_pin.sym} 980 330 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 100 0 0 {name=MPA4 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 980 130 0 0 {name=l52 sig_type=std_logic lab=db4}
C {lab_pin.sym} 940 100 0 1 {name=l53 sig_type=std_logic lab=DI4}
C {lab_pin.sym} 980 70 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 100 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 300 0 0 {name=MNB4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 270 0 0 {name=l56 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1100 300 0 1 {name=l57 sig_type=std_logic lab=db4}
C {lab_pin.sym} 1140 330 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 300 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 100 0 0 {name=MPB4 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1140 130 0 0 {name=l60 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1100 100 0 1 {name=l61 sig_type=std_logic lab=db4}
C {lab_pin.sym} 1140 70 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 100 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 300 0 0 {name=MNA5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l64 sig_type=std_logic lab=db5}
C {lab_pin.sym} 1260 300 0 1 {name=l65 sig_type=std_logic lab=DI5}
C {lab_pin.sym} 1300 330 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 300 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1280 100 0 0 {name=MPA5 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1300 130 0 0 {name=l68 sig_type=std_logic lab=db5}
C {lab_pin.sym} 1260 100 0 1 {name=l69 sig_type=std_logic lab=DI5}
C {lab_pin.sym} 1300 70 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 100 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 300 0 0 {name=MNB5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 270 0 0 {name=l72 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1420 300 0 1 {name=l73 sig_type=std_logic lab=db5}
C {lab_pin.sym} 1460 330 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 300 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 100 0 0 {name=MPB5 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1460 130 0 0 {name=l76 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1420 100 0 1 {name=l77 sig_type=std_logic lab=db5}
C {lab_pin.sym} 1460 70 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 100 0 0 {name=l79 sig_type=std_logic lab=VDD}
