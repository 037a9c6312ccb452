v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_mixer: envelope (D1..D5 ideal pulses, tau param) and diff output into 2x50 ohm at LO {flo}; run by ngspice/rf_mixer.cir} -700 -200 0 0 0.35 0.35 {}
C {vsource.sym} 100 100 0 0 {name=VVDD value=\{vdd\}}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=0}
C {vsource.sym} 360 100 0 0 {name=VVSS value=0}
C {lab_pin.sym} 360 70 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 360 130 0 0 {name=l5 lab=0}
C {isource.sym} 620 100 0 0 {name=IREF value=\{iref\}}
C {lab_pin.sym} 620 70 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 620 130 0 0 {name=l8 lab=IREF_DAC}
C {vsource.sym} 880 100 0 0 {name=VEN value=\{en*vdd\}}
C {lab_pin.sym} 880 70 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 880 130 0 0 {name=l11 lab=0}
C {vsource.sym} 1140 100 0 0 {name=VWIN value="PULSE(0 \{win*vdd\} \{t0-tlead\} \{tr\} \{tr\} \{tlead+5*tau+tlag\} \{per\})"}
C {lab_pin.sym} 1140 70 0 0 {name=l13 lab=WIN}
C {lab_pin.sym} 1140 130 0 0 {name=l14 lab=0}
C {vsource.sym} 1400 100 0 0 {name=VD1 value="PULSE(0 \{d1*vdd\} \{t0+0*tau\} \{tr\} \{tr\} \{tau-tr\} \{per\})"}
C {lab_pin.sym} 1400 70 0 0 {name=l16 lab=D1}
C {lab_pin.sym} 1400 130 0 0 {name=l17 lab=0}
C {vsource.sym} 1660 100 0 0 {name=VD2 value="PULSE(0 \{d2*vdd\} \{t0+1*tau\} \{tr\} \{tr\} \{tau-tr\} \{per\})"}
C {lab_pin.sym} 1660 70 0 0 {name=l19 lab=D2}
C {lab_pin.sym} 1660 130 0 0 {name=l20 lab=0}
C {vsource.sym} 1920 100 0 0 {name=VD3 value="PULSE(0 \{d3*vdd\} \{t0+2*tau\} \{tr\} \{tr\} \{tau-tr\} \{per\})"}
C {lab_pin.sym} 1920 70 0 0 {name=l22 lab=D3}
C {lab_pin.sym} 1920 130 0 0 {name=l23 lab=0}
C {vsource.sym} 100 320 0 0 {name=VD4 value="PULSE(0 \{d4*vdd\} \{t0+3*tau\} \{tr\} \{tr\} \{tau-tr\} \{per\})"}
C {lab_pin.sym} 100 290 0 0 {name=l25 lab=D4}
C {lab_pin.sym} 100 350 0 0 {name=l26 lab=0}
C {vsource.sym} 360 320 0 0 {name=VD5 value="PULSE(0 \{d5*vdd\} \{t0+4*tau\} \{tr\} \{tr\} \{tau-tr\} \{per\})"}
C {lab_pin.sym} 360 290 0 0 {name=l28 lab=D5}
C {lab_pin.sym} 360 350 0 0 {name=l29 lab=0}
C {vsource.sym} 620 320 0 0 {name=VLOP value="SIN(0 \{alo\} \{flo\} 0 0 \{ph\})"}
C {lab_pin.sym} 620 290 0 0 {name=l31 lab=lop_s}
C {lab_pin.sym} 620 350 0 0 {name=l32 lab=0}
C {vsource.sym} 880 320 0 0 {name=VLON value="SIN(0 \{alo\} \{flo\} 0 0 \{ph+180\})"}
C {lab_pin.sym} 880 290 0 0 {name=l34 lab=lon_s}
C {lab_pin.sym} 880 350 0 0 {name=l35 lab=0}
C {res.sym} 1140 320 0 0 {name=RSP value=50 m=1}
C {lab_pin.sym} 1140 290 0 0 {name=l37 lab=lop_s}
C {lab_pin.sym} 1140 350 0 0 {name=l38 lab=LOP}
C {res.sym} 1400 320 0 0 {name=RSN value=50 m=1}
C {lab_pin.sym} 1400 290 0 0 {name=l40 lab=lon_s}
C {lab_pin.sym} 1400 350 0 0 {name=l41 lab=LON}
C {res.sym} 1660 320 0 0 {name=RLP value=\{rload\} m=1}
C {lab_pin.sym} 1660 290 0 0 {name=l43 lab=OUTP}
C {lab_pin.sym} 1660 350 0 0 {name=l44 lab=0}
C {res.sym} 1920 320 0 0 {name=RLN value=\{rload\} m=1}
C {lab_pin.sym} 1920 290 0 0 {name=l46 lab=OUTN}
C {lab_pin.sym} 1920 350 0 0 {name=l47 lab=0}
C {dac_steer.sym} 100 540 0 0 {name=xdac}
C {lab_pin.sym} -20 540 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 560 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} -20 580 0 1 {name=l51 lab=EN}
C {lab_pin.sym} -20 600 0 1 {name=l52 lab=WIN}
C {lab_pin.sym} -20 620 0 1 {name=l53 lab=IREF_DAC}
C {lab_pin.sym} -20 640 0 1 {name=l54 lab=D1}
C {lab_pin.sym} -20 660 0 1 {name=l55 lab=D2}
C {lab_pin.sym} -20 680 0 1 {name=l56 lab=D3}
C {lab_pin.sym} -20 700 0 1 {name=l57 lab=D4}
C {lab_pin.sym} -20 720 0 1 {name=l58 lab=D5}
C {lab_pin.sym} -20 740 0 1 {name=l59 lab=SA_D}
C {lab_pin.sym} -20 760 0 1 {name=l60 lab=SB_D}
C {vsource.sym} 360 540 0 0 {name=VAMA value=0}
C {lab_pin.sym} 360 510 0 0 {name=l62 lab=SA_D}
C {lab_pin.sym} 360 570 0 0 {name=l63 lab=SA}
C {vsource.sym} 620 540 0 0 {name=VAMB value=0}
C {lab_pin.sym} 620 510 0 0 {name=l65 lab=SB_D}
C {lab_pin.sym} 620 570 0 0 {name=l66 lab=SB}
C {gilbert.sym} 880 540 0 0 {name=xmix}
C {lab_pin.sym} 760 540 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 760 560 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 760 580 0 1 {name=l70 lab=EN}
C {lab_pin.sym} 760 600 0 1 {name=l71 lab=SA}
C {lab_pin.sym} 760 620 0 1 {name=l72 lab=SB}
C {lab_pin.sym} 760 640 0 1 {name=l73 lab=LOP}
C {lab_pin.sym} 760 660 0 1 {name=l74 lab=LON}
C {lab_pin.sym} 760 680 0 1 {name=l75 lab=XP}
C {lab_pin.sym} 760 700 0 1 {name=l76 lab=XN}
C {outstage.sym} 1140 540 0 0 {name=xout}
C {lab_pin.sym} 1020 540 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1020 560 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 580 0 1 {name=l80 lab=XP}
C {lab_pin.sym} 1020 600 0 1 {name=l81 lab=XN}
C {lab_pin.sym} 1020 620 0 1 {name=l82 lab=OUTP}
C {lab_pin.sym} 1020 640 0 1 {name=l83 lab=OUTN}
C {lab_pin.sym} -20 780 0 1 {name=l900 lab=VSS}
