v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_steer: 5 current-steering cells 1:2:4:2:1 (pfet unit sources, one unit device), pedestal sources, window gate} -700 -200 0 0 0.35 0.35 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 880 540 0 0 {name=MTN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 510 0 0 {name=l104 lab=DD1}
C {lab_pin.sym} 860 540 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 900 570 0 0 {name=l106 lab=D1}
C {lab_pin.sym} 900 540 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1140 540 0 0 {name=MTP1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 570 0 0 {name=l109 lab=DD1}
C {lab_pin.sym} 1120 540 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1160 510 0 0 {name=l111 lab=D1}
C {lab_pin.sym} 1160 540 0 0 {name=l112 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 540 0 0 {name=MNA1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l114 lab=DB1}
C {lab_pin.sym} 1380 540 0 1 {name=l115 lab=D1}
C {lab_pin.sym} 1420 570 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1420 540 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 540 0 0 {name=MPA1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 570 0 0 {name=l119 lab=DB1}
C {lab_pin.sym} 1640 540 0 1 {name=l120 lab=D1}
C {lab_pin.sym} 1680 510 0 0 {name=l121 lab=VDDA}
C {lab_pin.sym} 1680 540 0 0 {name=l122 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1920 540 0 0 {name=MNAS1 W=4 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 510 0 0 {name=l124 lab=GS1}
C {lab_pin.sym} 1900 540 0 1 {name=l125 lab=DD1}
C {lab_pin.sym} 1940 570 0 0 {name=l126 lab=ns1}
C {lab_pin.sym} 1940 540 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=MNBS1 W=4 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 0 0 {name=l129 lab=ns1}
C {lab_pin.sym} 80 760 0 1 {name=l130 lab=WQ}
C {lab_pin.sym} 120 790 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 120 760 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 760 0 0 {name=MPAS1 W=1 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 790 0 0 {name=l134 lab=GS1}
C {lab_pin.sym} 340 760 0 1 {name=l135 lab=DD1}
C {lab_pin.sym} 380 730 0 0 {name=l136 lab=VDDA}
C {lab_pin.sym} 380 760 0 0 {name=l137 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 620 760 0 0 {name=MPBS1 W=1 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 790 0 0 {name=l139 lab=GS1}
C {lab_pin.sym} 600 760 0 1 {name=l140 lab=WQ}
C {lab_pin.sym} 640 730 0 0 {name=l141 lab=VDDA}
C {lab_pin.sym} 640 760 0 0 {name=l142 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 880 760 0 0 {name=MNAD1 W=4 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 730 0 0 {name=l144 lab=GD1}
C {lab_pin.sym} 860 760 0 1 {name=l145 lab=DB1}
C {lab_pin.sym} 900 790 0 0 {name=l146 lab=nd1}
C {lab_pin.sym} 900 760 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 760 0 0 {name=MNBD1 W=4 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 730 0 0 {name=l149 lab=nd1}
C {lab_pin.sym} 1120 760 0 1 {name=l150 lab=WQ}
C {lab_pin.sym} 1160 790 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1160 760 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 760 0 0 {name=MPAD1 W=3 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 790 0 0 {name=l154 lab=GD1}
C {lab_pin.sym} 1380 760 0 1 {name=l155 lab=DB1}
C {lab_pin.sym} 1420 730 0 0 {name=l156 lab=VDDA}
C {lab_pin.sym} 1420 760 0 0 {name=l157 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1660 760 0 0 {name=MPBD1 W=3 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 790 0 0 {name=l159 lab=GD1}
C {lab_pin.sym} 1640 760 0 1 {name=l160 lab=WQ}
C {lab_pin.sym} 1680 730 0 0 {name=l161 lab=VDDA}
C {lab_pin.sym} 1680 760 0 0 {name=l162 lab=VDDA}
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
C {sky130_fd_pr/nfet_01v8.sym} 620 980 0 0 {name=MTN2 W=2 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 950 0 0 {name=l179 lab=DD2}
C {lab_pin.sym} 600 980 0 1 {name=l180 lab=VDDA}
C {lab_pin.sym} 640 1010 0 0 {name=l181 lab=D2}
C {lab_pin.sym} 640 980 0 0 {name=l182 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 980 0 0 {name=MTP2 W=4 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1010 0 0 {name=l184 lab=DD2}
C {lab_pin.sym} 860 980 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 900 950 0 0 {name=l186 lab=D2}
C {lab_pin.sym} 900 980 0 0 {name=l187 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1140 980 0 0 {name=MNA2 W=2 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 950 0 0 {name=l189 lab=DB2}
C {lab_pin.sym} 1120 980 0 1 {name=l190 lab=D2}
C {lab_pin.sym} 1160 1010 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1160 980 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 980 0 0 {name=MPA2 W=4 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 0 {name=l194 lab=DB2}
C {lab_pin.sym} 1380 980 0 1 {name=l195 lab=D2}
C {lab_pin.sym} 1420 950 0 0 {name=l196 lab=VDDA}
C {lab_pin.sym} 1420 980 0 0 {name=l197 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1660 980 0 0 {name=MNAS2 W=4 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 950 0 0 {name=l199 lab=GS2}
C {lab_pin.sym} 1640 980 0 1 {name=l200 lab=DD2}
C {lab_pin.sym} 1680 1010 0 0 {name=l201 lab=ns2}
C {lab_pin.sym} 1680 980 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 980 0 0 {name=MNBS2 W=4 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 950 0 0 {name=l204 lab=ns2}
C {lab_pin.sym} 1900 980 0 1 {name=l205 lab=WQ}
C {lab_pin.sym} 1940 1010 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1940 980 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=MPAS2 W=1 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1230 0 0 {name=l209 lab=GS2}
C {lab_pin.sym} 80 1200 0 1 {name=l210 lab=DD2}
C {lab_pin.sym} 120 1170 0 0 {name=l211 lab=VDDA}
C {lab_pin.sym} 120 1200 0 0 {name=l212 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 360 1200 0 0 {name=MPBS2 W=1 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1230 0 0 {name=l214 lab=GS2}
C {lab_pin.sym} 340 1200 0 1 {name=l215 lab=WQ}
C {lab_pin.sym} 380 1170 0 0 {name=l216 lab=VDDA}
C {lab_pin.sym} 380 1200 0 0 {name=l217 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 620 1200 0 0 {name=MNAD2 W=4 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1170 0 0 {name=l219 lab=GD2}
C {lab_pin.sym} 600 1200 0 1 {name=l220 lab=DB2}
C {lab_pin.sym} 640 1230 0 0 {name=l221 lab=nd2}
C {lab_pin.sym} 640 1200 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=MNBD2 W=4 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l224 lab=nd2}
C {lab_pin.sym} 860 1200 0 1 {name=l225 lab=WQ}
C {lab_pin.sym} 900 1230 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 900 1200 0 0 {name=l227 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1200 0 0 {name=MPAD2 W=3 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1230 0 0 {name=l229 lab=GD2}
C {lab_pin.sym} 1120 1200 0 1 {name=l230 lab=DB2}
C {lab_pin.sym} 1160 1170 0 0 {name=l231 lab=VDDA}
C {lab_pin.sym} 1160 1200 0 0 {name=l232 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MPBD2 W=3 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 0 {name=l234 lab=GD2}
C {lab_pin.sym} 1380 1200 0 1 {name=l235 lab=WQ}
C {lab_pin.sym} 1420 1170 0 0 {name=l236 lab=VDDA}
C {lab_pin.sym} 1420 1200 0 0 {name=l237 lab=VDDA}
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
C {sky130_fd_pr/nfet_01v8.sym} 360 1420 0 0 {name=MTN3 W=2 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1390 0 0 {name=l254 lab=DD3}
C {lab_pin.sym} 340 1420 0 1 {name=l255 lab=VDDA}
C {lab_pin.sym} 380 1450 0 0 {name=l256 lab=D3}
C {lab_pin.sym} 380 1420 0 0 {name=l257 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 1420 0 0 {name=MTP3 W=4 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1450 0 0 {name=l259 lab=DD3}
C {lab_pin.sym} 600 1420 0 1 {name=l260 lab=VSS}
C {lab_pin.sym} 640 1390 0 0 {name=l261 lab=D3}
C {lab_pin.sym} 640 1420 0 0 {name=l262 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 880 1420 0 0 {name=MNA3 W=2 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1390 0 0 {name=l264 lab=DB3}
C {lab_pin.sym} 860 1420 0 1 {name=l265 lab=D3}
C {lab_pin.sym} 900 1450 0 0 {name=l266 lab=VSS}
C {lab_pin.sym} 900 1420 0 0 {name=l267 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1420 0 0 {name=MPA3 W=4 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1450 0 0 {name=l269 lab=DB3}
C {lab_pin.sym} 1120 1420 0 1 {name=l270 lab=D3}
C {lab_pin.sym} 1160 1390 0 0 {name=l271 lab=VDDA}
C {lab_pin.sym} 1160 1420 0 0 {name=l272 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1420 0 0 {name=MNAS3 W=4 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1390 0 0 {name=l274 lab=GS3}
C {lab_pin.sym} 1380 1420 0 1 {name=l275 lab=DD3}
C {lab_pin.sym} 1420 1450 0 0 {name=l276 lab=ns3}
C {lab_pin.sym} 1420 1420 0 0 {name=l277 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1420 0 0 {name=MNBS3 W=4 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1390 0 0 {name=l279 lab=ns3}
C {lab_pin.sym} 1640 1420 0 1 {name=l280 lab=WQ}
C {lab_pin.sym} 1680 1450 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 1680 1420 0 0 {name=l282 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1420 0 0 {name=MPAS3 W=1 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1450 0 0 {name=l284 lab=GS3}
C {lab_pin.sym} 1900 1420 0 1 {name=l285 lab=DD3}
C {lab_pin.sym} 1940 1390 0 0 {name=l286 lab=VDDA}
C {lab_pin.sym} 1940 1420 0 0 {name=l287 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 100 1640 0 0 {name=MPBS3 W=1 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1670 0 0 {name=l289 lab=GS3}
C {lab_pin.sym} 80 1640 0 1 {name=l290 lab=WQ}
C {lab_pin.sym} 120 1610 0 0 {name=l291 lab=VDDA}
C {lab_pin.sym} 120 1640 0 0 {name=l292 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 360 1640 0 0 {name=MNAD3 W=4 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1610 0 0 {name=l294 lab=GD3}
C {lab_pin.sym} 340 1640 0 1 {name=l295 lab=DB3}
C {lab_pin.sym} 380 1670 0 0 {name=l296 lab=nd3}
C {lab_pin.sym} 380 1640 0 0 {name=l297 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1640 0 0 {name=MNBD3 W=4 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1610 0 0 {name=l299 lab=nd3}
C {lab_pin.sym} 600 1640 0 1 {name=l300 lab=WQ}
C {lab_pin.sym} 640 1670 0 0 {name=l301 lab=VSS}
C {lab_pin.sym} 640 1640 0 0 {name=l302 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 1640 0 0 {name=MPAD3 W=3 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1670 0 0 {name=l304 lab=GD3}
C {lab_pin.sym} 860 1640 0 1 {name=l305 lab=DB3}
C {lab_pin.sym} 900 1610 0 0 {name=l306 lab=VDDA}
C {lab_pin.sym} 900 1640 0 0 {name=l307 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1640 0 0 {name=MPBD3 W=3 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1670 0 0 {name=l309 lab=GD3}
C {lab_pin.sym} 1120 1640 0 1 {name=l310 lab=WQ}
C {lab_pin.sym} 1160 1610 0 0 {name=l311 lab=VDDA}
C {lab_pin.sym} 1160 1640 0 0 {name=l312 lab=VDDA}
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
C {sky130_fd_pr/nfet_01v8.sym} 100 1860 0 0 {name=MTN4 W=2 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1830 0 0 {name=l329 lab=DD4}
C {lab_pin.sym} 80 1860 0 1 {name=l330 lab=VDDA}
C {lab_pin.sym} 120 1890 0 0 {name=l331 lab=D4}
C {lab_pin.sym} 120 1860 0 0 {name=l332 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 1860 0 0 {name=MTP4 W=4 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1890 0 0 {name=l334 lab=DD4}
C {lab_pin.sym} 340 1860 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 380 1830 0 0 {name=l336 lab=D4}
C {lab_pin.sym} 380 1860 0 0 {name=l337 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 620 1860 0 0 {name=MNA4 W=2 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1830 0 0 {name=l339 lab=DB4}
C {lab_pin.sym} 600 1860 0 1 {name=l340 lab=D4}
C {lab_pin.sym} 640 1890 0 0 {name=l341 lab=VSS}
C {lab_pin.sym} 640 1860 0 0 {name=l342 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 1860 0 0 {name=MPA4 W=4 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1890 0 0 {name=l344 lab=DB4}
C {lab_pin.sym} 860 1860 0 1 {name=l345 lab=D4}
C {lab_pin.sym} 900 1830 0 0 {name=l346 lab=VDDA}
C {lab_pin.sym} 900 1860 0 0 {name=l347 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1860 0 0 {name=MNAS4 W=4 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1830 0 0 {name=l349 lab=GS4}
C {lab_pin.sym} 1120 1860 0 1 {name=l350 lab=DD4}
C {lab_pin.sym} 1160 1890 0 0 {name=l351 lab=ns4}
C {lab_pin.sym} 1160 1860 0 0 {name=l352 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1860 0 0 {name=MNBS4 W=4 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1830 0 0 {name=l354 lab=ns4}
C {lab_pin.sym} 1380 1860 0 1 {name=l355 lab=WQ}
C {lab_pin.sym} 1420 1890 0 0 {name=l356 lab=VSS}
C {lab_pin.sym} 1420 1860 0 0 {name=l357 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1860 0 0 {name=MPAS4 W=1 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1890 0 0 {name=l359 lab=GS4}
C {lab_pin.sym} 1640 1860 0 1 {name=l360 lab=DD4}
C {lab_pin.sym} 1680 1830 0 0 {name=l361 lab=VDDA}
C {lab_pin.sym} 1680 1860 0 0 {name=l362 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1860 0 0 {name=MPBS4 W=1 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1890 0 0 {name=l364 lab=GS4}
C {lab_pin.sym} 1900 1860 0 1 {name=l365 lab=WQ}
C {lab_pin.sym} 1940 1830 0 0 {name=l366 lab=VDDA}
C {lab_pin.sym} 1940 1860 0 0 {name=l367 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 100 2080 0 0 {name=MNAD4 W=4 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2050 0 0 {name=l369 lab=GD4}
C {lab_pin.sym} 80 2080 0 1 {name=l370 lab=DB4}
C {lab_pin.sym} 120 2110 0 0 {name=l371 lab=nd4}
C {lab_pin.sym} 120 2080 0 0 {name=l372 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 2080 0 0 {name=MNBD4 W=4 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2050 0 0 {name=l374 lab=nd4}
C {lab_pin.sym} 340 2080 0 1 {name=l375 lab=WQ}
C {lab_pin.sym} 380 2110 0 0 {name=l376 lab=VSS}
C {lab_pin.sym} 380 2080 0 0 {name=l377 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 2080 0 0 {name=MPAD4 W=3 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2110 0 0 {name=l379 lab=GD4}
C {lab_pin.sym} 600 2080 0 1 {name=l380 lab=DB4}
C {lab_pin.sym} 640 2050 0 0 {name=l381 lab=VDDA}
C {lab_pin.sym} 640 2080 0 0 {name=l382 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 880 2080 0 0 {name=MPBD4 W=3 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2110 0 0 {name=l384 lab=GD4}
C {lab_pin.sym} 860 2080 0 1 {name=l385 lab=WQ}
C {lab_pin.sym} 900 2050 0 0 {name=l386 lab=VDDA}
C {lab_pin.sym} 900 2080 0 0 {name=l387 lab=VDDA}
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
C {sky130_fd_pr/nfet_01v8.sym} 1920 2080 0 0 {name=MTN5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 2050 0 0 {name=l404 lab=DD5}
C {lab_pin.sym} 1900 2080 0 1 {name=l405 lab=VDDA}
C {lab_pin.sym} 1940 2110 0 0 {name=l406 lab=D5}
C {lab_pin.sym} 1940 2080 0 0 {name=l407 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 2300 0 0 {name=MTP5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2330 0 0 {name=l409 lab=DD5}
C {lab_pin.sym} 80 2300 0 1 {name=l410 lab=VSS}
C {lab_pin.sym} 120 2270 0 0 {name=l411 lab=D5}
C {lab_pin.sym} 120 2300 0 0 {name=l412 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 360 2300 0 0 {name=MNA5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2270 0 0 {name=l414 lab=DB5}
C {lab_pin.sym} 340 2300 0 1 {name=l415 lab=D5}
C {lab_pin.sym} 380 2330 0 0 {name=l416 lab=VSS}
C {lab_pin.sym} 380 2300 0 0 {name=l417 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 2300 0 0 {name=MPA5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2330 0 0 {name=l419 lab=DB5}
C {lab_pin.sym} 600 2300 0 1 {name=l420 lab=D5}
C {lab_pin.sym} 640 2270 0 0 {name=l421 lab=VDDA}
C {lab_pin.sym} 640 2300 0 0 {name=l422 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 880 2300 0 0 {name=MNAS5 W=4 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2270 0 0 {name=l424 lab=GS5}
C {lab_pin.sym} 860 2300 0 1 {name=l425 lab=DD5}
C {lab_pin.sym} 900 2330 0 0 {name=l426 lab=ns5}
C {lab_pin.sym} 900 2300 0 0 {name=l427 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2300 0 0 {name=MNBS5 W=4 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2270 0 0 {name=l429 lab=ns5}
C {lab_pin.sym} 1120 2300 0 1 {name=l430 lab=WQ}
C {lab_pin.sym} 1160 2330 0 0 {name=l431 lab=VSS}
C {lab_pin.sym} 1160 2300 0 0 {name=l432 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2300 0 0 {name=MPAS5 W=1 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2330 0 0 {name=l434 lab=GS5}
C {lab_pin.sym} 1380 2300 0 1 {name=l435 lab=DD5}
C {lab_pin.sym} 1420 2270 0 0 {name=l436 lab=VDDA}
C {lab_pin.sym} 1420 2300 0 0 {name=l437 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1660 2300 0 0 {name=MPBS5 W=1 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2330 0 0 {name=l439 lab=GS5}
C {lab_pin.sym} 1640 2300 0 1 {name=l440 lab=WQ}
C {lab_pin.sym} 1680 2270 0 0 {name=l441 lab=VDDA}
C {lab_pin.sym} 1680 2300 0 0 {name=l442 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2300 0 0 {name=MNAD5 W=4 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 2270 0 0 {name=l444 lab=GD5}
C {lab_pin.sym} 1900 2300 0 1 {name=l445 lab=DB5}
C {lab_pin.sym} 1940 2330 0 0 {name=l446 lab=nd5}
C {lab_pin.sym} 1940 2300 0 0 {name=l447 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 2520 0 0 {name=MNBD5 W=4 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2490 0 0 {name=l449 lab=nd5}
C {lab_pin.sym} 80 2520 0 1 {name=l450 lab=WQ}
C {lab_pin.sym} 120 2550 0 0 {name=l451 lab=VSS}
C {lab_pin.sym} 120 2520 0 0 {name=l452 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 2520 0 0 {name=MPAD5 W=3 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2550 0 0 {name=l454 lab=GD5}
C {lab_pin.sym} 340 2520 0 1 {name=l455 lab=DB5}
C {lab_pin.sym} 380 2490 0 0 {name=l456 lab=VDDA}
C {lab_pin.sym} 380 2520 0 0 {name=l457 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 620 2520 0 0 {name=MPBD5 W=3 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2550 0 0 {name=l459 lab=GD5}
C {lab_pin.sym} 600 2520 0 1 {name=l460 lab=WQ}
C {lab_pin.sym} 640 2490 0 0 {name=l461 lab=VDDA}
C {lab_pin.sym} 640 2520 0 0 {name=l462 lab=VDDA}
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
