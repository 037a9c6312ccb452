v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trig_win: WIN = buffered TRIG (opens the DAC/mixer window), TRIGD = TRIG through 8 inverters (starts the delay line later); pfets that are off while idle are hvt or L=0.5 (ff/125 C leakage)} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=TRIG}
C {opin.sym} -400 -170 0 0 {name=p1 lab=WIN}
C {opin.sym} -400 -140 0 0 {name=p2 lab=TRIGD}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNW1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l0 sig_type=std_logic lab=nw1}
C {lab_pin.sym} -20 300 0 1 {name=l1 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 20 330 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPW1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l4 sig_type=std_logic lab=nw1}
C {lab_pin.sym} -20 100 0 1 {name=l5 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 20 70 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 100 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 300 0 0 {name=MNW2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 270 0 0 {name=l8 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 140 300 0 1 {name=l9 sig_type=std_logic lab=nw1}
C {lab_pin.sym} 180 330 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 100 0 0 {name=MPW2 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 180 130 0 0 {name=l12 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 140 100 0 1 {name=l13 sig_type=std_logic lab=nw1}
C {lab_pin.sym} 180 70 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=MND0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=l16 sig_type=std_logic lab=nd0}
C {lab_pin.sym} 300 300 0 1 {name=l17 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 340 330 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 300 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 100 0 0 {name=MPD0 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 130 0 0 {name=l20 sig_type=std_logic lab=nd0}
C {lab_pin.sym} 300 100 0 1 {name=l21 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 340 70 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 100 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=MND1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l24 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 460 300 0 1 {name=l25 sig_type=std_logic lab=nd0}
C {lab_pin.sym} 500 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 300 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 100 0 0 {name=MPD1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 130 0 0 {name=l28 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 460 100 0 1 {name=l29 sig_type=std_logic lab=nd0}
C {lab_pin.sym} 500 70 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 100 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=MND2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=l32 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 620 300 0 1 {name=l33 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 660 330 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 300 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 100 0 0 {name=MPD2 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 130 0 0 {name=l36 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 620 100 0 1 {name=l37 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 660 70 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 100 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MND3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l40 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 780 300 0 1 {name=l41 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 820 330 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MPD3 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l44 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 780 100 0 1 {name=l45 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 820 70 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 100 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=MND4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l48 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 940 300 0 1 {name=l49 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 980 330 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 100 0 0 {name=MPD4 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 130 0 0 {name=l52 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 940 100 0 1 {name=l53 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 980 70 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 100 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 300 0 0 {name=MND5 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 270 0 0 {name=l56 sig_type=std_logic lab=nd5}
C {lab_pin.sym} 1100 300 0 1 {name=l57 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 1140 330 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 300 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 100 0 0 {name=MPD5 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 130 0 0 {name=l60 sig_type=std_logic lab=nd5}
C {lab_pin.sym} 1100 100 0 1 {name=l61 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 1140 70 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 100 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 300 0 0 {name=MND6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l64 sig_type=std_logic lab=nd6}
C {lab_pin.sym} 1260 300 0 1 {name=l65 sig_type=std_logic lab=nd5}
C {lab_pin.sym} 1300 330 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 300 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 100 0 0 {name=MPD6 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 130 0 0 {name=l68 sig_type=std_logic lab=nd6}
C {lab_pin.sym} 1260 100 0 1 {name=l69 sig_type=std_logic lab=nd5}
C {lab_pin.sym} 1300 70 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 100 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 300 0 0 {name=MND7 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 270 0 0 {name=l72 sig_type=std_logic lab=TRIGD}
C {lab_pin.sym} 1420 300 0 1 {name=l73 sig_type=std_logic lab=nd6}
C {lab_pin.sym} 1460 330 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 300 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 100 0 0 {name=MPD7 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1460 130 0 0 {name=l76 sig_type=std_logic lab=TRIGD}
C {lab_pin.sym} 1420 100 0 1 {name=l77 sig_type=std_logic lab=nd6}
C {lab_pin.sym} 1460 70 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 100 0 0 {name=l79 sig_type=std_logic lab=VDD}
