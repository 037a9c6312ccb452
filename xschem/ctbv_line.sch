v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctbv_line: 6 starved buffer taps TI0..TI5, each buffered (INV 1/2 + INV 2/6) to its output T0..T5 so the route to the mux does not load the starved stage; TI5 loaded by a gate-only dummy pair (MNDUM/MPDUM) like the next cell input; one instance per setting, each in its own guard ring} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IN}
C {ipin.sym} -300 30 0 0 {name=p1 lab=NB}
C {ipin.sym} -300 60 0 0 {name=p2 lab=PB}
C {opin.sym} -300 90 0 0 {name=p3 lab=T0}
C {opin.sym} -300 120 0 0 {name=p4 lab=T1}
C {opin.sym} -300 150 0 0 {name=p5 lab=T2}
C {opin.sym} -300 180 0 0 {name=p6 lab=T3}
C {opin.sym} -300 210 0 0 {name=p7 lab=T4}
C {opin.sym} -300 240 0 0 {name=p8 lab=T5}
C {iopin.sym} -300 270 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 300 0 0 {name=p10 lab=VSS}
C {delay_cell.sym} 400 -2000 0 0 {name=XD0}
C {lab_pin.sym} 300 -1990 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 300 -1970 0 0 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} 300 -1950 0 0 {name=l3 sig_type=std_logic lab=PB}
C {lab_pin.sym} 500 -1990 0 0 {name=l4 sig_type=std_logic lab=TI0}
C {lab_pin.sym} 500 -1970 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -1950 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {delay_cell.sym} 800 -2000 0 0 {name=XD1}
C {lab_pin.sym} 700 -1990 0 0 {name=l7 sig_type=std_logic lab=TI0}
C {lab_pin.sym} 700 -1970 0 0 {name=l8 sig_type=std_logic lab=NB}
C {lab_pin.sym} 700 -1950 0 0 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} 900 -1990 0 0 {name=l10 sig_type=std_logic lab=TI1}
C {lab_pin.sym} 900 -1970 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -1950 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {delay_cell.sym} 1200 -2000 0 0 {name=XD2}
C {lab_pin.sym} 1100 -1990 0 0 {name=l13 sig_type=std_logic lab=TI1}
C {lab_pin.sym} 1100 -1970 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1100 -1950 0 0 {name=l15 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1300 -1990 0 0 {name=l16 sig_type=std_logic lab=TI2}
C {lab_pin.sym} 1300 -1970 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -1950 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {delay_cell.sym} 1600 -2000 0 0 {name=XD3}
C {lab_pin.sym} 1500 -1990 0 0 {name=l19 sig_type=std_logic lab=TI2}
C {lab_pin.sym} 1500 -1970 0 0 {name=l20 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1500 -1950 0 0 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1700 -1990 0 0 {name=l22 sig_type=std_logic lab=TI3}
C {lab_pin.sym} 1700 -1970 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -1950 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {delay_cell.sym} 2000 -2000 0 0 {name=XD4}
C {lab_pin.sym} 1900 -1990 0 0 {name=l25 sig_type=std_logic lab=TI3}
C {lab_pin.sym} 1900 -1970 0 0 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1900 -1950 0 0 {name=l27 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2100 -1990 0 0 {name=l28 sig_type=std_logic lab=TI4}
C {lab_pin.sym} 2100 -1970 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -1950 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {delay_cell.sym} 2400 -2000 0 0 {name=XD5}
C {lab_pin.sym} 2300 -1990 0 0 {name=l31 sig_type=std_logic lab=TI4}
C {lab_pin.sym} 2300 -1970 0 0 {name=l32 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2300 -1950 0 0 {name=l33 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2500 -1990 0 0 {name=l34 sig_type=std_logic lab=TI5}
C {lab_pin.sym} 2500 -1970 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 -1950 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1600 0 0 {name=MNTA0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1630 0 0 {name=l101 sig_type=std_logic lab=TX0}
C {lab_pin.sym} 380 -1600 0 1 {name=l102 sig_type=std_logic lab=TI0}
C {lab_pin.sym} 420 -1570 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -1600 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1600 0 0 {name=MPTA0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -1570 0 0 {name=l105 sig_type=std_logic lab=TX0}
C {lab_pin.sym} 580 -1600 0 1 {name=l106 sig_type=std_logic lab=TI0}
C {lab_pin.sym} 620 -1630 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -1600 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1400 0 0 {name=MNTB0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1430 0 0 {name=l109 sig_type=std_logic lab=T0}
C {lab_pin.sym} 380 -1400 0 1 {name=l110 sig_type=std_logic lab=TX0}
C {lab_pin.sym} 420 -1370 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -1400 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1400 0 0 {name=MPTB0 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -1370 0 0 {name=l113 sig_type=std_logic lab=T0}
C {lab_pin.sym} 580 -1400 0 1 {name=l114 sig_type=std_logic lab=TX0}
C {lab_pin.sym} 620 -1430 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -1400 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1600 0 0 {name=MNTA1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -1630 0 0 {name=l117 sig_type=std_logic lab=TX1}
C {lab_pin.sym} 780 -1600 0 1 {name=l118 sig_type=std_logic lab=TI1}
C {lab_pin.sym} 820 -1570 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -1600 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1600 0 0 {name=MPTA1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1570 0 0 {name=l121 sig_type=std_logic lab=TX1}
C {lab_pin.sym} 980 -1600 0 1 {name=l122 sig_type=std_logic lab=TI1}
C {lab_pin.sym} 1020 -1630 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -1600 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1400 0 0 {name=MNTB1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -1430 0 0 {name=l125 sig_type=std_logic lab=T1}
C {lab_pin.sym} 780 -1400 0 1 {name=l126 sig_type=std_logic lab=TX1}
C {lab_pin.sym} 820 -1370 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -1400 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1400 0 0 {name=MPTB1 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1370 0 0 {name=l129 sig_type=std_logic lab=T1}
C {lab_pin.sym} 980 -1400 0 1 {name=l130 sig_type=std_logic lab=TX1}
C {lab_pin.sym} 1020 -1430 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -1400 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1600 0 0 {name=MNTA2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1630 0 0 {name=l133 sig_type=std_logic lab=TX2}
C {lab_pin.sym} 1180 -1600 0 1 {name=l134 sig_type=std_logic lab=TI2}
C {lab_pin.sym} 1220 -1570 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -1600 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1600 0 0 {name=MPTA2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -1570 0 0 {name=l137 sig_type=std_logic lab=TX2}
C {lab_pin.sym} 1380 -1600 0 1 {name=l138 sig_type=std_logic lab=TI2}
C {lab_pin.sym} 1420 -1630 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -1600 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1400 0 0 {name=MNTB2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1430 0 0 {name=l141 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1180 -1400 0 1 {name=l142 sig_type=std_logic lab=TX2}
C {lab_pin.sym} 1220 -1370 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -1400 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1400 0 0 {name=MPTB2 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -1370 0 0 {name=l145 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1380 -1400 0 1 {name=l146 sig_type=std_logic lab=TX2}
C {lab_pin.sym} 1420 -1430 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -1400 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1600 0 0 {name=MNTA3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -1630 0 0 {name=l149 sig_type=std_logic lab=TX3}
C {lab_pin.sym} 1580 -1600 0 1 {name=l150 sig_type=std_logic lab=TI3}
C {lab_pin.sym} 1620 -1570 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -1600 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1600 0 0 {name=MPTA3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -1570 0 0 {name=l153 sig_type=std_logic lab=TX3}
C {lab_pin.sym} 1780 -1600 0 1 {name=l154 sig_type=std_logic lab=TI3}
C {lab_pin.sym} 1820 -1630 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -1600 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1400 0 0 {name=MNTB3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -1430 0 0 {name=l157 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1580 -1400 0 1 {name=l158 sig_type=std_logic lab=TX3}
C {lab_pin.sym} 1620 -1370 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -1400 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1400 0 0 {name=MPTB3 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -1370 0 0 {name=l161 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1780 -1400 0 1 {name=l162 sig_type=std_logic lab=TX3}
C {lab_pin.sym} 1820 -1430 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -1400 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1600 0 0 {name=MNTA4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -1630 0 0 {name=l165 sig_type=std_logic lab=TX4}
C {lab_pin.sym} 1980 -1600 0 1 {name=l166 sig_type=std_logic lab=TI4}
C {lab_pin.sym} 2020 -1570 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -1600 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1600 0 0 {name=MPTA4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -1570 0 0 {name=l169 sig_type=std_logic lab=TX4}
C {lab_pin.sym} 2180 -1600 0 1 {name=l170 sig_type=std_logic lab=TI4}
C {lab_pin.sym} 2220 -1630 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -1600 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1400 0 0 {name=MNTB4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -1430 0 0 {name=l173 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1980 -1400 0 1 {name=l174 sig_type=std_logic lab=TX4}
C {lab_pin.sym} 2020 -1370 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -1400 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1400 0 0 {name=MPTB4 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -1370 0 0 {name=l177 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2180 -1400 0 1 {name=l178 sig_type=std_logic lab=TX4}
C {lab_pin.sym} 2220 -1430 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -1400 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1600 0 0 {name=MNTA5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1630 0 0 {name=l181 sig_type=std_logic lab=TX5}
C {lab_pin.sym} 2380 -1600 0 1 {name=l182 sig_type=std_logic lab=TI5}
C {lab_pin.sym} 2420 -1570 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -1600 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1600 0 0 {name=MPTA5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -1570 0 0 {name=l185 sig_type=std_logic lab=TX5}
C {lab_pin.sym} 2580 -1600 0 1 {name=l186 sig_type=std_logic lab=TI5}
C {lab_pin.sym} 2620 -1630 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -1600 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1400 0 0 {name=MNTB5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1430 0 0 {name=l189 sig_type=std_logic lab=T5}
C {lab_pin.sym} 2380 -1400 0 1 {name=l190 sig_type=std_logic lab=TX5}
C {lab_pin.sym} 2420 -1370 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -1400 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1400 0 0 {name=MPTB5 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -1370 0 0 {name=l193 sig_type=std_logic lab=T5}
C {lab_pin.sym} 2580 -1400 0 1 {name=l194 sig_type=std_logic lab=TX5}
C {lab_pin.sym} 2620 -1430 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -1400 0 0 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -2000 0 0 {name=MNDUM W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -2030 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 -2000 0 1 {name=l37 sig_type=std_logic lab=TI5}
C {lab_pin.sym} 2820 -1970 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -2000 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -2000 0 0 {name=MPDUM W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -1970 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -2000 0 1 {name=l42 sig_type=std_logic lab=TI5}
C {lab_pin.sym} 3020 -2030 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 -2000 0 0 {name=l44 sig_type=std_logic lab=VDD}
