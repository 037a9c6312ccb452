v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_jitter: line 240 bias, 7 delay_cells with trnoise current at each cell output (sized from .noise)} 0 -120 0 0 0.4 0.4 {}
C {ptat_ref.sym} 400 -2000 0 0 {name=XP}
C {lab_pin.sym} 300 -1990 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -1970 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 -1990 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 500 -1970 0 0 {name=l4 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 500 -1950 0 0 {name=l5 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 500 -1930 0 0 {name=l6 sig_type=std_logic lab=VBE}
C {lab_pin.sym} 500 -1910 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -1890 0 0 {name=l8 sig_type=std_logic lab=0}
C {ctbv_bias.sym} 800 -2000 0 0 {name=XB}
C {lab_pin.sym} 700 -1990 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -1970 0 0 {name=l10 sig_type=std_logic lab=0}
C {lab_pin.sym} 700 -1950 0 0 {name=l11 sig_type=std_logic lab=0}
C {lab_pin.sym} 700 -1930 0 0 {name=l12 sig_type=std_logic lab=0}
C {lab_pin.sym} 700 -1910 0 0 {name=l13 sig_type=std_logic lab=0}
C {lab_pin.sym} 700 -1890 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -1870 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -1850 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -1830 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -1810 0 0 {name=l18 sig_type=std_logic lab=0}
C {lab_pin.sym} 700 -1790 0 0 {name=l19 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 700 -1770 0 0 {name=l20 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 700 -1750 0 0 {name=l21 sig_type=std_logic lab=VBE}
C {lab_pin.sym} 900 -1990 0 0 {name=l22 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 900 -1970 0 0 {name=l23 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 900 -1950 0 0 {name=l24 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 900 -1930 0 0 {name=l25 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 900 -1910 0 0 {name=l26 sig_type=std_logic lab=PB0}
C {lab_pin.sym} 900 -1890 0 0 {name=l27 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 900 -1870 0 0 {name=l28 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 900 -1850 0 0 {name=l29 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 900 -1830 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -1810 0 0 {name=l31 sig_type=std_logic lab=0}
C {delay_cell.sym} 1200 -2000 0 0 {name=XD0}
C {lab_pin.sym} 1100 -1990 0 0 {name=l32 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1100 -1970 0 0 {name=l33 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 1100 -1950 0 0 {name=l34 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 1300 -1990 0 0 {name=l35 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1300 -1970 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -1950 0 0 {name=l37 sig_type=std_logic lab=0}
C {isource.sym} 0 0 0 0 {name=IN0 value="dc 0 trnoise(6.6u 1p 0 0)"}
C {lab_pin.sym} 0 -30 0 0 {name=l38 sig_type=std_logic lab=T0}
C {lab_pin.sym} 0 30 0 0 {name=l39 sig_type=std_logic lab=0}
C {delay_cell.sym} 1600 -2000 0 0 {name=XD1}
C {lab_pin.sym} 1500 -1990 0 0 {name=l40 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1500 -1970 0 0 {name=l41 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 1500 -1950 0 0 {name=l42 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 1700 -1990 0 0 {name=l43 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1700 -1970 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -1950 0 0 {name=l45 sig_type=std_logic lab=0}
C {isource.sym} 200 0 0 0 {name=IN1 value="dc 0 trnoise(6.6u 1p 0 0)"}
C {lab_pin.sym} 200 -30 0 0 {name=l46 sig_type=std_logic lab=T1}
C {lab_pin.sym} 200 30 0 0 {name=l47 sig_type=std_logic lab=0}
C {delay_cell.sym} 2000 -2000 0 0 {name=XD2}
C {lab_pin.sym} 1900 -1990 0 0 {name=l48 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1900 -1970 0 0 {name=l49 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 1900 -1950 0 0 {name=l50 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 2100 -1990 0 0 {name=l51 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2100 -1970 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -1950 0 0 {name=l53 sig_type=std_logic lab=0}
C {isource.sym} 400 0 0 0 {name=IN2 value="dc 0 trnoise(6.6u 1p 0 0)"}
C {lab_pin.sym} 400 -30 0 0 {name=l54 sig_type=std_logic lab=T2}
C {lab_pin.sym} 400 30 0 0 {name=l55 sig_type=std_logic lab=0}
C {delay_cell.sym} 2400 -2000 0 0 {name=XD3}
C {lab_pin.sym} 2300 -1990 0 0 {name=l56 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2300 -1970 0 0 {name=l57 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 2300 -1950 0 0 {name=l58 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 2500 -1990 0 0 {name=l59 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2500 -1970 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 -1950 0 0 {name=l61 sig_type=std_logic lab=0}
C {isource.sym} 600 0 0 0 {name=IN3 value="dc 0 trnoise(6.6u 1p 0 0)"}
C {lab_pin.sym} 600 -30 0 0 {name=l62 sig_type=std_logic lab=T3}
C {lab_pin.sym} 600 30 0 0 {name=l63 sig_type=std_logic lab=0}
C {delay_cell.sym} 2800 -2000 0 0 {name=XD4}
C {lab_pin.sym} 2700 -1990 0 0 {name=l64 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2700 -1970 0 0 {name=l65 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 2700 -1950 0 0 {name=l66 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 2900 -1990 0 0 {name=l67 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2900 -1970 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2900 -1950 0 0 {name=l69 sig_type=std_logic lab=0}
C {isource.sym} 800 0 0 0 {name=IN4 value="dc 0 trnoise(6.6u 1p 0 0)"}
C {lab_pin.sym} 800 -30 0 0 {name=l70 sig_type=std_logic lab=T4}
C {lab_pin.sym} 800 30 0 0 {name=l71 sig_type=std_logic lab=0}
C {delay_cell.sym} 3200 -2000 0 0 {name=XD5}
C {lab_pin.sym} 3100 -1990 0 0 {name=l72 sig_type=std_logic lab=T4}
C {lab_pin.sym} 3100 -1970 0 0 {name=l73 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 3100 -1950 0 0 {name=l74 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 3300 -1990 0 0 {name=l75 sig_type=std_logic lab=T5}
C {lab_pin.sym} 3300 -1970 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3300 -1950 0 0 {name=l77 sig_type=std_logic lab=0}
C {isource.sym} 1000 0 0 0 {name=IN5 value="dc 0 trnoise(6.6u 1p 0 0)"}
C {lab_pin.sym} 1000 -30 0 0 {name=l78 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1000 30 0 0 {name=l79 sig_type=std_logic lab=0}
C {delay_cell.sym} 3600 -2000 0 0 {name=XD6}
C {lab_pin.sym} 3500 -1990 0 0 {name=l80 sig_type=std_logic lab=T5}
C {lab_pin.sym} 3500 -1970 0 0 {name=l81 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 3500 -1950 0 0 {name=l82 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 3700 -1990 0 0 {name=l83 sig_type=std_logic lab=T6}
C {lab_pin.sym} 3700 -1970 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3700 -1950 0 0 {name=l85 sig_type=std_logic lab=0}
C {isource.sym} 1200 0 0 0 {name=IN6 value="dc 0 trnoise(6.6u 1p 0 0)"}
C {lab_pin.sym} 1200 -30 0 0 {name=l86 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1200 30 0 0 {name=l87 sig_type=std_logic lab=0}
C {vsource.sym} 1400 0 0 0 {name=VDD value="\{vdd\}"}
C {lab_pin.sym} 1400 -30 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 30 0 0 {name=l89 sig_type=std_logic lab=0}
C {vsource.sym} 0 160 0 0 {name=VIN value="pulse(0 \{vdd\} 1n 50p 50p 1n 2n)"}
C {lab_pin.sym} 0 130 0 0 {name=l90 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 190 0 0 {name=l91 sig_type=std_logic lab=0}
C {vsource.sym} 200 160 0 0 {name=VL value="0.7"}
C {lab_pin.sym} 200 130 0 0 {name=l92 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 200 190 0 0 {name=l93 sig_type=std_logic lab=0}
C {code.sym} 400 160 0 0 {name=s0 only_toplevel=false value=".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=27
.param vdd=1.8
.include /work/main/ngspice/timing_jitter.control"}
