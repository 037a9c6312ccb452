v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctbv_line: 6 starved buffer taps T0..T5; one instance per setting, each in its own guard ring} 0 -120 0 0 0.4 0.4 {}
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
C {lab_pin.sym} 500 -1990 0 0 {name=l4 sig_type=std_logic lab=T0}
C {lab_pin.sym} 500 -1970 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -1950 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {delay_cell.sym} 800 -2000 0 0 {name=XD1}
C {lab_pin.sym} 700 -1990 0 0 {name=l7 sig_type=std_logic lab=T0}
C {lab_pin.sym} 700 -1970 0 0 {name=l8 sig_type=std_logic lab=NB}
C {lab_pin.sym} 700 -1950 0 0 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} 900 -1990 0 0 {name=l10 sig_type=std_logic lab=T1}
C {lab_pin.sym} 900 -1970 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -1950 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {delay_cell.sym} 1200 -2000 0 0 {name=XD2}
C {lab_pin.sym} 1100 -1990 0 0 {name=l13 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1100 -1970 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1100 -1950 0 0 {name=l15 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1300 -1990 0 0 {name=l16 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1300 -1970 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -1950 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {delay_cell.sym} 1600 -2000 0 0 {name=XD3}
C {lab_pin.sym} 1500 -1990 0 0 {name=l19 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1500 -1970 0 0 {name=l20 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1500 -1950 0 0 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1700 -1990 0 0 {name=l22 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1700 -1970 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -1950 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {delay_cell.sym} 2000 -2000 0 0 {name=XD4}
C {lab_pin.sym} 1900 -1990 0 0 {name=l25 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1900 -1970 0 0 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1900 -1950 0 0 {name=l27 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2100 -1990 0 0 {name=l28 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2100 -1970 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -1950 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {delay_cell.sym} 2400 -2000 0 0 {name=XD5}
C {lab_pin.sym} 2300 -1990 0 0 {name=l31 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2300 -1970 0 0 {name=l32 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2300 -1950 0 0 {name=l33 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2500 -1990 0 0 {name=l34 sig_type=std_logic lab=T5}
C {lab_pin.sym} 2500 -1970 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 -1950 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {delay_cell.sym} 2800 -2000 0 0 {name=XDUM}
C {lab_pin.sym} 2700 -1990 0 0 {name=l37 sig_type=std_logic lab=T5}
C {lab_pin.sym} 2700 -1970 0 0 {name=l38 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2700 -1950 0 0 {name=l39 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2900 -1990 0 0 {name=l40 sig_type=std_logic lab=DUMO}
C {lab_pin.sym} 2900 -1970 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2900 -1950 0 0 {name=l42 sig_type=std_logic lab=VSS}
