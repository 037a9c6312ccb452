v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shaper: TRIG window + CTBV timing (4 delay lines, mux, PTAT ref, controls) + DAC drivers + DAC/Gilbert/output + supply decoupling} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=TRIG}
C {ipin.sym} -400 -110 0 0 {name=p3 lab=SEL0}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=SEL1}
C {ipin.sym} -400 -50 0 0 {name=p5 lab=EN}
C {ipin.sym} -400 -20 0 0 {name=p6 lab=LOP}
C {ipin.sym} -400 10 0 0 {name=p7 lab=LON}
C {opin.sym} -400 40 0 0 {name=p8 lab=OUTP}
C {opin.sym} -400 70 0 0 {name=p9 lab=OUTN}
C {trig_win.sym} -600 0 0 0 {name=xwin}
C {lab_pin.sym} -720 0 0 1 {name=l0 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} -720 20 0 1 {name=l1 sig_type=std_logic lab=WIN}
C {lab_pin.sym} -720 40 0 1 {name=l2 sig_type=std_logic lab=TRIGD}
C {lab_pin.sym} -720 60 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -720 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {ctbv_timing.sym} 0 0 0 0 {name=xtim}
C {lab_pin.sym} -100 10 0 1 {name=l5 sig_type=std_logic lab=TRIGD}
C {lab_pin.sym} -100 30 0 1 {name=l6 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} -100 50 0 1 {name=l7 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} -100 70 0 1 {name=l8 sig_type=std_logic lab=EN}
C {lab_pin.sym} 100 10 0 0 {name=l9 sig_type=std_logic lab=DI1}
C {lab_pin.sym} 100 30 0 0 {name=l10 sig_type=std_logic lab=DI2}
C {lab_pin.sym} 100 50 0 0 {name=l11 sig_type=std_logic lab=DI3}
C {lab_pin.sym} 100 70 0 0 {name=l12 sig_type=std_logic lab=DI4}
C {lab_pin.sym} 100 90 0 0 {name=l13 sig_type=std_logic lab=DI5}
C {lab_pin.sym} 100 110 0 0 {name=l14 sig_type=std_logic lab=IREF_DAC}
C {lab_pin.sym} 100 130 0 0 {name=l15 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 100 150 0 0 {name=l16 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 100 170 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 190 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 210 0 0 {name=l19 sig_type=std_logic lab=DI6}
C {dbuf.sym} 300 400 0 0 {name=xdb}
C {lab_pin.sym} 180 400 0 1 {name=l20 sig_type=std_logic lab=DI1}
C {lab_pin.sym} 180 420 0 1 {name=l21 sig_type=std_logic lab=DI2}
C {lab_pin.sym} 180 440 0 1 {name=l22 sig_type=std_logic lab=DI3}
C {lab_pin.sym} 180 460 0 1 {name=l23 sig_type=std_logic lab=DI4}
C {lab_pin.sym} 180 480 0 1 {name=l24 sig_type=std_logic lab=DI5}
C {lab_pin.sym} 180 520 0 1 {name=l25 sig_type=std_logic lab=D1}
C {lab_pin.sym} 180 540 0 1 {name=l26 sig_type=std_logic lab=D2}
C {lab_pin.sym} 180 560 0 1 {name=l27 sig_type=std_logic lab=D3}
C {lab_pin.sym} 180 580 0 1 {name=l28 sig_type=std_logic lab=D4}
C {lab_pin.sym} 180 600 0 1 {name=l29 sig_type=std_logic lab=D5}
C {lab_pin.sym} 180 640 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 660 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 500 0 1 {name=l32 sig_type=std_logic lab=DI6}
C {lab_pin.sym} 180 620 0 1 {name=l33 sig_type=std_logic lab=D6}
C {gilbert_rf.sym} 600 0 0 0 {name=xrf}
C {lab_pin.sym} 480 0 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 20 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 40 0 1 {name=l36 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 480 60 0 1 {name=l37 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 480 80 0 1 {name=l38 sig_type=std_logic lab=IREF_DAC}
C {lab_pin.sym} 480 100 0 1 {name=l39 sig_type=std_logic lab=D1}
C {lab_pin.sym} 480 120 0 1 {name=l40 sig_type=std_logic lab=D2}
C {lab_pin.sym} 480 140 0 1 {name=l41 sig_type=std_logic lab=D3}
C {lab_pin.sym} 480 160 0 1 {name=l42 sig_type=std_logic lab=D4}
C {lab_pin.sym} 480 180 0 1 {name=l43 sig_type=std_logic lab=D5}
C {lab_pin.sym} 480 200 0 1 {name=l44 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 480 220 0 1 {name=l45 sig_type=std_logic lab=LON}
C {lab_pin.sym} 480 240 0 1 {name=l46 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 480 260 0 1 {name=l47 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 480 280 0 1 {name=l48 sig_type=std_logic lab=D6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CDEC W=30 L=30 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 30 0 0 {name=l50 sig_type=std_logic lab=VSS}
