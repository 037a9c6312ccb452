v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_line: 6 CML cells (taps T0..T5, each through a cml2cmos converter) + 1 dummy cell and an unbiased dummy converter so T5 sees the load of T0..T4; delay per tap set by RL and the MOS caps CW x CL} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=INP}
C {ipin.sym} -400 -170 0 0 {name=p1 lab=INN}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=NB}
C {ipin.sym} -400 -110 0 0 {name=p3 lab=OFF}
C {opin.sym} -400 -80 0 0 {name=p4 lab=T0}
C {opin.sym} -400 -50 0 0 {name=p5 lab=T1}
C {opin.sym} -400 -20 0 0 {name=p6 lab=T2}
C {opin.sym} -400 10 0 0 {name=p7 lab=T3}
C {opin.sym} -400 40 0 0 {name=p8 lab=T4}
C {opin.sym} -400 70 0 0 {name=p9 lab=T5}
C {iopin.sym} -400 100 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 130 0 0 {name=p11 lab=VSS}
C {cml_cell.sym} 0 0 0 0 {name=XC0 RL=RL WP=WP CW=CW CL=CL}
C {lab_pin.sym} -120 0 0 1 {name=l0 sig_type=std_logic lab=INP}
C {lab_pin.sym} -120 20 0 1 {name=l1 sig_type=std_logic lab=INN}
C {lab_pin.sym} -120 40 0 1 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} -120 60 0 1 {name=l3 sig_type=std_logic lab=T0P}
C {lab_pin.sym} -120 80 0 1 {name=l4 sig_type=std_logic lab=T0N}
C {lab_pin.sym} -120 100 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 120 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {cml_cell.sym} 260 0 0 0 {name=XC1 RL=RL WP=WP CW=CW CL=CL}
C {lab_pin.sym} 140 0 0 1 {name=l7 sig_type=std_logic lab=T0P}
C {lab_pin.sym} 140 20 0 1 {name=l8 sig_type=std_logic lab=T0N}
C {lab_pin.sym} 140 40 0 1 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} 140 60 0 1 {name=l10 sig_type=std_logic lab=T1P}
C {lab_pin.sym} 140 80 0 1 {name=l11 sig_type=std_logic lab=T1N}
C {lab_pin.sym} 140 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 120 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {cml_cell.sym} 520 0 0 0 {name=XC2 RL=RL WP=WP CW=CW CL=CL}
C {lab_pin.sym} 400 0 0 1 {name=l14 sig_type=std_logic lab=T1P}
C {lab_pin.sym} 400 20 0 1 {name=l15 sig_type=std_logic lab=T1N}
C {lab_pin.sym} 400 40 0 1 {name=l16 sig_type=std_logic lab=NB}
C {lab_pin.sym} 400 60 0 1 {name=l17 sig_type=std_logic lab=T2P}
C {lab_pin.sym} 400 80 0 1 {name=l18 sig_type=std_logic lab=T2N}
C {lab_pin.sym} 400 100 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 120 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {cml_cell.sym} 780 0 0 0 {name=XC3 RL=RL WP=WP CW=CW CL=CL}
C {lab_pin.sym} 660 0 0 1 {name=l21 sig_type=std_logic lab=T2P}
C {lab_pin.sym} 660 20 0 1 {name=l22 sig_type=std_logic lab=T2N}
C {lab_pin.sym} 660 40 0 1 {name=l23 sig_type=std_logic lab=NB}
C {lab_pin.sym} 660 60 0 1 {name=l24 sig_type=std_logic lab=T3P}
C {lab_pin.sym} 660 80 0 1 {name=l25 sig_type=std_logic lab=T3N}
C {lab_pin.sym} 660 100 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 120 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {cml_cell.sym} 1040 0 0 0 {name=XC4 RL=RL WP=WP CW=CW CL=CL}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=T3P}
C {lab_pin.sym} 920 20 0 1 {name=l29 sig_type=std_logic lab=T3N}
C {lab_pin.sym} 920 40 0 1 {name=l30 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 60 0 1 {name=l31 sig_type=std_logic lab=T4P}
C {lab_pin.sym} 920 80 0 1 {name=l32 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 920 100 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 120 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {cml_cell.sym} 1300 0 0 0 {name=XC5 RL=RL WP=WP CW=CW CL=CL}
C {lab_pin.sym} 1180 0 0 1 {name=l35 sig_type=std_logic lab=T4P}
C {lab_pin.sym} 1180 20 0 1 {name=l36 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 1180 40 0 1 {name=l37 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1180 60 0 1 {name=l38 sig_type=std_logic lab=T5P}
C {lab_pin.sym} 1180 80 0 1 {name=l39 sig_type=std_logic lab=T5N}
C {lab_pin.sym} 1180 100 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 120 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {cml_cell.sym} 1560 0 0 0 {name=XC6 RL=RL WP=WP CW=CW CL=CL}
C {lab_pin.sym} 1440 0 0 1 {name=l42 sig_type=std_logic lab=T5P}
C {lab_pin.sym} 1440 20 0 1 {name=l43 sig_type=std_logic lab=T5N}
C {lab_pin.sym} 1440 40 0 1 {name=l44 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1440 60 0 1 {name=l45 sig_type=std_logic lab=TDP}
C {lab_pin.sym} 1440 80 0 1 {name=l46 sig_type=std_logic lab=TDN}
C {lab_pin.sym} 1440 100 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 120 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {cml2cmos.sym} 1820 0 0 0 {name=XK0}
C {lab_pin.sym} 1700 0 0 1 {name=l49 sig_type=std_logic lab=T0P}
C {lab_pin.sym} 1700 20 0 1 {name=l50 sig_type=std_logic lab=T0N}
C {lab_pin.sym} 1700 40 0 1 {name=l51 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1700 60 0 1 {name=l52 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 1700 80 0 1 {name=l53 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1700 100 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 120 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {cml2cmos.sym} 0 220 0 0 {name=XK1}
C {lab_pin.sym} -120 220 0 1 {name=l56 sig_type=std_logic lab=T1P}
C {lab_pin.sym} -120 240 0 1 {name=l57 sig_type=std_logic lab=T1N}
C {lab_pin.sym} -120 260 0 1 {name=l58 sig_type=std_logic lab=NB}
C {lab_pin.sym} -120 280 0 1 {name=l59 sig_type=std_logic lab=OFF}
C {lab_pin.sym} -120 300 0 1 {name=l60 sig_type=std_logic lab=T1}
C {lab_pin.sym} -120 320 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 340 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {cml2cmos.sym} 260 220 0 0 {name=XK2}
C {lab_pin.sym} 140 220 0 1 {name=l63 sig_type=std_logic lab=T2P}
C {lab_pin.sym} 140 240 0 1 {name=l64 sig_type=std_logic lab=T2N}
C {lab_pin.sym} 140 260 0 1 {name=l65 sig_type=std_logic lab=NB}
C {lab_pin.sym} 140 280 0 1 {name=l66 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 140 300 0 1 {name=l67 sig_type=std_logic lab=T2}
C {lab_pin.sym} 140 320 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 340 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {cml2cmos.sym} 520 220 0 0 {name=XK3}
C {lab_pin.sym} 400 220 0 1 {name=l70 sig_type=std_logic lab=T3P}
C {lab_pin.sym} 400 240 0 1 {name=l71 sig_type=std_logic lab=T3N}
C {lab_pin.sym} 400 260 0 1 {name=l72 sig_type=std_logic lab=NB}
C {lab_pin.sym} 400 280 0 1 {name=l73 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 400 300 0 1 {name=l74 sig_type=std_logic lab=T3}
C {lab_pin.sym} 400 320 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 340 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {cml2cmos.sym} 780 220 0 0 {name=XK4}
C {lab_pin.sym} 660 220 0 1 {name=l77 sig_type=std_logic lab=T4P}
C {lab_pin.sym} 660 240 0 1 {name=l78 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 660 260 0 1 {name=l79 sig_type=std_logic lab=NB}
C {lab_pin.sym} 660 280 0 1 {name=l80 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 660 300 0 1 {name=l81 sig_type=std_logic lab=T4}
C {lab_pin.sym} 660 320 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 340 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {cml2cmos.sym} 1040 220 0 0 {name=XK5}
C {lab_pin.sym} 920 220 0 1 {name=l84 sig_type=std_logic lab=T5P}
C {lab_pin.sym} 920 240 0 1 {name=l85 sig_type=std_logic lab=T5N}
C {lab_pin.sym} 920 260 0 1 {name=l86 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 280 0 1 {name=l87 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 920 300 0 1 {name=l88 sig_type=std_logic lab=T5}
C {lab_pin.sym} 920 320 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 340 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {cml2cmos.sym} 1300 220 0 0 {name=XKD}
C {lab_pin.sym} 1180 220 0 1 {name=l91 sig_type=std_logic lab=TDP}
C {lab_pin.sym} 1180 240 0 1 {name=l92 sig_type=std_logic lab=TDN}
C {lab_pin.sym} 1180 260 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 280 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 300 0 1 {name=l95 sig_type=std_logic lab=TDO}
C {lab_pin.sym} 1180 320 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 340 0 1 {name=l97 sig_type=std_logic lab=VSS}
