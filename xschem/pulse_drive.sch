v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse_drive: edge Dj = NOT TB(j-1) = tap T(j-1), three inverters per tap (1.5/3, 2/4, 5/10: the last drives the ~120-200 fF route to dbuf with sharp, nearly load-independent edges), all six identical (equal load on every tap); the DAC forms each cell's interval from two edges} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=TB0}
C {ipin.sym} -400 -170 0 0 {name=p1 lab=TB1}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=TB2}
C {ipin.sym} -400 -110 0 0 {name=p3 lab=TB3}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=TB4}
C {ipin.sym} -400 -50 0 0 {name=p5 lab=TB5}
C {opin.sym} -400 -20 0 0 {name=p6 lab=D1}
C {opin.sym} -400 10 0 0 {name=p7 lab=D2}
C {opin.sym} -400 40 0 0 {name=p8 lab=D3}
C {opin.sym} -400 70 0 0 {name=p9 lab=D4}
C {opin.sym} -400 100 0 0 {name=p10 lab=D5}
C {opin.sym} -400 130 0 0 {name=p11 lab=D6}
C {iopin.sym} -400 160 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 190 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNE1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=DX1}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPE1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l4 sig_type=std_logic lab=DX1}
C {lab_pin.sym} 240 0 0 1 {name=l5 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 280 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNE2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l8 sig_type=std_logic lab=DX2}
C {lab_pin.sym} 500 0 0 1 {name=l9 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPE2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l12 sig_type=std_logic lab=DX2}
C {lab_pin.sym} 760 0 0 1 {name=l13 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 800 -30 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 0 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNE3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l16 sig_type=std_logic lab=DX3}
C {lab_pin.sym} 1020 0 0 1 {name=l17 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPE3 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l20 sig_type=std_logic lab=DX3}
C {lab_pin.sym} 1280 0 0 1 {name=l21 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNE4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l24 sig_type=std_logic lab=DX4}
C {lab_pin.sym} 1540 0 0 1 {name=l25 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1580 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MPE4 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l28 sig_type=std_logic lab=DX4}
C {lab_pin.sym} 1800 0 0 1 {name=l29 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1840 -30 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 0 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNE5 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l32 sig_type=std_logic lab=DX5}
C {lab_pin.sym} -20 220 0 1 {name=l33 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 20 250 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 220 0 0 {name=MPE5 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l36 sig_type=std_logic lab=DX5}
C {lab_pin.sym} 240 220 0 1 {name=l37 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 280 190 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 220 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=MNE6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l40 sig_type=std_logic lab=DX6}
C {lab_pin.sym} 500 220 0 1 {name=l41 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 540 250 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 220 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 220 0 0 {name=MPE6 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 250 0 0 {name=l44 sig_type=std_logic lab=DX6}
C {lab_pin.sym} 760 220 0 1 {name=l45 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 800 190 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 220 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNF1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l201 sig_type=std_logic lab=DY1}
C {lab_pin.sym} -20 500 0 1 {name=l202 sig_type=std_logic lab=DX1}
C {lab_pin.sym} 20 530 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 500 0 0 {name=MPF1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 530 0 0 {name=l205 sig_type=std_logic lab=DY1}
C {lab_pin.sym} 240 500 0 1 {name=l206 sig_type=std_logic lab=DX1}
C {lab_pin.sym} 280 470 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 500 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 500 0 0 {name=MNG1 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 470 0 0 {name=l209 sig_type=std_logic lab=D1}
C {lab_pin.sym} 500 500 0 1 {name=l210 sig_type=std_logic lab=DY1}
C {lab_pin.sym} 540 530 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 500 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 500 0 0 {name=MPG1 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 530 0 0 {name=l213 sig_type=std_logic lab=D1}
C {lab_pin.sym} 760 500 0 1 {name=l214 sig_type=std_logic lab=DY1}
C {lab_pin.sym} 800 470 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 500 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 500 0 0 {name=MNF2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 470 0 0 {name=l217 sig_type=std_logic lab=DY2}
C {lab_pin.sym} 1020 500 0 1 {name=l218 sig_type=std_logic lab=DX2}
C {lab_pin.sym} 1060 530 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 500 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=MPF2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 530 0 0 {name=l221 sig_type=std_logic lab=DY2}
C {lab_pin.sym} 1280 500 0 1 {name=l222 sig_type=std_logic lab=DX2}
C {lab_pin.sym} 1320 470 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 500 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 500 0 0 {name=MNG2 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 470 0 0 {name=l225 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1540 500 0 1 {name=l226 sig_type=std_logic lab=DY2}
C {lab_pin.sym} 1580 530 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 500 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 500 0 0 {name=MPG2 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 530 0 0 {name=l229 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1800 500 0 1 {name=l230 sig_type=std_logic lab=DY2}
C {lab_pin.sym} 1840 470 0 0 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 500 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2080 500 0 0 {name=MNF3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 470 0 0 {name=l233 sig_type=std_logic lab=DY3}
C {lab_pin.sym} 2060 500 0 1 {name=l234 sig_type=std_logic lab=DX3}
C {lab_pin.sym} 2100 530 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 500 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2340 500 0 0 {name=MPF3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 530 0 0 {name=l237 sig_type=std_logic lab=DY3}
C {lab_pin.sym} 2320 500 0 1 {name=l238 sig_type=std_logic lab=DX3}
C {lab_pin.sym} 2360 470 0 0 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 500 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 500 0 0 {name=MNG3 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 470 0 0 {name=l241 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2580 500 0 1 {name=l242 sig_type=std_logic lab=DY3}
C {lab_pin.sym} 2620 530 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 500 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2860 500 0 0 {name=MPG3 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 530 0 0 {name=l245 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2840 500 0 1 {name=l246 sig_type=std_logic lab=DY3}
C {lab_pin.sym} 2880 470 0 0 {name=l247 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 500 0 0 {name=l248 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3120 500 0 0 {name=MNF4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 470 0 0 {name=l249 sig_type=std_logic lab=DY4}
C {lab_pin.sym} 3100 500 0 1 {name=l250 sig_type=std_logic lab=DX4}
C {lab_pin.sym} 3140 530 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 500 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3380 500 0 0 {name=MPF4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3400 530 0 0 {name=l253 sig_type=std_logic lab=DY4}
C {lab_pin.sym} 3360 500 0 1 {name=l254 sig_type=std_logic lab=DX4}
C {lab_pin.sym} 3400 470 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3400 500 0 0 {name=l256 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3640 500 0 0 {name=MNG4 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 470 0 0 {name=l257 sig_type=std_logic lab=D4}
C {lab_pin.sym} 3620 500 0 1 {name=l258 sig_type=std_logic lab=DY4}
C {lab_pin.sym} 3660 530 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3660 500 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3900 500 0 0 {name=MPG4 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 530 0 0 {name=l261 sig_type=std_logic lab=D4}
C {lab_pin.sym} 3880 500 0 1 {name=l262 sig_type=std_logic lab=DY4}
C {lab_pin.sym} 3920 470 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3920 500 0 0 {name=l264 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4160 500 0 0 {name=MNF5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 470 0 0 {name=l265 sig_type=std_logic lab=DY5}
C {lab_pin.sym} 4140 500 0 1 {name=l266 sig_type=std_logic lab=DX5}
C {lab_pin.sym} 4180 530 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 500 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4420 500 0 0 {name=MPF5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4440 530 0 0 {name=l269 sig_type=std_logic lab=DY5}
C {lab_pin.sym} 4400 500 0 1 {name=l270 sig_type=std_logic lab=DX5}
C {lab_pin.sym} 4440 470 0 0 {name=l271 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4440 500 0 0 {name=l272 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4680 500 0 0 {name=MNG5 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4700 470 0 0 {name=l273 sig_type=std_logic lab=D5}
C {lab_pin.sym} 4660 500 0 1 {name=l274 sig_type=std_logic lab=DY5}
C {lab_pin.sym} 4700 530 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4700 500 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4940 500 0 0 {name=MPG5 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4960 530 0 0 {name=l277 sig_type=std_logic lab=D5}
C {lab_pin.sym} 4920 500 0 1 {name=l278 sig_type=std_logic lab=DY5}
C {lab_pin.sym} 4960 470 0 0 {name=l279 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4960 500 0 0 {name=l280 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5200 500 0 0 {name=MNF6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 470 0 0 {name=l281 sig_type=std_logic lab=DY6}
C {lab_pin.sym} 5180 500 0 1 {name=l282 sig_type=std_logic lab=DX6}
C {lab_pin.sym} 5220 530 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5220 500 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5460 500 0 0 {name=MPF6 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 530 0 0 {name=l285 sig_type=std_logic lab=DY6}
C {lab_pin.sym} 5440 500 0 1 {name=l286 sig_type=std_logic lab=DX6}
C {lab_pin.sym} 5480 470 0 0 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5480 500 0 0 {name=l288 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5720 500 0 0 {name=MNG6 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5740 470 0 0 {name=l289 sig_type=std_logic lab=D6}
C {lab_pin.sym} 5700 500 0 1 {name=l290 sig_type=std_logic lab=DY6}
C {lab_pin.sym} 5740 530 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5740 500 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5980 500 0 0 {name=MPG6 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6000 530 0 0 {name=l293 sig_type=std_logic lab=D6}
C {lab_pin.sym} 5960 500 0 1 {name=l294 sig_type=std_logic lab=DY6}
C {lab_pin.sym} 6000 470 0 0 {name=l295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6000 500 0 0 {name=l296 sig_type=std_logic lab=VDD}
