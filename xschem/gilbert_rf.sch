v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gilbert_rf: DAC + Gilbert mixer + output stage (RF part of shaper)} -700 -200 0 0 0.35 0.35 {}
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
C {ipin.sym} -200 420 0 0 {name=p15 lab=D6}
C {ipin.sym} -200 300 0 0 {name=p11 lab=LOP}
C {ipin.sym} -200 330 0 0 {name=p12 lab=LON}
C {opin.sym} -200 360 0 0 {name=p13 lab=OUTP}
C {opin.sym} -200 390 0 0 {name=p14 lab=OUTN}
C {dac_steer.sym} 100 100 0 0 {name=xdac}
C {lab_pin.sym} -20 100 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -20 120 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} -20 140 0 1 {name=l17 lab=EN}
C {lab_pin.sym} -20 160 0 1 {name=l18 lab=WIN}
C {lab_pin.sym} -20 180 0 1 {name=l19 lab=IREF_DAC}
C {lab_pin.sym} -20 200 0 1 {name=l20 lab=D1}
C {lab_pin.sym} -20 220 0 1 {name=l21 lab=D2}
C {lab_pin.sym} -20 240 0 1 {name=l22 lab=D3}
C {lab_pin.sym} -20 260 0 1 {name=l23 lab=D4}
C {lab_pin.sym} -20 280 0 1 {name=l24 lab=D5}
C {lab_pin.sym} -20 300 0 1 {name=l25 lab=SA}
C {lab_pin.sym} -20 320 0 1 {name=l26 lab=SB}
C {lab_pin.sym} -20 340 0 1 {name=l27 lab=D6}
C {gilbert.sym} 360 100 0 0 {name=xmix}
C {lab_pin.sym} 240 100 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 240 120 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 240 140 0 1 {name=l30 lab=EN}
C {lab_pin.sym} 240 160 0 1 {name=l31 lab=SA}
C {lab_pin.sym} 240 180 0 1 {name=l32 lab=SB}
C {lab_pin.sym} 240 200 0 1 {name=l33 lab=LOP}
C {lab_pin.sym} 240 220 0 1 {name=l34 lab=LON}
C {lab_pin.sym} 240 240 0 1 {name=l35 lab=XP}
C {lab_pin.sym} 240 260 0 1 {name=l36 lab=XN}
C {outstage.sym} 620 100 0 0 {name=xout}
C {lab_pin.sym} 500 100 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 500 120 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 500 140 0 1 {name=l40 lab=XP}
C {lab_pin.sym} 500 160 0 1 {name=l41 lab=XN}
C {lab_pin.sym} 500 180 0 1 {name=l42 lab=OUTP}
C {lab_pin.sym} 500 200 0 1 {name=l43 lab=OUTN}
