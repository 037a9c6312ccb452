v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_core: replica bias + four CML lines (settings 0..3: MOS cap per line, one RL), only the selected line biased; TRIGP/TRIGN the complementary trigger (the mux NAND/INV pair), taps Tk_j to the tap mux} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=TRIGP}
C {ipin.sym} -400 -170 0 0 {name=p1 lab=TRIGN}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -110 0 0 {name=p3 lab=ENB}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=L0}
C {ipin.sym} -400 -50 0 0 {name=p5 lab=L1}
C {ipin.sym} -400 -20 0 0 {name=p6 lab=L2}
C {ipin.sym} -400 10 0 0 {name=p7 lab=L3}
C {ipin.sym} -400 40 0 0 {name=p8 lab=L0B}
C {ipin.sym} -400 70 0 0 {name=p9 lab=L1B}
C {ipin.sym} -400 100 0 0 {name=p10 lab=L2B}
C {ipin.sym} -400 130 0 0 {name=p11 lab=L3B}
C {opin.sym} -400 160 0 0 {name=p12 lab=T0_0}
C {opin.sym} -400 190 0 0 {name=p13 lab=T0_1}
C {opin.sym} -400 220 0 0 {name=p14 lab=T0_2}
C {opin.sym} -400 250 0 0 {name=p15 lab=T0_3}
C {opin.sym} -400 280 0 0 {name=p16 lab=T0_4}
C {opin.sym} -400 310 0 0 {name=p17 lab=T0_5}
C {opin.sym} -400 340 0 0 {name=p18 lab=T1_0}
C {opin.sym} -400 370 0 0 {name=p19 lab=T1_1}
C {opin.sym} -400 400 0 0 {name=p20 lab=T1_2}
C {opin.sym} -400 430 0 0 {name=p21 lab=T1_3}
C {opin.sym} -400 460 0 0 {name=p22 lab=T1_4}
C {opin.sym} -400 490 0 0 {name=p23 lab=T1_5}
C {opin.sym} -400 520 0 0 {name=p24 lab=T2_0}
C {opin.sym} -400 550 0 0 {name=p25 lab=T2_1}
C {opin.sym} -400 580 0 0 {name=p26 lab=T2_2}
C {opin.sym} -400 610 0 0 {name=p27 lab=T2_3}
C {opin.sym} -400 640 0 0 {name=p28 lab=T2_4}
C {opin.sym} -400 670 0 0 {name=p29 lab=T2_5}
C {opin.sym} -400 700 0 0 {name=p30 lab=T3_0}
C {opin.sym} -400 730 0 0 {name=p31 lab=T3_1}
C {opin.sym} -400 760 0 0 {name=p32 lab=T3_2}
C {opin.sym} -400 790 0 0 {name=p33 lab=T3_3}
C {opin.sym} -400 820 0 0 {name=p34 lab=T3_4}
C {opin.sym} -400 850 0 0 {name=p35 lab=T3_5}
C {iopin.sym} -400 880 0 0 {name=p36 lab=VDD}
C {iopin.sym} -400 910 0 0 {name=p37 lab=VSS}
C {cml_bias.sym} 0 0 0 0 {name=XB RL=8 WP=2 LD1=20 LD2=70}
C {lab_pin.sym} -120 0 0 1 {name=l0 sig_type=std_logic lab=EN}
C {lab_pin.sym} -120 20 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -120 40 0 1 {name=l2 sig_type=std_logic lab=L0}
C {lab_pin.sym} -120 60 0 1 {name=l3 sig_type=std_logic lab=L1}
C {lab_pin.sym} -120 80 0 1 {name=l4 sig_type=std_logic lab=L2}
C {lab_pin.sym} -120 100 0 1 {name=l5 sig_type=std_logic lab=L3}
C {lab_pin.sym} -120 120 0 1 {name=l6 sig_type=std_logic lab=L0B}
C {lab_pin.sym} -120 140 0 1 {name=l7 sig_type=std_logic lab=L1B}
C {lab_pin.sym} -120 160 0 1 {name=l8 sig_type=std_logic lab=L2B}
C {lab_pin.sym} -120 180 0 1 {name=l9 sig_type=std_logic lab=L3B}
C {lab_pin.sym} -120 200 0 1 {name=l10 sig_type=std_logic lab=NB0}
C {lab_pin.sym} -120 220 0 1 {name=l11 sig_type=std_logic lab=NB1}
C {lab_pin.sym} -120 240 0 1 {name=l12 sig_type=std_logic lab=NB2}
C {lab_pin.sym} -120 260 0 1 {name=l13 sig_type=std_logic lab=NB3}
C {lab_pin.sym} -120 280 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 300 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {cml_line.sym} 260 0 0 0 {name=XL0 RL=8 WP=2 CW=0.42 CL=0.53}
C {lab_pin.sym} 140 0 0 1 {name=l16 sig_type=std_logic lab=TRIGP}
C {lab_pin.sym} 140 20 0 1 {name=l17 sig_type=std_logic lab=TRIGN}
C {lab_pin.sym} 140 40 0 1 {name=l18 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 140 60 0 1 {name=l19 sig_type=std_logic lab=L0B}
C {lab_pin.sym} 140 80 0 1 {name=l20 sig_type=std_logic lab=T0_0}
C {lab_pin.sym} 140 100 0 1 {name=l21 sig_type=std_logic lab=T0_1}
C {lab_pin.sym} 140 120 0 1 {name=l22 sig_type=std_logic lab=T0_2}
C {lab_pin.sym} 140 140 0 1 {name=l23 sig_type=std_logic lab=T0_3}
C {lab_pin.sym} 140 160 0 1 {name=l24 sig_type=std_logic lab=T0_4}
C {lab_pin.sym} 140 180 0 1 {name=l25 sig_type=std_logic lab=T0_5}
C {lab_pin.sym} 140 200 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 220 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {cml_line.sym} 520 0 0 0 {name=XL1 RL=8 WP=2 CW=1 CL=0.98}
C {lab_pin.sym} 400 0 0 1 {name=l28 sig_type=std_logic lab=TRIGP}
C {lab_pin.sym} 400 20 0 1 {name=l29 sig_type=std_logic lab=TRIGN}
C {lab_pin.sym} 400 40 0 1 {name=l30 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 400 60 0 1 {name=l31 sig_type=std_logic lab=L1B}
C {lab_pin.sym} 400 80 0 1 {name=l32 sig_type=std_logic lab=T1_0}
C {lab_pin.sym} 400 100 0 1 {name=l33 sig_type=std_logic lab=T1_1}
C {lab_pin.sym} 400 120 0 1 {name=l34 sig_type=std_logic lab=T1_2}
C {lab_pin.sym} 400 140 0 1 {name=l35 sig_type=std_logic lab=T1_3}
C {lab_pin.sym} 400 160 0 1 {name=l36 sig_type=std_logic lab=T1_4}
C {lab_pin.sym} 400 180 0 1 {name=l37 sig_type=std_logic lab=T1_5}
C {lab_pin.sym} 400 200 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 220 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {cml_line.sym} 780 0 0 0 {name=XL2 RL=8 WP=2 CW=2 CL=0.87}
C {lab_pin.sym} 660 0 0 1 {name=l40 sig_type=std_logic lab=TRIGP}
C {lab_pin.sym} 660 20 0 1 {name=l41 sig_type=std_logic lab=TRIGN}
C {lab_pin.sym} 660 40 0 1 {name=l42 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 660 60 0 1 {name=l43 sig_type=std_logic lab=L2B}
C {lab_pin.sym} 660 80 0 1 {name=l44 sig_type=std_logic lab=T2_0}
C {lab_pin.sym} 660 100 0 1 {name=l45 sig_type=std_logic lab=T2_1}
C {lab_pin.sym} 660 120 0 1 {name=l46 sig_type=std_logic lab=T2_2}
C {lab_pin.sym} 660 140 0 1 {name=l47 sig_type=std_logic lab=T2_3}
C {lab_pin.sym} 660 160 0 1 {name=l48 sig_type=std_logic lab=T2_4}
C {lab_pin.sym} 660 180 0 1 {name=l49 sig_type=std_logic lab=T2_5}
C {lab_pin.sym} 660 200 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 220 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {cml_line.sym} 1040 0 0 0 {name=XL3 RL=8 WP=2 CW=3.5 CL=0.92}
C {lab_pin.sym} 920 0 0 1 {name=l52 sig_type=std_logic lab=TRIGP}
C {lab_pin.sym} 920 20 0 1 {name=l53 sig_type=std_logic lab=TRIGN}
C {lab_pin.sym} 920 40 0 1 {name=l54 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 920 60 0 1 {name=l55 sig_type=std_logic lab=L3B}
C {lab_pin.sym} 920 80 0 1 {name=l56 sig_type=std_logic lab=T3_0}
C {lab_pin.sym} 920 100 0 1 {name=l57 sig_type=std_logic lab=T3_1}
C {lab_pin.sym} 920 120 0 1 {name=l58 sig_type=std_logic lab=T3_2}
C {lab_pin.sym} 920 140 0 1 {name=l59 sig_type=std_logic lab=T3_3}
C {lab_pin.sym} 920 160 0 1 {name=l60 sig_type=std_logic lab=T3_4}
C {lab_pin.sym} 920 180 0 1 {name=l61 sig_type=std_logic lab=T3_5}
C {lab_pin.sym} 920 200 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 220 0 1 {name=l63 sig_type=std_logic lab=VSS}
