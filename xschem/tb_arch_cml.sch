v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_arch_cml: cml_core alone; the sources, loads and analyses come from qushape.arch.cml} -400 -300 0 0 0.4 0.4 {}
C {cml_core.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} -120 0 0 1 {name=l0 sig_type=std_logic lab=TRIGP}
C {lab_pin.sym} -120 20 0 1 {name=l1 sig_type=std_logic lab=TRIGN}
C {lab_pin.sym} -120 40 0 1 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} -120 60 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -120 80 0 1 {name=l4 sig_type=std_logic lab=L0}
C {lab_pin.sym} -120 100 0 1 {name=l5 sig_type=std_logic lab=L1}
C {lab_pin.sym} -120 120 0 1 {name=l6 sig_type=std_logic lab=L2}
C {lab_pin.sym} -120 140 0 1 {name=l7 sig_type=std_logic lab=L3}
C {lab_pin.sym} -120 160 0 1 {name=l8 sig_type=std_logic lab=L0B}
C {lab_pin.sym} -120 180 0 1 {name=l9 sig_type=std_logic lab=L1B}
C {lab_pin.sym} -120 200 0 1 {name=l10 sig_type=std_logic lab=L2B}
C {lab_pin.sym} -120 220 0 1 {name=l11 sig_type=std_logic lab=L3B}
C {lab_pin.sym} -120 240 0 1 {name=l12 sig_type=std_logic lab=T0_0}
C {lab_pin.sym} -120 260 0 1 {name=l13 sig_type=std_logic lab=T0_1}
C {lab_pin.sym} -120 280 0 1 {name=l14 sig_type=std_logic lab=T0_2}
C {lab_pin.sym} -120 300 0 1 {name=l15 sig_type=std_logic lab=T0_3}
C {lab_pin.sym} -120 320 0 1 {name=l16 sig_type=std_logic lab=T0_4}
C {lab_pin.sym} -120 340 0 1 {name=l17 sig_type=std_logic lab=T0_5}
C {lab_pin.sym} -120 360 0 1 {name=l18 sig_type=std_logic lab=T1_0}
C {lab_pin.sym} -120 380 0 1 {name=l19 sig_type=std_logic lab=T1_1}
C {lab_pin.sym} -120 400 0 1 {name=l20 sig_type=std_logic lab=T1_2}
C {lab_pin.sym} -120 420 0 1 {name=l21 sig_type=std_logic lab=T1_3}
C {lab_pin.sym} -120 440 0 1 {name=l22 sig_type=std_logic lab=T1_4}
C {lab_pin.sym} -120 460 0 1 {name=l23 sig_type=std_logic lab=T1_5}
C {lab_pin.sym} -120 480 0 1 {name=l24 sig_type=std_logic lab=T2_0}
C {lab_pin.sym} -120 500 0 1 {name=l25 sig_type=std_logic lab=T2_1}
C {lab_pin.sym} -120 520 0 1 {name=l26 sig_type=std_logic lab=T2_2}
C {lab_pin.sym} -120 540 0 1 {name=l27 sig_type=std_logic lab=T2_3}
C {lab_pin.sym} -120 560 0 1 {name=l28 sig_type=std_logic lab=T2_4}
C {lab_pin.sym} -120 580 0 1 {name=l29 sig_type=std_logic lab=T2_5}
C {lab_pin.sym} -120 600 0 1 {name=l30 sig_type=std_logic lab=T3_0}
C {lab_pin.sym} -120 620 0 1 {name=l31 sig_type=std_logic lab=T3_1}
C {lab_pin.sym} -120 640 0 1 {name=l32 sig_type=std_logic lab=T3_2}
C {lab_pin.sym} -120 660 0 1 {name=l33 sig_type=std_logic lab=T3_3}
C {lab_pin.sym} -120 680 0 1 {name=l34 sig_type=std_logic lab=T3_4}
C {lab_pin.sym} -120 700 0 1 {name=l35 sig_type=std_logic lab=T3_5}
C {lab_pin.sym} -120 720 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 740 0 1 {name=l37 sig_type=std_logic lab=VSS}
