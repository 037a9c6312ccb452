v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_tapdelay: tap delay per setting and D1..D6 edge intervals, D loaded with 20 fF each (control: ngspice/timing_tapdelay.control)} 0 -120 0 0 0.4 0.4 {}
C {ctbv_timing.sym} 400 -2000 0 0 {name=X1}
C {lab_pin.sym} 300 -1990 0 0 {name=l1 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 300 -1970 0 0 {name=l2 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 300 -1950 0 0 {name=l3 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 300 -1930 0 0 {name=l4 sig_type=std_logic lab=EN}
C {lab_pin.sym} 500 -1990 0 0 {name=l5 sig_type=std_logic lab=D1}
C {lab_pin.sym} 500 -1970 0 0 {name=l6 sig_type=std_logic lab=D2}
C {lab_pin.sym} 500 -1950 0 0 {name=l7 sig_type=std_logic lab=D3}
C {lab_pin.sym} 500 -1930 0 0 {name=l8 sig_type=std_logic lab=D4}
C {lab_pin.sym} 500 -1910 0 0 {name=l9 sig_type=std_logic lab=D5}
C {lab_pin.sym} 500 -1890 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 500 -1870 0 0 {name=l11 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 500 -1850 0 0 {name=l12 sig_type=std_logic lab=ENB_I}
C {lab_pin.sym} 500 -1830 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -1810 0 0 {name=l14 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 -1790 0 0 {name=l37 sig_type=std_logic lab=D6}
C {vsource.sym} 0 0 0 0 {name=VDD value="\{vdd\}"}
C {lab_pin.sym} 0 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l16 sig_type=std_logic lab=0}
C {vsource.sym} 200 0 0 0 {name=VTRIG value="pulse(0 \{vdd\} 1n 50p 50p 3n 10n)"}
C {lab_pin.sym} 200 -30 0 0 {name=l17 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 200 30 0 0 {name=l18 sig_type=std_logic lab=0}
C {vsource.sym} 400 0 0 0 {name=VS0 value="0"}
C {lab_pin.sym} 400 -30 0 0 {name=l19 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 400 30 0 0 {name=l20 sig_type=std_logic lab=0}
C {vsource.sym} 600 0 0 0 {name=VS1 value="0"}
C {lab_pin.sym} 600 -30 0 0 {name=l21 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 600 30 0 0 {name=l22 sig_type=std_logic lab=0}
C {vsource.sym} 800 0 0 0 {name=VEN value="\{vdd\}"}
C {lab_pin.sym} 800 -30 0 0 {name=l23 sig_type=std_logic lab=EN}
C {lab_pin.sym} 800 30 0 0 {name=l24 sig_type=std_logic lab=0}
C {vsource.sym} 1000 0 0 0 {name=VL value="0.7"}
C {lab_pin.sym} 1000 -30 0 0 {name=l25 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1000 30 0 0 {name=l26 sig_type=std_logic lab=0}
C {capa.sym} 1200 0 0 0 {name=CD1 value="20f" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l27 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1200 30 0 0 {name=l28 sig_type=std_logic lab=0}
C {capa.sym} 1400 0 0 0 {name=CD2 value="20f" m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l29 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1400 30 0 0 {name=l30 sig_type=std_logic lab=0}
C {capa.sym} 0 160 0 0 {name=CD3 value="20f" m=1}
C {lab_pin.sym} 0 130 0 0 {name=l31 sig_type=std_logic lab=D3}
C {lab_pin.sym} 0 190 0 0 {name=l32 sig_type=std_logic lab=0}
C {capa.sym} 200 160 0 0 {name=CD4 value="20f" m=1}
C {lab_pin.sym} 200 130 0 0 {name=l33 sig_type=std_logic lab=D4}
C {lab_pin.sym} 200 190 0 0 {name=l34 sig_type=std_logic lab=0}
C {capa.sym} 400 160 0 0 {name=CD5 value="20f" m=1}
C {lab_pin.sym} 400 130 0 0 {name=l35 sig_type=std_logic lab=D5}
C {lab_pin.sym} 400 190 0 0 {name=l36 sig_type=std_logic lab=0}
C {capa.sym} 600 320 0 0 {name=CD6 value="20f" m=1}
C {lab_pin.sym} 600 290 0 0 {name=l38 sig_type=std_logic lab=D6}
C {lab_pin.sym} 600 350 0 0 {name=l39 sig_type=std_logic lab=0}
C {code.sym} 600 160 0 0 {name=s0 only_toplevel=false value=".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=27
.param vdd=1.8
.include /work/main/ngspice/timing_tapdelay.control"}
