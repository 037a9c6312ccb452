v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_float_sel: SEL0/SEL1 undriven: (a) pull-down + gate only, start at mid-rail; (b) tied to vdd/2 through 1 MEG} 0 -120 0 0 0.4 0.4 {}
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
C {vsource.sym} 0 0 0 0 {name=VDD value="\{vdd\}"}
C {lab_pin.sym} 0 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l16 sig_type=std_logic lab=0}
C {vsource.sym} 200 0 0 0 {name=VTRIG value="pulse(0 \{vdd\} 10n 50p 50p 3n 100n)"}
C {lab_pin.sym} 200 -30 0 0 {name=l17 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 200 30 0 0 {name=l18 sig_type=std_logic lab=0}
C {vsource.sym} 400 0 0 0 {name=VEN value="\{vdd\}"}
C {lab_pin.sym} 400 -30 0 0 {name=l19 sig_type=std_logic lab=EN}
C {lab_pin.sym} 400 30 0 0 {name=l20 sig_type=std_logic lab=0}
C {vsource.sym} 600 0 0 0 {name=VL value="0.7"}
C {lab_pin.sym} 600 -30 0 0 {name=l21 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 600 30 0 0 {name=l22 sig_type=std_logic lab=0}
C {vsource.sym} 800 0 0 0 {name=VMID value="\{vdd/2\}"}
C {lab_pin.sym} 800 -30 0 0 {name=l23 sig_type=std_logic lab=MID}
C {lab_pin.sym} 800 30 0 0 {name=l24 sig_type=std_logic lab=0}
C {res.sym} 1000 0 0 0 {name=RF0 value="\{rf\}" m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l25 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 1000 30 0 0 {name=l26 sig_type=std_logic lab=MIDA}
C {res.sym} 1200 0 0 0 {name=RF1 value="\{rf\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l27 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1200 30 0 0 {name=l28 sig_type=std_logic lab=MIDA}
C {res.sym} 1400 0 0 0 {name=RSW value="\{rsw\}" m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l29 sig_type=std_logic lab=MIDA}
C {lab_pin.sym} 1400 30 0 0 {name=l30 sig_type=std_logic lab=MID}
C {code.sym} 0 160 0 0 {name=s0 only_toplevel=false value=".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=27
.param vdd=1.8
.include /work/main/ngspice/timing_float_sel.control"}
