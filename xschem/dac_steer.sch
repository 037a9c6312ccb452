v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_steer: 5 current-steering cells (each formed from two tap edges in its last gate) 1:2:4:2:1 (pfet unit sources, one unit device), pedestal sources, window gate} -700 -200 0 0 0.35 0.35 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 90 0 0 {name=p4 lab=WIN}
C {iopin.sym} -200 120 0 0 {name=p5 lab=IREF_DAC}
C {ipin.sym} -200 150 0 0 {name=p6 lab=D1}
C {ipin.sym} -200 180 0 0 {name=p7 lab=D2}
C {ipin.sym} -200 210 0 0 {name=p8 lab=D3}
C {ipin.sym} -200 240 0 0 {name=p9 lab=D4}
C {ipin.sym} -200 270 0 0 {name=p10 lab=D5}
C {opin.sym} -200 300 0 0 {name=p11 lab=SA}
C {opin.sym} -200 330 0 0 {name=p12 lab=SB}
C {ipin.sym} -200 360 0 0 {name=p13 lab=D6}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MNEN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 80 100 0 1 {name=l14 lab=EN}
C {lab_pin.sym} 120 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 100 0 0 {name=MPEN W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 130 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 340 100 0 1 {name=l19 lab=EN}
C {lab_pin.sym} 380 70 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l21 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 100 0 0 {name=MHDR W=10 L=0.15 nf=1 mult=100 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 600 100 0 1 {name=l24 lab=ENB}
C {lab_pin.sym} 640 70 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 640 100 0 0 {name=l26 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 100 0 0 {name=CVA W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 880 70 0 0 {name=l28 lab=VDDA}
C {lab_pin.sym} 880 130 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 0 {name=MNAWQ W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 70 0 0 {name=l31 lab=WQB}
C {lab_pin.sym} 1120 100 0 1 {name=l32 lab=WIN}
C {lab_pin.sym} 1160 130 0 0 {name=l33 lab=nwq}
C {lab_pin.sym} 1160 100 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MNBWQ W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l36 lab=nwq}
C {lab_pin.sym} 1380 100 0 1 {name=l37 lab=EN}
C {lab_pin.sym} 1420 130 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1420 100 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 100 0 0 {name=MPAWQ W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 130 0 0 {name=l41 lab=WQB}
C {lab_pin.sym} 1640 100 0 1 {name=l42 lab=WIN}
C {lab_pin.sym} 1680 70 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 1680 100 0 0 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1920 100 0 0 {name=MPBWQ W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 130 0 0 {name=l46 lab=WQB}
C {lab_pin.sym} 1900 100 0 1 {name=l47 lab=EN}
C {lab_pin.sym} 1940 70 0 0 {name=l48 lab=VDDA}
C {lab_pin.sym} 1940 100 0 0 {name=l49 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=MNWQ W=2 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l51 lab=WQ}
C {lab_pin.sym} 80 320 0 1 {name=l52 lab=WQB}
C {lab_pin.sym} 120 350 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 120 320 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 320 0 0 {name=MPWQ W=4 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 350 0 0 {name=l56 lab=WQ}
C {lab_pin.sym} 340 320 0 1 {name=l57 lab=WQB}
C {lab_pin.sym} 380 290 0 0 {name=l58 lab=VDDA}
C {lab_pin.sym} 380 320 0 0 {name=l59 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 620 320 0 0 {name=MN0 W=2 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l61 lab=IREF_DAC}
C {lab_pin.sym} 600 320 0 1 {name=l62 lab=IREF_DAC}
C {lab_pin.sym} 640 350 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 640 320 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 320 0 0 {name=MN1 W=2 L=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 290 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 860 320 0 1 {name=l67 lab=IREF_DAC}
C {lab_pin.sym} 900 350 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 900 320 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 320 0 0 {name=MNOFF W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 290 0 0 {name=l71 lab=IREF_DAC}
C {lab_pin.sym} 1120 320 0 1 {name=l72 lab=ENB}
C {lab_pin.sym} 1160 350 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1160 320 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 320 0 0 {name=MP0 W=10 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l76 lab=VBP}
C {lab_pin.sym} 1380 320 0 1 {name=l77 lab=VBP}
C {lab_pin.sym} 1420 290 0 0 {name=l78 lab=VDDA}
C {lab_pin.sym} 1420 320 0 0 {name=l79 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1660 320 0 0 {name=MPOFF W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 350 0 0 {name=l81 lab=VBP}
C {lab_pin.sym} 1640 320 0 1 {name=l82 lab=EN}
C {lab_pin.sym} 1680 290 0 0 {name=l83 lab=VDDA}
C {lab_pin.sym} 1680 320 0 0 {name=l84 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 320 0 0 {name=CBP W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1920 290 0 0 {name=l86 lab=VBP}
C {lab_pin.sym} 1920 350 0 0 {name=l87 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 540 0 0 {name=MU1 W=10 L=0.5 nf=1 mult=10 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l89 lab=X1}
C {lab_pin.sym} 80 540 0 1 {name=l90 lab=VBP}
C {lab_pin.sym} 120 510 0 0 {name=l91 lab=VDDA}
C {lab_pin.sym} 120 540 0 0 {name=l92 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 360 540 0 0 {name=MS1 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 570 0 0 {name=l94 lab=SA}
C {lab_pin.sym} 340 540 0 1 {name=l95 lab=GS1}
C {lab_pin.sym} 380 510 0 0 {name=l96 lab=X1}
C {lab_pin.sym} 380 540 0 0 {name=l97 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 620 540 0 0 {name=MD1 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l99 lab=DUMP}
C {lab_pin.sym} 600 540 0 1 {name=l100 lab=GD1}
C {lab_pin.sym} 640 510 0 0 {name=l101 lab=X1}
C {lab_pin.sym} 640 540 0 0 {name=l102 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 760 0 0 {name=MU2 W=10 L=0.5 nf=1 mult=20 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 790 0 0 {name=l164 lab=X2}
C {lab_pin.sym} 1900 760 0 1 {name=l165 lab=VBP}
C {lab_pin.sym} 1940 730 0 0 {name=l166 lab=VDDA}
C {lab_pin.sym} 1940 760 0 0 {name=l167 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 100 980 0 0 {name=MS2 W=12 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1010 0 0 {name=l169 lab=SA}
C {lab_pin.sym} 80 980 0 1 {name=l170 lab=GS2}
C {lab_pin.sym} 120 950 0 0 {name=l171 lab=X2}
C {lab_pin.sym} 120 980 0 0 {name=l172 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 360 980 0 0 {name=MD2 W=12 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1010 0 0 {name=l174 lab=DUMP}
C {lab_pin.sym} 340 980 0 1 {name=l175 lab=GD2}
C {lab_pin.sym} 380 950 0 0 {name=l176 lab=X2}
C {lab_pin.sym} 380 980 0 0 {name=l177 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 1200 0 0 {name=MU3 W=10 L=0.5 nf=1 mult=40 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 1230 0 0 {name=l239 lab=X3}
C {lab_pin.sym} 1640 1200 0 1 {name=l240 lab=VBP}
C {lab_pin.sym} 1680 1170 0 0 {name=l241 lab=VDDA}
C {lab_pin.sym} 1680 1200 0 0 {name=l242 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1200 0 0 {name=MS3 W=12 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1230 0 0 {name=l244 lab=SA}
C {lab_pin.sym} 1900 1200 0 1 {name=l245 lab=GS3}
C {lab_pin.sym} 1940 1170 0 0 {name=l246 lab=X3}
C {lab_pin.sym} 1940 1200 0 0 {name=l247 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 100 1420 0 0 {name=MD3 W=12 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1450 0 0 {name=l249 lab=DUMP}
C {lab_pin.sym} 80 1420 0 1 {name=l250 lab=GD3}
C {lab_pin.sym} 120 1390 0 0 {name=l251 lab=X3}
C {lab_pin.sym} 120 1420 0 0 {name=l252 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1640 0 0 {name=MU4 W=10 L=0.5 nf=1 mult=20 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 0 {name=l314 lab=X4}
C {lab_pin.sym} 1380 1640 0 1 {name=l315 lab=VBP}
C {lab_pin.sym} 1420 1610 0 0 {name=l316 lab=VDDA}
C {lab_pin.sym} 1420 1640 0 0 {name=l317 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1640 0 0 {name=MS4 W=12 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1670 0 0 {name=l319 lab=SA}
C {lab_pin.sym} 1640 1640 0 1 {name=l320 lab=GS4}
C {lab_pin.sym} 1680 1610 0 0 {name=l321 lab=X4}
C {lab_pin.sym} 1680 1640 0 0 {name=l322 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1640 0 0 {name=MD4 W=12 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1670 0 0 {name=l324 lab=DUMP}
C {lab_pin.sym} 1900 1640 0 1 {name=l325 lab=GD4}
C {lab_pin.sym} 1940 1610 0 0 {name=l326 lab=X4}
C {lab_pin.sym} 1940 1640 0 0 {name=l327 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 2080 0 0 {name=MU5 W=10 L=0.5 nf=1 mult=10 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 2110 0 0 {name=l389 lab=X5}
C {lab_pin.sym} 1120 2080 0 1 {name=l390 lab=VBP}
C {lab_pin.sym} 1160 2050 0 0 {name=l391 lab=VDDA}
C {lab_pin.sym} 1160 2080 0 0 {name=l392 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2080 0 0 {name=MS5 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2110 0 0 {name=l394 lab=SA}
C {lab_pin.sym} 1380 2080 0 1 {name=l395 lab=GS5}
C {lab_pin.sym} 1420 2050 0 0 {name=l396 lab=X5}
C {lab_pin.sym} 1420 2080 0 0 {name=l397 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1660 2080 0 0 {name=MD5 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2110 0 0 {name=l399 lab=DUMP}
C {lab_pin.sym} 1640 2080 0 1 {name=l400 lab=GD5}
C {lab_pin.sym} 1680 2050 0 0 {name=l401 lab=X5}
C {lab_pin.sym} 1680 2080 0 0 {name=l402 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 2520 0 0 {name=MPA W=10 L=0.5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 2550 0 0 {name=l464 lab=XPA}
C {lab_pin.sym} 860 2520 0 1 {name=l465 lab=VBP}
C {lab_pin.sym} 900 2490 0 0 {name=l466 lab=VDDA}
C {lab_pin.sym} 900 2520 0 0 {name=l467 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 2520 0 0 {name=MPB W=10 L=0.5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 2550 0 0 {name=l469 lab=XPB}
C {lab_pin.sym} 1120 2520 0 1 {name=l470 lab=VBP}
C {lab_pin.sym} 1160 2490 0 0 {name=l471 lab=VDDA}
C {lab_pin.sym} 1160 2520 0 0 {name=l472 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2520 0 0 {name=MSPA W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2550 0 0 {name=l474 lab=SA}
C {lab_pin.sym} 1380 2520 0 1 {name=l475 lab=WQB}
C {lab_pin.sym} 1420 2490 0 0 {name=l476 lab=XPA}
C {lab_pin.sym} 1420 2520 0 0 {name=l477 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1660 2520 0 0 {name=MSPB W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2550 0 0 {name=l479 lab=SB}
C {lab_pin.sym} 1640 2520 0 1 {name=l480 lab=WQB}
C {lab_pin.sym} 1680 2490 0 0 {name=l481 lab=XPB}
C {lab_pin.sym} 1680 2520 0 0 {name=l482 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2520 0 0 {name=MSBL W=12 L=0.15 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 2550 0 0 {name=l484 lab=SB}
C {lab_pin.sym} 1900 2520 0 1 {name=l485 lab=VDDA}
C {lab_pin.sym} 1940 2490 0 0 {name=l486 lab=VDDA}
C {lab_pin.sym} 1940 2520 0 0 {name=l487 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 100 2740 0 0 {name=MNDUMP W=3 L=0.15 nf=1 mult=96 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2710 0 0 {name=l489 lab=DUMP}
C {lab_pin.sym} 80 2740 0 1 {name=l490 lab=DUMP}
C {lab_pin.sym} 120 2770 0 0 {name=l491 lab=VSS}
C {lab_pin.sym} 120 2740 0 0 {name=l492 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2740 0 0 {name=MDUM W=10 L=0.5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2770 0 0 {name=l494 lab=VDDA}
C {lab_pin.sym} 340 2740 0 1 {name=l495 lab=VDDA}
C {lab_pin.sym} 380 2710 0 0 {name=l496 lab=VDDA}
C {lab_pin.sym} 380 2740 0 0 {name=l497 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 620 2740 0 0 {name=MSDUM W=12 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2770 0 0 {name=l499 lab=VDDA}
C {lab_pin.sym} 600 2740 0 1 {name=l500 lab=VDDA}
C {lab_pin.sym} 640 2710 0 0 {name=l501 lab=VDDA}
C {lab_pin.sym} 640 2740 0 0 {name=l502 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MNWN W=2 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l1000 lab=WQN}
C {lab_pin.sym} -20 3200 0 1 {name=l1001 lab=WQ}
C {lab_pin.sym} 20 3230 0 0 {name=l1002 lab=VSS}
C {lab_pin.sym} 20 3200 0 0 {name=l1003 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 3200 0 0 {name=MPWN W=4 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 3230 0 0 {name=l1004 lab=WQN}
C {lab_pin.sym} 240 3200 0 1 {name=l1005 lab=WQ}
C {lab_pin.sym} 280 3170 0 0 {name=l1006 lab=VDDA}
C {lab_pin.sym} 280 3200 0 0 {name=l1007 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 520 3200 0 0 {name=MTN1 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3170 0 0 {name=l1008 lab=DD1}
C {lab_pin.sym} 500 3200 0 1 {name=l1009 lab=VDDA}
C {lab_pin.sym} 540 3230 0 0 {name=l1010 lab=D1}
C {lab_pin.sym} 540 3200 0 0 {name=l1011 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 3200 0 0 {name=MTP1 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 3230 0 0 {name=l1012 lab=DD1}
C {lab_pin.sym} 760 3200 0 1 {name=l1013 lab=VSS}
C {lab_pin.sym} 800 3170 0 0 {name=l1014 lab=D1}
C {lab_pin.sym} 800 3200 0 0 {name=l1015 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3200 0 0 {name=MNE1 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3170 0 0 {name=l1016 lab=DB1}
C {lab_pin.sym} 1020 3200 0 1 {name=l1017 lab=D1}
C {lab_pin.sym} 1060 3230 0 0 {name=l1018 lab=VSS}
C {lab_pin.sym} 1060 3200 0 0 {name=l1019 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3200 0 0 {name=MNW1 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 3170 0 0 {name=l1020 lab=DB1}
C {lab_pin.sym} 1280 3200 0 1 {name=l1021 lab=WQN}
C {lab_pin.sym} 1320 3230 0 0 {name=l1022 lab=VSS}
C {lab_pin.sym} 1320 3200 0 0 {name=l1023 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3200 0 0 {name=MPW1 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3230 0 0 {name=l1024 lab=pe1}
C {lab_pin.sym} 1540 3200 0 1 {name=l1025 lab=WQN}
C {lab_pin.sym} 1580 3170 0 0 {name=l1026 lab=VDDA}
C {lab_pin.sym} 1580 3200 0 0 {name=l1027 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1820 3200 0 0 {name=MPE1 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 3230 0 0 {name=l1028 lab=DB1}
C {lab_pin.sym} 1800 3200 0 1 {name=l1029 lab=D1}
C {lab_pin.sym} 1840 3170 0 0 {name=l1030 lab=pe1}
C {lab_pin.sym} 1840 3200 0 0 {name=l1031 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 3420 0 0 {name=MTN2 W=3 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3390 0 0 {name=l1032 lab=DD2}
C {lab_pin.sym} -20 3420 0 1 {name=l1033 lab=VDDA}
C {lab_pin.sym} 20 3450 0 0 {name=l1034 lab=D2}
C {lab_pin.sym} 20 3420 0 0 {name=l1035 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 3420 0 0 {name=MTP2 W=6 L=0.15 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 3450 0 0 {name=l1036 lab=DD2}
C {lab_pin.sym} 240 3420 0 1 {name=l1037 lab=VSS}
C {lab_pin.sym} 280 3390 0 0 {name=l1038 lab=D2}
C {lab_pin.sym} 280 3420 0 0 {name=l1039 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 520 3420 0 0 {name=MNE2 W=3 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3390 0 0 {name=l1040 lab=DB2}
C {lab_pin.sym} 500 3420 0 1 {name=l1041 lab=D2}
C {lab_pin.sym} 540 3450 0 0 {name=l1042 lab=VSS}
C {lab_pin.sym} 540 3420 0 0 {name=l1043 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 3420 0 0 {name=MNW2 W=3 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 3390 0 0 {name=l1044 lab=DB2}
C {lab_pin.sym} 760 3420 0 1 {name=l1045 lab=WQN}
C {lab_pin.sym} 800 3450 0 0 {name=l1046 lab=VSS}
C {lab_pin.sym} 800 3420 0 0 {name=l1047 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3420 0 0 {name=MPW2 W=6 L=0.15 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3450 0 0 {name=l1048 lab=pe2}
C {lab_pin.sym} 1020 3420 0 1 {name=l1049 lab=WQN}
C {lab_pin.sym} 1060 3390 0 0 {name=l1050 lab=VDDA}
C {lab_pin.sym} 1060 3420 0 0 {name=l1051 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3420 0 0 {name=MPE2 W=6 L=0.15 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 3450 0 0 {name=l1052 lab=DB2}
C {lab_pin.sym} 1280 3420 0 1 {name=l1053 lab=D2}
C {lab_pin.sym} 1320 3390 0 0 {name=l1054 lab=pe2}
C {lab_pin.sym} 1320 3420 0 0 {name=l1055 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3420 0 0 {name=MTN3 W=3 L=0.15 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3390 0 0 {name=l1056 lab=DD3}
C {lab_pin.sym} 1540 3420 0 1 {name=l1057 lab=VDDA}
C {lab_pin.sym} 1580 3450 0 0 {name=l1058 lab=D3}
C {lab_pin.sym} 1580 3420 0 0 {name=l1059 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 3420 0 0 {name=MTP3 W=6 L=0.15 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 3450 0 0 {name=l1060 lab=DD3}
C {lab_pin.sym} 1800 3420 0 1 {name=l1061 lab=VSS}
C {lab_pin.sym} 1840 3390 0 0 {name=l1062 lab=D3}
C {lab_pin.sym} 1840 3420 0 0 {name=l1063 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 3640 0 0 {name=MNE3 W=3 L=0.15 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l1064 lab=DB3}
C {lab_pin.sym} -20 3640 0 1 {name=l1065 lab=D3}
C {lab_pin.sym} 20 3670 0 0 {name=l1066 lab=VSS}
C {lab_pin.sym} 20 3640 0 0 {name=l1067 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 3640 0 0 {name=MNW3 W=3 L=0.15 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 3610 0 0 {name=l1068 lab=DB3}
C {lab_pin.sym} 240 3640 0 1 {name=l1069 lab=WQN}
C {lab_pin.sym} 280 3670 0 0 {name=l1070 lab=VSS}
C {lab_pin.sym} 280 3640 0 0 {name=l1071 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 3640 0 0 {name=MPW3 W=6 L=0.15 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3670 0 0 {name=l1072 lab=pe3}
C {lab_pin.sym} 500 3640 0 1 {name=l1073 lab=WQN}
C {lab_pin.sym} 540 3610 0 0 {name=l1074 lab=VDDA}
C {lab_pin.sym} 540 3640 0 0 {name=l1075 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 780 3640 0 0 {name=MPE3 W=6 L=0.15 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 3670 0 0 {name=l1076 lab=DB3}
C {lab_pin.sym} 760 3640 0 1 {name=l1077 lab=D3}
C {lab_pin.sym} 800 3610 0 0 {name=l1078 lab=pe3}
C {lab_pin.sym} 800 3640 0 0 {name=l1079 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3640 0 0 {name=MTN4 W=3 L=0.15 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3610 0 0 {name=l1080 lab=DD4}
C {lab_pin.sym} 1020 3640 0 1 {name=l1081 lab=VDDA}
C {lab_pin.sym} 1060 3670 0 0 {name=l1082 lab=D4}
C {lab_pin.sym} 1060 3640 0 0 {name=l1083 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3640 0 0 {name=MTP4 W=6 L=0.15 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 3670 0 0 {name=l1084 lab=DD4}
C {lab_pin.sym} 1280 3640 0 1 {name=l1085 lab=VSS}
C {lab_pin.sym} 1320 3610 0 0 {name=l1086 lab=D4}
C {lab_pin.sym} 1320 3640 0 0 {name=l1087 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3640 0 0 {name=MNE4 W=3 L=0.15 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3610 0 0 {name=l1088 lab=DB4}
C {lab_pin.sym} 1540 3640 0 1 {name=l1089 lab=D4}
C {lab_pin.sym} 1580 3670 0 0 {name=l1090 lab=VSS}
C {lab_pin.sym} 1580 3640 0 0 {name=l1091 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 3640 0 0 {name=MNW4 W=3 L=0.15 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 3610 0 0 {name=l1092 lab=DB4}
C {lab_pin.sym} 1800 3640 0 1 {name=l1093 lab=WQN}
C {lab_pin.sym} 1840 3670 0 0 {name=l1094 lab=VSS}
C {lab_pin.sym} 1840 3640 0 0 {name=l1095 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3860 0 0 {name=MPW4 W=6 L=0.15 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3890 0 0 {name=l1096 lab=pe4}
C {lab_pin.sym} -20 3860 0 1 {name=l1097 lab=WQN}
C {lab_pin.sym} 20 3830 0 0 {name=l1098 lab=VDDA}
C {lab_pin.sym} 20 3860 0 0 {name=l1099 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 260 3860 0 0 {name=MPE4 W=6 L=0.15 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 3890 0 0 {name=l1100 lab=DB4}
C {lab_pin.sym} 240 3860 0 1 {name=l1101 lab=D4}
C {lab_pin.sym} 280 3830 0 0 {name=l1102 lab=pe4}
C {lab_pin.sym} 280 3860 0 0 {name=l1103 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 520 3860 0 0 {name=MTN5 W=3 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3830 0 0 {name=l1104 lab=DD5}
C {lab_pin.sym} 500 3860 0 1 {name=l1105 lab=VDDA}
C {lab_pin.sym} 540 3890 0 0 {name=l1106 lab=D5}
C {lab_pin.sym} 540 3860 0 0 {name=l1107 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 3860 0 0 {name=MTP5 W=6 L=0.15 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 3890 0 0 {name=l1108 lab=DD5}
C {lab_pin.sym} 760 3860 0 1 {name=l1109 lab=VSS}
C {lab_pin.sym} 800 3830 0 0 {name=l1110 lab=D5}
C {lab_pin.sym} 800 3860 0 0 {name=l1111 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3860 0 0 {name=MNE5 W=3 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3830 0 0 {name=l1112 lab=DB5}
C {lab_pin.sym} 1020 3860 0 1 {name=l1113 lab=D5}
C {lab_pin.sym} 1060 3890 0 0 {name=l1114 lab=VSS}
C {lab_pin.sym} 1060 3860 0 0 {name=l1115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3860 0 0 {name=MNW5 W=3 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 3830 0 0 {name=l1116 lab=DB5}
C {lab_pin.sym} 1280 3860 0 1 {name=l1117 lab=WQN}
C {lab_pin.sym} 1320 3890 0 0 {name=l1118 lab=VSS}
C {lab_pin.sym} 1320 3860 0 0 {name=l1119 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3860 0 0 {name=MPW5 W=6 L=0.15 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3890 0 0 {name=l1120 lab=pe5}
C {lab_pin.sym} 1540 3860 0 1 {name=l1121 lab=WQN}
C {lab_pin.sym} 1580 3830 0 0 {name=l1122 lab=VDDA}
C {lab_pin.sym} 1580 3860 0 0 {name=l1123 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1820 3860 0 0 {name=MPE5 W=6 L=0.15 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 3890 0 0 {name=l1124 lab=DB5}
C {lab_pin.sym} 1800 3860 0 1 {name=l1125 lab=D5}
C {lab_pin.sym} 1840 3830 0 0 {name=l1126 lab=pe5}
C {lab_pin.sym} 1840 3860 0 0 {name=l1127 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 4080 0 0 {name=MTN6 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4050 0 0 {name=l1128 lab=DD6}
C {lab_pin.sym} -20 4080 0 1 {name=l1129 lab=VDDA}
C {lab_pin.sym} 20 4110 0 0 {name=l1130 lab=D6}
C {lab_pin.sym} 20 4080 0 0 {name=l1131 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 4080 0 0 {name=MTP6 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 4110 0 0 {name=l1132 lab=DD6}
C {lab_pin.sym} 240 4080 0 1 {name=l1133 lab=VSS}
C {lab_pin.sym} 280 4050 0 0 {name=l1134 lab=D6}
C {lab_pin.sym} 280 4080 0 0 {name=l1135 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 520 4080 0 0 {name=MNE6 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4050 0 0 {name=l1136 lab=DB6}
C {lab_pin.sym} 500 4080 0 1 {name=l1137 lab=D6}
C {lab_pin.sym} 540 4110 0 0 {name=l1138 lab=VSS}
C {lab_pin.sym} 540 4080 0 0 {name=l1139 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 4080 0 0 {name=MNW6 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 4050 0 0 {name=l1140 lab=DB6}
C {lab_pin.sym} 760 4080 0 1 {name=l1141 lab=WQN}
C {lab_pin.sym} 800 4110 0 0 {name=l1142 lab=VSS}
C {lab_pin.sym} 800 4080 0 0 {name=l1143 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 4080 0 0 {name=MPW6 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4110 0 0 {name=l1144 lab=pe6}
C {lab_pin.sym} 1020 4080 0 1 {name=l1145 lab=WQN}
C {lab_pin.sym} 1060 4050 0 0 {name=l1146 lab=VDDA}
C {lab_pin.sym} 1060 4080 0 0 {name=l1147 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 4080 0 0 {name=MPE6 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 4110 0 0 {name=l1148 lab=DB6}
C {lab_pin.sym} 1280 4080 0 1 {name=l1149 lab=D6}
C {lab_pin.sym} 1320 4050 0 0 {name=l1150 lab=pe6}
C {lab_pin.sym} 1320 4080 0 0 {name=l1151 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1560 4080 0 0 {name=MNAS1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4050 0 0 {name=l1152 lab=GS1}
C {lab_pin.sym} 1540 4080 0 1 {name=l1153 lab=DD1}
C {lab_pin.sym} 1580 4110 0 0 {name=l1154 lab=ns1}
C {lab_pin.sym} 1580 4080 0 0 {name=l1155 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 4080 0 0 {name=MNBS1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 4050 0 0 {name=l1156 lab=ns1}
C {lab_pin.sym} 1800 4080 0 1 {name=l1157 lab=DB2}
C {lab_pin.sym} 1840 4110 0 0 {name=l1158 lab=VSS}
C {lab_pin.sym} 1840 4080 0 0 {name=l1159 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 4300 0 0 {name=MPAS1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4330 0 0 {name=l1160 lab=GS1}
C {lab_pin.sym} -20 4300 0 1 {name=l1161 lab=DD1}
C {lab_pin.sym} 20 4270 0 0 {name=l1162 lab=VDDA}
C {lab_pin.sym} 20 4300 0 0 {name=l1163 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 260 4300 0 0 {name=MPBS1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 4330 0 0 {name=l1164 lab=GS1}
C {lab_pin.sym} 240 4300 0 1 {name=l1165 lab=DB2}
C {lab_pin.sym} 280 4270 0 0 {name=l1166 lab=VDDA}
C {lab_pin.sym} 280 4300 0 0 {name=l1167 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 520 4300 0 0 {name=MNAD1 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4270 0 0 {name=l1168 lab=GD1}
C {lab_pin.sym} 500 4300 0 1 {name=l1169 lab=DB1}
C {lab_pin.sym} 540 4330 0 0 {name=l1170 lab=VSS}
C {lab_pin.sym} 540 4300 0 0 {name=l1171 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 4300 0 0 {name=MNBD1 W=16 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 4270 0 0 {name=l1172 lab=GD1}
C {lab_pin.sym} 760 4300 0 1 {name=l1173 lab=DD2}
C {lab_pin.sym} 800 4330 0 0 {name=l1174 lab=nx1}
C {lab_pin.sym} 800 4300 0 0 {name=l1175 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4300 0 0 {name=MNWD1 W=16 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4270 0 0 {name=l1176 lab=nx1}
C {lab_pin.sym} 1020 4300 0 1 {name=l1177 lab=WQ}
C {lab_pin.sym} 1060 4330 0 0 {name=l1178 lab=VSS}
C {lab_pin.sym} 1060 4300 0 0 {name=l1179 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 4300 0 0 {name=MPBD1 W=14 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 4330 0 0 {name=l1180 lab=pd1}
C {lab_pin.sym} 1280 4300 0 1 {name=l1181 lab=DD2}
C {lab_pin.sym} 1320 4270 0 0 {name=l1182 lab=VDDA}
C {lab_pin.sym} 1320 4300 0 0 {name=l1183 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1560 4300 0 0 {name=MPWD1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4330 0 0 {name=l1184 lab=pd1}
C {lab_pin.sym} 1540 4300 0 1 {name=l1185 lab=WQ}
C {lab_pin.sym} 1580 4270 0 0 {name=l1186 lab=VDDA}
C {lab_pin.sym} 1580 4300 0 0 {name=l1187 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1820 4300 0 0 {name=MPAD1 W=14 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 4330 0 0 {name=l1188 lab=GD1}
C {lab_pin.sym} 1800 4300 0 1 {name=l1189 lab=DB1}
C {lab_pin.sym} 1840 4270 0 0 {name=l1190 lab=pd1}
C {lab_pin.sym} 1840 4300 0 0 {name=l1191 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 4520 0 0 {name=MNAS2 W=6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4490 0 0 {name=l1192 lab=GS2}
C {lab_pin.sym} -20 4520 0 1 {name=l1193 lab=DD2}
C {lab_pin.sym} 20 4550 0 0 {name=l1194 lab=ns2}
C {lab_pin.sym} 20 4520 0 0 {name=l1195 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 4520 0 0 {name=MNBS2 W=6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 4490 0 0 {name=l1196 lab=ns2}
C {lab_pin.sym} 240 4520 0 1 {name=l1197 lab=DB3}
C {lab_pin.sym} 280 4550 0 0 {name=l1198 lab=VSS}
C {lab_pin.sym} 280 4520 0 0 {name=l1199 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 4520 0 0 {name=MPAS2 W=4 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4550 0 0 {name=l1200 lab=GS2}
C {lab_pin.sym} 500 4520 0 1 {name=l1201 lab=DD2}
C {lab_pin.sym} 540 4490 0 0 {name=l1202 lab=VDDA}
C {lab_pin.sym} 540 4520 0 0 {name=l1203 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 780 4520 0 0 {name=MPBS2 W=4 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 4550 0 0 {name=l1204 lab=GS2}
C {lab_pin.sym} 760 4520 0 1 {name=l1205 lab=DB3}
C {lab_pin.sym} 800 4490 0 0 {name=l1206 lab=VDDA}
C {lab_pin.sym} 800 4520 0 0 {name=l1207 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4520 0 0 {name=MNAD2 W=12 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4490 0 0 {name=l1208 lab=GD2}
C {lab_pin.sym} 1020 4520 0 1 {name=l1209 lab=DB2}
C {lab_pin.sym} 1060 4550 0 0 {name=l1210 lab=VSS}
C {lab_pin.sym} 1060 4520 0 0 {name=l1211 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 4520 0 0 {name=MNBD2 W=16 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 4490 0 0 {name=l1212 lab=GD2}
C {lab_pin.sym} 1280 4520 0 1 {name=l1213 lab=DD3}
C {lab_pin.sym} 1320 4550 0 0 {name=l1214 lab=nx2}
C {lab_pin.sym} 1320 4520 0 0 {name=l1215 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 4520 0 0 {name=MNWD2 W=16 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4490 0 0 {name=l1216 lab=nx2}
C {lab_pin.sym} 1540 4520 0 1 {name=l1217 lab=WQ}
C {lab_pin.sym} 1580 4550 0 0 {name=l1218 lab=VSS}
C {lab_pin.sym} 1580 4520 0 0 {name=l1219 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 4520 0 0 {name=MPBD2 W=14 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 4550 0 0 {name=l1220 lab=pd2}
C {lab_pin.sym} 1800 4520 0 1 {name=l1221 lab=DD3}
C {lab_pin.sym} 1840 4490 0 0 {name=l1222 lab=VDDA}
C {lab_pin.sym} 1840 4520 0 0 {name=l1223 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 4740 0 0 {name=MPWD2 W=3 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4770 0 0 {name=l1224 lab=pd2}
C {lab_pin.sym} -20 4740 0 1 {name=l1225 lab=WQ}
C {lab_pin.sym} 20 4710 0 0 {name=l1226 lab=VDDA}
C {lab_pin.sym} 20 4740 0 0 {name=l1227 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 260 4740 0 0 {name=MPAD2 W=14 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 4770 0 0 {name=l1228 lab=GD2}
C {lab_pin.sym} 240 4740 0 1 {name=l1229 lab=DB2}
C {lab_pin.sym} 280 4710 0 0 {name=l1230 lab=pd2}
C {lab_pin.sym} 280 4740 0 0 {name=l1231 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 520 4740 0 0 {name=MNAS3 W=6 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4710 0 0 {name=l1232 lab=GS3}
C {lab_pin.sym} 500 4740 0 1 {name=l1233 lab=DD3}
C {lab_pin.sym} 540 4770 0 0 {name=l1234 lab=ns3}
C {lab_pin.sym} 540 4740 0 0 {name=l1235 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 4740 0 0 {name=MNBS3 W=6 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 4710 0 0 {name=l1236 lab=ns3}
C {lab_pin.sym} 760 4740 0 1 {name=l1237 lab=DB4}
C {lab_pin.sym} 800 4770 0 0 {name=l1238 lab=VSS}
C {lab_pin.sym} 800 4740 0 0 {name=l1239 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 4740 0 0 {name=MPAS3 W=4 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4770 0 0 {name=l1240 lab=GS3}
C {lab_pin.sym} 1020 4740 0 1 {name=l1241 lab=DD3}
C {lab_pin.sym} 1060 4710 0 0 {name=l1242 lab=VDDA}
C {lab_pin.sym} 1060 4740 0 0 {name=l1243 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 4740 0 0 {name=MPBS3 W=4 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 4770 0 0 {name=l1244 lab=GS3}
C {lab_pin.sym} 1280 4740 0 1 {name=l1245 lab=DB4}
C {lab_pin.sym} 1320 4710 0 0 {name=l1246 lab=VDDA}
C {lab_pin.sym} 1320 4740 0 0 {name=l1247 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1560 4740 0 0 {name=MNAD3 W=12 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4710 0 0 {name=l1248 lab=GD3}
C {lab_pin.sym} 1540 4740 0 1 {name=l1249 lab=DB3}
C {lab_pin.sym} 1580 4770 0 0 {name=l1250 lab=VSS}
C {lab_pin.sym} 1580 4740 0 0 {name=l1251 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 4740 0 0 {name=MNBD3 W=16 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 4710 0 0 {name=l1252 lab=GD3}
C {lab_pin.sym} 1800 4740 0 1 {name=l1253 lab=DD4}
C {lab_pin.sym} 1840 4770 0 0 {name=l1254 lab=nx3}
C {lab_pin.sym} 1840 4740 0 0 {name=l1255 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 4960 0 0 {name=MNWD3 W=16 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4930 0 0 {name=l1256 lab=nx3}
C {lab_pin.sym} -20 4960 0 1 {name=l1257 lab=WQ}
C {lab_pin.sym} 20 4990 0 0 {name=l1258 lab=VSS}
C {lab_pin.sym} 20 4960 0 0 {name=l1259 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 4960 0 0 {name=MPBD3 W=14 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 4990 0 0 {name=l1260 lab=pd3}
C {lab_pin.sym} 240 4960 0 1 {name=l1261 lab=DD4}
C {lab_pin.sym} 280 4930 0 0 {name=l1262 lab=VDDA}
C {lab_pin.sym} 280 4960 0 0 {name=l1263 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 520 4960 0 0 {name=MPWD3 W=3 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4990 0 0 {name=l1264 lab=pd3}
C {lab_pin.sym} 500 4960 0 1 {name=l1265 lab=WQ}
C {lab_pin.sym} 540 4930 0 0 {name=l1266 lab=VDDA}
C {lab_pin.sym} 540 4960 0 0 {name=l1267 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 780 4960 0 0 {name=MPAD3 W=14 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 4990 0 0 {name=l1268 lab=GD3}
C {lab_pin.sym} 760 4960 0 1 {name=l1269 lab=DB3}
C {lab_pin.sym} 800 4930 0 0 {name=l1270 lab=pd3}
C {lab_pin.sym} 800 4960 0 0 {name=l1271 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4960 0 0 {name=MNAS4 W=6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4930 0 0 {name=l1272 lab=GS4}
C {lab_pin.sym} 1020 4960 0 1 {name=l1273 lab=DD4}
C {lab_pin.sym} 1060 4990 0 0 {name=l1274 lab=ns4}
C {lab_pin.sym} 1060 4960 0 0 {name=l1275 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 4960 0 0 {name=MNBS4 W=6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 4930 0 0 {name=l1276 lab=ns4}
C {lab_pin.sym} 1280 4960 0 1 {name=l1277 lab=DB5}
C {lab_pin.sym} 1320 4990 0 0 {name=l1278 lab=VSS}
C {lab_pin.sym} 1320 4960 0 0 {name=l1279 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 4960 0 0 {name=MPAS4 W=4 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4990 0 0 {name=l1280 lab=GS4}
C {lab_pin.sym} 1540 4960 0 1 {name=l1281 lab=DD4}
C {lab_pin.sym} 1580 4930 0 0 {name=l1282 lab=VDDA}
C {lab_pin.sym} 1580 4960 0 0 {name=l1283 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1820 4960 0 0 {name=MPBS4 W=4 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 4990 0 0 {name=l1284 lab=GS4}
C {lab_pin.sym} 1800 4960 0 1 {name=l1285 lab=DB5}
C {lab_pin.sym} 1840 4930 0 0 {name=l1286 lab=VDDA}
C {lab_pin.sym} 1840 4960 0 0 {name=l1287 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 5180 0 0 {name=MNAD4 W=12 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5150 0 0 {name=l1288 lab=GD4}
C {lab_pin.sym} -20 5180 0 1 {name=l1289 lab=DB4}
C {lab_pin.sym} 20 5210 0 0 {name=l1290 lab=VSS}
C {lab_pin.sym} 20 5180 0 0 {name=l1291 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 5180 0 0 {name=MNBD4 W=16 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 5150 0 0 {name=l1292 lab=GD4}
C {lab_pin.sym} 240 5180 0 1 {name=l1293 lab=DD5}
C {lab_pin.sym} 280 5210 0 0 {name=l1294 lab=nx4}
C {lab_pin.sym} 280 5180 0 0 {name=l1295 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 5180 0 0 {name=MNWD4 W=16 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 5150 0 0 {name=l1296 lab=nx4}
C {lab_pin.sym} 500 5180 0 1 {name=l1297 lab=WQ}
C {lab_pin.sym} 540 5210 0 0 {name=l1298 lab=VSS}
C {lab_pin.sym} 540 5180 0 0 {name=l1299 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 5180 0 0 {name=MPBD4 W=14 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 5210 0 0 {name=l1300 lab=pd4}
C {lab_pin.sym} 760 5180 0 1 {name=l1301 lab=DD5}
C {lab_pin.sym} 800 5150 0 0 {name=l1302 lab=VDDA}
C {lab_pin.sym} 800 5180 0 0 {name=l1303 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1040 5180 0 0 {name=MPWD4 W=3 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 5210 0 0 {name=l1304 lab=pd4}
C {lab_pin.sym} 1020 5180 0 1 {name=l1305 lab=WQ}
C {lab_pin.sym} 1060 5150 0 0 {name=l1306 lab=VDDA}
C {lab_pin.sym} 1060 5180 0 0 {name=l1307 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 5180 0 0 {name=MPAD4 W=14 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 5210 0 0 {name=l1308 lab=GD4}
C {lab_pin.sym} 1280 5180 0 1 {name=l1309 lab=DB4}
C {lab_pin.sym} 1320 5150 0 0 {name=l1310 lab=pd4}
C {lab_pin.sym} 1320 5180 0 0 {name=l1311 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1560 5180 0 0 {name=MNAS5 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 5150 0 0 {name=l1312 lab=GS5}
C {lab_pin.sym} 1540 5180 0 1 {name=l1313 lab=DD5}
C {lab_pin.sym} 1580 5210 0 0 {name=l1314 lab=ns5}
C {lab_pin.sym} 1580 5180 0 0 {name=l1315 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 5180 0 0 {name=MNBS5 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 5150 0 0 {name=l1316 lab=ns5}
C {lab_pin.sym} 1800 5180 0 1 {name=l1317 lab=DB6}
C {lab_pin.sym} 1840 5210 0 0 {name=l1318 lab=VSS}
C {lab_pin.sym} 1840 5180 0 0 {name=l1319 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 5400 0 0 {name=MPAS5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5430 0 0 {name=l1320 lab=GS5}
C {lab_pin.sym} -20 5400 0 1 {name=l1321 lab=DD5}
C {lab_pin.sym} 20 5370 0 0 {name=l1322 lab=VDDA}
C {lab_pin.sym} 20 5400 0 0 {name=l1323 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 260 5400 0 0 {name=MPBS5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 5430 0 0 {name=l1324 lab=GS5}
C {lab_pin.sym} 240 5400 0 1 {name=l1325 lab=DB6}
C {lab_pin.sym} 280 5370 0 0 {name=l1326 lab=VDDA}
C {lab_pin.sym} 280 5400 0 0 {name=l1327 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 520 5400 0 0 {name=MNAD5 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 5370 0 0 {name=l1328 lab=GD5}
C {lab_pin.sym} 500 5400 0 1 {name=l1329 lab=DB5}
C {lab_pin.sym} 540 5430 0 0 {name=l1330 lab=VSS}
C {lab_pin.sym} 540 5400 0 0 {name=l1331 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 5400 0 0 {name=MNBD5 W=16 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 5370 0 0 {name=l1332 lab=GD5}
C {lab_pin.sym} 760 5400 0 1 {name=l1333 lab=DD6}
C {lab_pin.sym} 800 5430 0 0 {name=l1334 lab=nx5}
C {lab_pin.sym} 800 5400 0 0 {name=l1335 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 5400 0 0 {name=MNWD5 W=16 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 5370 0 0 {name=l1336 lab=nx5}
C {lab_pin.sym} 1020 5400 0 1 {name=l1337 lab=WQ}
C {lab_pin.sym} 1060 5430 0 0 {name=l1338 lab=VSS}
C {lab_pin.sym} 1060 5400 0 0 {name=l1339 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 5400 0 0 {name=MPBD5 W=14 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 5430 0 0 {name=l1340 lab=pd5}
C {lab_pin.sym} 1280 5400 0 1 {name=l1341 lab=DD6}
C {lab_pin.sym} 1320 5370 0 0 {name=l1342 lab=VDDA}
C {lab_pin.sym} 1320 5400 0 0 {name=l1343 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1560 5400 0 0 {name=MPWD5 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 5430 0 0 {name=l1344 lab=pd5}
C {lab_pin.sym} 1540 5400 0 1 {name=l1345 lab=WQ}
C {lab_pin.sym} 1580 5370 0 0 {name=l1346 lab=VDDA}
C {lab_pin.sym} 1580 5400 0 0 {name=l1347 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1820 5400 0 0 {name=MPAD5 W=14 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 5430 0 0 {name=l1348 lab=GD5}
C {lab_pin.sym} 1800 5400 0 1 {name=l1349 lab=DB5}
C {lab_pin.sym} 1840 5370 0 0 {name=l1350 lab=pd5}
C {lab_pin.sym} 1840 5400 0 0 {name=l1351 lab=VDDA}
