v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac: 6-bit binary-weighted pfet current DAC + offset branch (calibrate-and-hold, issue 12). Bit k: W 0.625 L 1 unit (as the ctbv_bias units) x 4*2^k from the reference gate PG, through a pfet switch (gate BBk, active low) into OUT = the selected line's diode node NBD; OFFB enables the offset branch (16 units). Per-setting range = the line diode ratio, per-band rho = a mirror ratio (not drawn)} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=PG}
C {ipin.sym} -300 30 0 0 {name=p1 lab=OFFB}
C {ipin.sym} -300 60 0 0 {name=p2 lab=BB0}
C {ipin.sym} -300 90 0 0 {name=p3 lab=BB1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=BB2}
C {ipin.sym} -300 150 0 0 {name=p5 lab=BB3}
C {ipin.sym} -300 180 0 0 {name=p6 lab=BB4}
C {ipin.sym} -300 210 0 0 {name=p7 lab=BB5}
C {opin.sym} -300 240 0 0 {name=p8 lab=OUT}
C {iopin.sym} -300 270 0 0 {name=p9 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPUO W=0.625 L=1 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=xO}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPSO W=1 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=xO}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPU0 W=0.625 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l9 sig_type=std_logic lab=x0}
C {lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPS0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 200 0 0 {name=l14 sig_type=std_logic lab=BB0}
C {lab_pin.sym} 220 170 0 0 {name=l15 sig_type=std_logic lab=x0}
C {lab_pin.sym} 220 200 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPU1 W=0.625 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l17 sig_type=std_logic lab=x1}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPS1 W=1 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 420 170 0 0 {name=l23 sig_type=std_logic lab=x1}
C {lab_pin.sym} 420 200 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPU2 W=0.625 L=1 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l25 sig_type=std_logic lab=x2}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=PG}
C {lab_pin.sym} 620 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPS2 W=1 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 620 170 0 0 {name=l31 sig_type=std_logic lab=x2}
C {lab_pin.sym} 620 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPU3 W=0.625 L=1 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l33 sig_type=std_logic lab=x3}
C {lab_pin.sym} 780 0 0 0 {name=l34 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 -30 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPS3 W=1 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 200 0 0 {name=l38 sig_type=std_logic lab=BB3}
C {lab_pin.sym} 820 170 0 0 {name=l39 sig_type=std_logic lab=x3}
C {lab_pin.sym} 820 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPU4 W=0.625 L=1 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l41 sig_type=std_logic lab=x4}
C {lab_pin.sym} 980 0 0 0 {name=l42 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1020 -30 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPS4 W=1 L=0.15 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 980 200 0 0 {name=l46 sig_type=std_logic lab=BB4}
C {lab_pin.sym} 1020 170 0 0 {name=l47 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1020 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPU5 W=0.625 L=1 nf=1 mult=128 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l49 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1180 0 0 0 {name=l50 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1220 -30 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPS5 W=1 L=0.15 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l53 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 200 0 0 {name=l54 sig_type=std_logic lab=BB5}
C {lab_pin.sym} 1220 170 0 0 {name=l55 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1220 200 0 0 {name=l56 sig_type=std_logic lab=VDD}
