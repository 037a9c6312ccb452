v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctbv_timing: control (always on, hvt) + hvt header VDD->VDDS gated by EN + PTAT ref, bias, 4 lines, tapmux, pulse_drive on VDDS} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=TRIG}
C {ipin.sym} -300 30 0 0 {name=p1 lab=SEL0}
C {ipin.sym} -300 60 0 0 {name=p2 lab=SEL1}
C {ipin.sym} -300 90 0 0 {name=p3 lab=EN}
C {opin.sym} -300 120 0 0 {name=p4 lab=D1}
C {opin.sym} -300 150 0 0 {name=p5 lab=D2}
C {opin.sym} -300 180 0 0 {name=p6 lab=D3}
C {opin.sym} -300 210 0 0 {name=p7 lab=D4}
C {opin.sym} -300 240 0 0 {name=p8 lab=D5}
C {opin.sym} -300 420 0 0 {name=p14 lab=D6}
C {opin.sym} -300 270 0 0 {name=p9 lab=IREF_DAC}
C {opin.sym} -300 300 0 0 {name=p10 lab=EN_I}
C {opin.sym} -300 330 0 0 {name=p11 lab=ENB_I}
C {iopin.sym} -300 360 0 0 {name=p12 lab=VDD}
C {iopin.sym} -300 390 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPH W=5 L=0.15 nf=1 mult=40 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CDS model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {ctrl_io.sym} 400 -2000 0 0 {name=XC}
C {lab_pin.sym} 300 -1990 0 0 {name=l7 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 300 -1970 0 0 {name=l8 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 300 -1950 0 0 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} 500 -1990 0 0 {name=l10 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 500 -1970 0 0 {name=l11 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 500 -1950 0 0 {name=l12 sig_type=std_logic lab=L0}
C {lab_pin.sym} 500 -1930 0 0 {name=l13 sig_type=std_logic lab=L1}
C {lab_pin.sym} 500 -1910 0 0 {name=l14 sig_type=std_logic lab=L2}
C {lab_pin.sym} 500 -1890 0 0 {name=l15 sig_type=std_logic lab=L3}
C {lab_pin.sym} 500 -1870 0 0 {name=l16 sig_type=std_logic lab=L0B}
C {lab_pin.sym} 500 -1850 0 0 {name=l17 sig_type=std_logic lab=L1B}
C {lab_pin.sym} 500 -1830 0 0 {name=l18 sig_type=std_logic lab=L2B}
C {lab_pin.sym} 500 -1810 0 0 {name=l19 sig_type=std_logic lab=L3B}
C {lab_pin.sym} 500 -1790 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -1770 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {ptat_ref.sym} 800 -2000 0 0 {name=XP}
C {lab_pin.sym} 700 -1990 0 0 {name=l22 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 700 -1970 0 0 {name=l23 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 900 -1990 0 0 {name=l24 sig_type=std_logic lab=IREF_DAC}
C {lab_pin.sym} 900 -1970 0 0 {name=l25 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 900 -1950 0 0 {name=l26 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 900 -1930 0 0 {name=l27 sig_type=std_logic lab=VBE}
C {lab_pin.sym} 900 -1910 0 0 {name=l28 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 900 -1890 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {ctbv_bias.sym} 1200 -2000 0 0 {name=XB}
C {lab_pin.sym} 1100 -1990 0 0 {name=l30 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 1100 -1970 0 0 {name=l31 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 1100 -1790 0 0 {name=l32 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 1100 -1770 0 0 {name=l33 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 1100 -1750 0 0 {name=l34 sig_type=std_logic lab=VBE}
C {lab_pin.sym} 1100 -1950 0 0 {name=l35 sig_type=std_logic lab=L0}
C {lab_pin.sym} 1100 -1930 0 0 {name=l36 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1100 -1910 0 0 {name=l37 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1100 -1890 0 0 {name=l38 sig_type=std_logic lab=L3}
C {lab_pin.sym} 1100 -1870 0 0 {name=l39 sig_type=std_logic lab=L0B}
C {lab_pin.sym} 1100 -1850 0 0 {name=l40 sig_type=std_logic lab=L1B}
C {lab_pin.sym} 1100 -1830 0 0 {name=l41 sig_type=std_logic lab=L2B}
C {lab_pin.sym} 1100 -1810 0 0 {name=l42 sig_type=std_logic lab=L3B}
C {lab_pin.sym} 1300 -1990 0 0 {name=l43 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 1300 -1970 0 0 {name=l44 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1300 -1950 0 0 {name=l45 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1300 -1930 0 0 {name=l46 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 1300 -1910 0 0 {name=l47 sig_type=std_logic lab=PB0}
C {lab_pin.sym} 1300 -1890 0 0 {name=l48 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 1300 -1870 0 0 {name=l49 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1300 -1850 0 0 {name=l50 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 1300 -1830 0 0 {name=l51 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 1300 -1810 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {ctbv_line.sym} 1600 -2000 0 0 {name=XL80}
C {lab_pin.sym} 1500 -1990 0 0 {name=l53 sig_type=std_logic lab=I0}
C {lab_pin.sym} 1500 -1970 0 0 {name=l54 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 1500 -1950 0 0 {name=l55 sig_type=std_logic lab=PB0}
C {lab_pin.sym} 1700 -1990 0 0 {name=l56 sig_type=std_logic lab=T0_0}
C {lab_pin.sym} 1700 -1970 0 0 {name=l57 sig_type=std_logic lab=T0_1}
C {lab_pin.sym} 1700 -1950 0 0 {name=l58 sig_type=std_logic lab=T0_2}
C {lab_pin.sym} 1700 -1930 0 0 {name=l59 sig_type=std_logic lab=T0_3}
C {lab_pin.sym} 1700 -1910 0 0 {name=l60 sig_type=std_logic lab=T0_4}
C {lab_pin.sym} 1700 -1890 0 0 {name=l61 sig_type=std_logic lab=T0_5}
C {lab_pin.sym} 1700 -1870 0 0 {name=l62 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 1700 -1850 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {ctbv_line.sym} 2000 -2000 0 0 {name=XL120}
C {lab_pin.sym} 1900 -1990 0 0 {name=l64 sig_type=std_logic lab=I1}
C {lab_pin.sym} 1900 -1970 0 0 {name=l65 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1900 -1950 0 0 {name=l66 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 2100 -1990 0 0 {name=l67 sig_type=std_logic lab=T1_0}
C {lab_pin.sym} 2100 -1970 0 0 {name=l68 sig_type=std_logic lab=T1_1}
C {lab_pin.sym} 2100 -1950 0 0 {name=l69 sig_type=std_logic lab=T1_2}
C {lab_pin.sym} 2100 -1930 0 0 {name=l70 sig_type=std_logic lab=T1_3}
C {lab_pin.sym} 2100 -1910 0 0 {name=l71 sig_type=std_logic lab=T1_4}
C {lab_pin.sym} 2100 -1890 0 0 {name=l72 sig_type=std_logic lab=T1_5}
C {lab_pin.sym} 2100 -1870 0 0 {name=l73 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 2100 -1850 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {ctbv_line.sym} 2400 -2000 0 0 {name=XL160}
C {lab_pin.sym} 2300 -1990 0 0 {name=l75 sig_type=std_logic lab=I2}
C {lab_pin.sym} 2300 -1970 0 0 {name=l76 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 2300 -1950 0 0 {name=l77 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 2500 -1990 0 0 {name=l78 sig_type=std_logic lab=T2_0}
C {lab_pin.sym} 2500 -1970 0 0 {name=l79 sig_type=std_logic lab=T2_1}
C {lab_pin.sym} 2500 -1950 0 0 {name=l80 sig_type=std_logic lab=T2_2}
C {lab_pin.sym} 2500 -1930 0 0 {name=l81 sig_type=std_logic lab=T2_3}
C {lab_pin.sym} 2500 -1910 0 0 {name=l82 sig_type=std_logic lab=T2_4}
C {lab_pin.sym} 2500 -1890 0 0 {name=l83 sig_type=std_logic lab=T2_5}
C {lab_pin.sym} 2500 -1870 0 0 {name=l84 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 2500 -1850 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {ctbv_line.sym} 2800 -2000 0 0 {name=XL240}
C {lab_pin.sym} 2700 -1990 0 0 {name=l86 sig_type=std_logic lab=I3}
C {lab_pin.sym} 2700 -1970 0 0 {name=l87 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 2700 -1950 0 0 {name=l88 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 2900 -1990 0 0 {name=l89 sig_type=std_logic lab=T3_0}
C {lab_pin.sym} 2900 -1970 0 0 {name=l90 sig_type=std_logic lab=T3_1}
C {lab_pin.sym} 2900 -1950 0 0 {name=l91 sig_type=std_logic lab=T3_2}
C {lab_pin.sym} 2900 -1930 0 0 {name=l92 sig_type=std_logic lab=T3_3}
C {lab_pin.sym} 2900 -1910 0 0 {name=l93 sig_type=std_logic lab=T3_4}
C {lab_pin.sym} 2900 -1890 0 0 {name=l94 sig_type=std_logic lab=T3_5}
C {lab_pin.sym} 2900 -1870 0 0 {name=l95 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 2900 -1850 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {tapmux.sym} 3200 -2000 0 0 {name=XM}
C {lab_pin.sym} 3100 -1990 0 0 {name=l97 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 3100 -1970 0 0 {name=l98 sig_type=std_logic lab=L0}
C {lab_pin.sym} 3100 -1950 0 0 {name=l99 sig_type=std_logic lab=L1}
C {lab_pin.sym} 3100 -1930 0 0 {name=l100 sig_type=std_logic lab=L2}
C {lab_pin.sym} 3100 -1910 0 0 {name=l101 sig_type=std_logic lab=L3}
C {lab_pin.sym} 3100 -1890 0 0 {name=l102 sig_type=std_logic lab=T0_0}
C {lab_pin.sym} 3100 -1870 0 0 {name=l103 sig_type=std_logic lab=T0_1}
C {lab_pin.sym} 3100 -1850 0 0 {name=l104 sig_type=std_logic lab=T0_2}
C {lab_pin.sym} 3100 -1830 0 0 {name=l105 sig_type=std_logic lab=T0_3}
C {lab_pin.sym} 3100 -1810 0 0 {name=l106 sig_type=std_logic lab=T0_4}
C {lab_pin.sym} 3100 -1790 0 0 {name=l107 sig_type=std_logic lab=T0_5}
C {lab_pin.sym} 3100 -1770 0 0 {name=l108 sig_type=std_logic lab=T1_0}
C {lab_pin.sym} 3100 -1750 0 0 {name=l109 sig_type=std_logic lab=T1_1}
C {lab_pin.sym} 3100 -1730 0 0 {name=l110 sig_type=std_logic lab=T1_2}
C {lab_pin.sym} 3100 -1710 0 0 {name=l111 sig_type=std_logic lab=T1_3}
C {lab_pin.sym} 3100 -1690 0 0 {name=l112 sig_type=std_logic lab=T1_4}
C {lab_pin.sym} 3100 -1670 0 0 {name=l113 sig_type=std_logic lab=T1_5}
C {lab_pin.sym} 3100 -1650 0 0 {name=l114 sig_type=std_logic lab=T2_0}
C {lab_pin.sym} 3100 -1630 0 0 {name=l115 sig_type=std_logic lab=T2_1}
C {lab_pin.sym} 3100 -1610 0 0 {name=l116 sig_type=std_logic lab=T2_2}
C {lab_pin.sym} 3100 -1590 0 0 {name=l117 sig_type=std_logic lab=T2_3}
C {lab_pin.sym} 3100 -1570 0 0 {name=l118 sig_type=std_logic lab=T2_4}
C {lab_pin.sym} 3100 -1550 0 0 {name=l119 sig_type=std_logic lab=T2_5}
C {lab_pin.sym} 3100 -1530 0 0 {name=l120 sig_type=std_logic lab=T3_0}
C {lab_pin.sym} 3100 -1510 0 0 {name=l121 sig_type=std_logic lab=T3_1}
C {lab_pin.sym} 3100 -1490 0 0 {name=l122 sig_type=std_logic lab=T3_2}
C {lab_pin.sym} 3100 -1470 0 0 {name=l123 sig_type=std_logic lab=T3_3}
C {lab_pin.sym} 3100 -1450 0 0 {name=l124 sig_type=std_logic lab=T3_4}
C {lab_pin.sym} 3100 -1430 0 0 {name=l125 sig_type=std_logic lab=T3_5}
C {lab_pin.sym} 3300 -1990 0 0 {name=l126 sig_type=std_logic lab=I0}
C {lab_pin.sym} 3300 -1970 0 0 {name=l127 sig_type=std_logic lab=I1}
C {lab_pin.sym} 3300 -1950 0 0 {name=l128 sig_type=std_logic lab=I2}
C {lab_pin.sym} 3300 -1930 0 0 {name=l129 sig_type=std_logic lab=I3}
C {lab_pin.sym} 3300 -1910 0 0 {name=l130 sig_type=std_logic lab=T0}
C {lab_pin.sym} 3300 -1890 0 0 {name=l131 sig_type=std_logic lab=T1}
C {lab_pin.sym} 3300 -1870 0 0 {name=l132 sig_type=std_logic lab=T2}
C {lab_pin.sym} 3300 -1850 0 0 {name=l133 sig_type=std_logic lab=T3}
C {lab_pin.sym} 3300 -1830 0 0 {name=l134 sig_type=std_logic lab=T4}
C {lab_pin.sym} 3300 -1810 0 0 {name=l135 sig_type=std_logic lab=T5}
C {lab_pin.sym} 3300 -1790 0 0 {name=l136 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 3300 -1770 0 0 {name=l137 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 3300 -1750 0 0 {name=l138 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 3300 -1730 0 0 {name=l139 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 3300 -1710 0 0 {name=l140 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 3300 -1690 0 0 {name=l141 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 3300 -1670 0 0 {name=l142 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 3300 -1650 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {pulse_drive.sym} 3600 -2000 0 0 {name=XD}
C {lab_pin.sym} 3500 -1990 0 0 {name=l2000 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 3500 -1970 0 0 {name=l2001 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 3500 -1950 0 0 {name=l2002 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 3500 -1930 0 0 {name=l2003 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 3500 -1910 0 0 {name=l2004 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 3500 -1890 0 0 {name=l2005 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 3700 -1990 0 0 {name=l2006 sig_type=std_logic lab=D1}
C {lab_pin.sym} 3700 -1970 0 0 {name=l2007 sig_type=std_logic lab=D2}
C {lab_pin.sym} 3700 -1950 0 0 {name=l2008 sig_type=std_logic lab=D3}
C {lab_pin.sym} 3700 -1930 0 0 {name=l2009 sig_type=std_logic lab=D4}
C {lab_pin.sym} 3700 -1910 0 0 {name=l2010 sig_type=std_logic lab=D5}
C {lab_pin.sym} 3700 -1890 0 0 {name=l2011 sig_type=std_logic lab=D6}
C {lab_pin.sym} 3700 -1870 0 0 {name=l2012 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 3700 -1850 0 0 {name=l2013 sig_type=std_logic lab=VSS}
