v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_jitter: line 240 bias, 7 delay_cells; noise voltage in series with NB = trrandom (Gaussian, repeatable under setseed) current through a resistor: one shared (bias-line noise, 100 ohm) + one per cell (local starve-device noise, 1 kohm), sized from .noise (ngspice/timing_noise.spice)} 0 -120 0 0 0.4 0.4 {}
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
C {res.sym} 1600 160 0 0 {name=RNS value=100 m=1}
C {isource.sym} 1800 160 0 0 {name=INS value="dc 0 trrandom(2 5p 0 22.45u 0)"}
C {lab_pin.sym} 1800 130 0 0 {name=l300 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 1800 190 0 0 {name=l301 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 1600 130 0 0 {name=l101 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 1600 190 0 0 {name=l102 sig_type=std_logic lab=NB3}
C {delay_cell.sym} 1200 -2000 0 0 {name=XD0}
C {lab_pin.sym} 1100 -1990 0 0 {name=l103 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1100 -1970 0 0 {name=l104 sig_type=std_logic lab=NBC0}
C {lab_pin.sym} 1100 -1950 0 0 {name=l105 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 1300 -1990 0 0 {name=l106 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1300 -1970 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -1950 0 0 {name=l108 sig_type=std_logic lab=0}
C {res.sym} 0 0 0 0 {name=RN0 value=1k m=1}
C {isource.sym} 100 0 0 0 {name=IN0 value="dc 0 trrandom(2 5p 0 2.137u 0)"}
C {lab_pin.sym} 100 -30 0 0 {name=l302 sig_type=std_logic lab=NBC0}
C {lab_pin.sym} 100 30 0 0 {name=l303 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 0 -30 0 0 {name=l109 sig_type=std_logic lab=NBC0}
C {lab_pin.sym} 0 30 0 0 {name=l110 sig_type=std_logic lab=NBN}
C {delay_cell.sym} 1600 -2000 0 0 {name=XD1}
C {lab_pin.sym} 1500 -1990 0 0 {name=l111 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1500 -1970 0 0 {name=l112 sig_type=std_logic lab=NBC1}
C {lab_pin.sym} 1500 -1950 0 0 {name=l113 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 1700 -1990 0 0 {name=l114 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1700 -1970 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -1950 0 0 {name=l116 sig_type=std_logic lab=0}
C {res.sym} 200 0 0 0 {name=RN1 value=1k m=1}
C {isource.sym} 300 0 0 0 {name=IN1 value="dc 0 trrandom(2 5p 0 2.137u 0)"}
C {lab_pin.sym} 300 -30 0 0 {name=l304 sig_type=std_logic lab=NBC1}
C {lab_pin.sym} 300 30 0 0 {name=l305 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 200 -30 0 0 {name=l117 sig_type=std_logic lab=NBC1}
C {lab_pin.sym} 200 30 0 0 {name=l118 sig_type=std_logic lab=NBN}
C {delay_cell.sym} 2000 -2000 0 0 {name=XD2}
C {lab_pin.sym} 1900 -1990 0 0 {name=l119 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1900 -1970 0 0 {name=l120 sig_type=std_logic lab=NBC2}
C {lab_pin.sym} 1900 -1950 0 0 {name=l121 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 2100 -1990 0 0 {name=l122 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2100 -1970 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -1950 0 0 {name=l124 sig_type=std_logic lab=0}
C {res.sym} 400 0 0 0 {name=RN2 value=1k m=1}
C {isource.sym} 500 0 0 0 {name=IN2 value="dc 0 trrandom(2 5p 0 2.137u 0)"}
C {lab_pin.sym} 500 -30 0 0 {name=l306 sig_type=std_logic lab=NBC2}
C {lab_pin.sym} 500 30 0 0 {name=l307 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 400 -30 0 0 {name=l125 sig_type=std_logic lab=NBC2}
C {lab_pin.sym} 400 30 0 0 {name=l126 sig_type=std_logic lab=NBN}
C {delay_cell.sym} 2400 -2000 0 0 {name=XD3}
C {lab_pin.sym} 2300 -1990 0 0 {name=l127 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2300 -1970 0 0 {name=l128 sig_type=std_logic lab=NBC3}
C {lab_pin.sym} 2300 -1950 0 0 {name=l129 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 2500 -1990 0 0 {name=l130 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2500 -1970 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 -1950 0 0 {name=l132 sig_type=std_logic lab=0}
C {res.sym} 600 0 0 0 {name=RN3 value=1k m=1}
C {isource.sym} 700 0 0 0 {name=IN3 value="dc 0 trrandom(2 5p 0 2.137u 0)"}
C {lab_pin.sym} 700 -30 0 0 {name=l308 sig_type=std_logic lab=NBC3}
C {lab_pin.sym} 700 30 0 0 {name=l309 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 600 -30 0 0 {name=l133 sig_type=std_logic lab=NBC3}
C {lab_pin.sym} 600 30 0 0 {name=l134 sig_type=std_logic lab=NBN}
C {delay_cell.sym} 2800 -2000 0 0 {name=XD4}
C {lab_pin.sym} 2700 -1990 0 0 {name=l135 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2700 -1970 0 0 {name=l136 sig_type=std_logic lab=NBC4}
C {lab_pin.sym} 2700 -1950 0 0 {name=l137 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 2900 -1990 0 0 {name=l138 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2900 -1970 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2900 -1950 0 0 {name=l140 sig_type=std_logic lab=0}
C {res.sym} 800 0 0 0 {name=RN4 value=1k m=1}
C {isource.sym} 900 0 0 0 {name=IN4 value="dc 0 trrandom(2 5p 0 2.137u 0)"}
C {lab_pin.sym} 900 -30 0 0 {name=l310 sig_type=std_logic lab=NBC4}
C {lab_pin.sym} 900 30 0 0 {name=l311 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 800 -30 0 0 {name=l141 sig_type=std_logic lab=NBC4}
C {lab_pin.sym} 800 30 0 0 {name=l142 sig_type=std_logic lab=NBN}
C {delay_cell.sym} 3200 -2000 0 0 {name=XD5}
C {lab_pin.sym} 3100 -1990 0 0 {name=l143 sig_type=std_logic lab=T4}
C {lab_pin.sym} 3100 -1970 0 0 {name=l144 sig_type=std_logic lab=NBC5}
C {lab_pin.sym} 3100 -1950 0 0 {name=l145 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 3300 -1990 0 0 {name=l146 sig_type=std_logic lab=T5}
C {lab_pin.sym} 3300 -1970 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3300 -1950 0 0 {name=l148 sig_type=std_logic lab=0}
C {res.sym} 1000 0 0 0 {name=RN5 value=1k m=1}
C {isource.sym} 1100 0 0 0 {name=IN5 value="dc 0 trrandom(2 5p 0 2.137u 0)"}
C {lab_pin.sym} 1100 -30 0 0 {name=l312 sig_type=std_logic lab=NBC5}
C {lab_pin.sym} 1100 30 0 0 {name=l313 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 1000 -30 0 0 {name=l149 sig_type=std_logic lab=NBC5}
C {lab_pin.sym} 1000 30 0 0 {name=l150 sig_type=std_logic lab=NBN}
C {delay_cell.sym} 3600 -2000 0 0 {name=XD6}
C {lab_pin.sym} 3500 -1990 0 0 {name=l151 sig_type=std_logic lab=T5}
C {lab_pin.sym} 3500 -1970 0 0 {name=l152 sig_type=std_logic lab=NBC6}
C {lab_pin.sym} 3500 -1950 0 0 {name=l153 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 3700 -1990 0 0 {name=l154 sig_type=std_logic lab=T6}
C {lab_pin.sym} 3700 -1970 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3700 -1950 0 0 {name=l156 sig_type=std_logic lab=0}
C {res.sym} 1200 0 0 0 {name=RN6 value=1k m=1}
C {isource.sym} 1300 0 0 0 {name=IN6 value="dc 0 trrandom(2 5p 0 2.137u 0)"}
C {lab_pin.sym} 1300 -30 0 0 {name=l314 sig_type=std_logic lab=NBC6}
C {lab_pin.sym} 1300 30 0 0 {name=l315 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 1200 -30 0 0 {name=l157 sig_type=std_logic lab=NBC6}
C {lab_pin.sym} 1200 30 0 0 {name=l158 sig_type=std_logic lab=NBN}
C {vsource.sym} 1400 0 0 0 {name=VDD value="\{vdd\}"}
C {lab_pin.sym} 1400 -30 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 30 0 0 {name=l160 sig_type=std_logic lab=0}
C {vsource.sym} 0 160 0 0 {name=VIN value="pulse(0 \{vdd\} 1n 50p 50p 5n 10n)"}
C {lab_pin.sym} 0 130 0 0 {name=l161 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 190 0 0 {name=l162 sig_type=std_logic lab=0}
C {vsource.sym} 200 160 0 0 {name=VL value="0.7"}
C {lab_pin.sym} 200 130 0 0 {name=l163 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 200 190 0 0 {name=l164 sig_type=std_logic lab=0}
C {code.sym} 400 160 0 0 {name=s0 only_toplevel=false value=".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=125
.param vdd=1.62
.include /work/main/ngspice/timing_jitter.control"}
