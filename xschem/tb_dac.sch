v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_dac: DAC cell currents (each cell steered on alone, DC) and MC weight error; run by ngspice/rf_dac.cir.
IREF_DAC comes from the real ptat_ref, wired as in the shaper (ctbv_timing XP): EN/ENB from EN_I/ENB_I (here bench
sources in place of ctrl_io), its VDD on VDDS behind the same hvt header MPH; VIREF (0 V) reads the reference current} -700 -260 0 0 0.35 0.35 {}
C {vsource.sym} 100 100 0 0 {name=VVDD value=\{vdd\}}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=0}
C {vsource.sym} 360 100 0 0 {name=VVSS value=0}
C {lab_pin.sym} 360 70 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 360 130 0 0 {name=l5 lab=0}
C {vsource.sym} 620 100 0 0 {name=VIREF value=0}
C {lab_pin.sym} 620 70 0 0 {name=l7 lab=IREF_PTAT}
C {lab_pin.sym} 620 130 0 0 {name=l8 lab=IREF_DAC}
C {vsource.sym} 880 100 0 0 {name=VEN value=\{en*vdd\}}
C {lab_pin.sym} 880 70 0 0 {name=l10 lab=EN_I}
C {lab_pin.sym} 880 130 0 0 {name=l11 lab=0}
C {vsource.sym} 880 -100 0 0 {name=VENB value=\{(1-en)*vdd\}}
C {lab_pin.sym} 880 -130 0 0 {name=l50 lab=ENB_I}
C {lab_pin.sym} 880 -70 0 0 {name=l51 lab=0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -100 0 0 {name=MPH W=5 L=0.15 nf=1 mult=40 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 0 {name=l52 lab=VDDS}
C {lab_pin.sym} 1380 -100 0 0 {name=l53 lab=ENB_I}
C {lab_pin.sym} 1420 -130 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1420 -100 0 0 {name=l55 lab=VDD}
C {ptat_ref.sym} 1800 -120 0 0 {name=XP}
C {lab_pin.sym} 1700 -110 0 0 {name=l56 lab=EN_I}
C {lab_pin.sym} 1700 -90 0 0 {name=l57 lab=ENB_I}
C {lab_pin.sym} 1900 -110 0 1 {name=l58 lab=IREF_PTAT}
C {lab_pin.sym} 1900 -90 0 1 {name=l59 lab=PGP}
C {lab_pin.sym} 1900 -70 0 1 {name=l60 lab=NBP}
C {lab_pin.sym} 1900 -50 0 1 {name=l61 lab=VBE}
C {lab_pin.sym} 1900 -30 0 1 {name=l62 lab=VDDS}
C {lab_pin.sym} 1900 -10 0 1 {name=l63 lab=VSS}
C {vsource.sym} 1140 100 0 0 {name=VWIN value=\{win*vdd\}}
C {lab_pin.sym} 1140 70 0 0 {name=l13 lab=WIN}
C {lab_pin.sym} 1140 130 0 0 {name=l14 lab=0}
C {vsource.sym} 1400 100 0 0 {name=VD1 value=0}
C {lab_pin.sym} 1400 70 0 0 {name=l16 lab=D1}
C {lab_pin.sym} 1400 130 0 0 {name=l17 lab=0}
C {vsource.sym} 1660 100 0 0 {name=VD2 value=0}
C {lab_pin.sym} 1660 70 0 0 {name=l19 lab=D2}
C {lab_pin.sym} 1660 130 0 0 {name=l20 lab=0}
C {vsource.sym} 1920 100 0 0 {name=VD3 value=0}
C {lab_pin.sym} 1920 70 0 0 {name=l22 lab=D3}
C {lab_pin.sym} 1920 130 0 0 {name=l23 lab=0}
C {vsource.sym} 100 320 0 0 {name=VD4 value=0}
C {lab_pin.sym} 100 290 0 0 {name=l25 lab=D4}
C {lab_pin.sym} 100 350 0 0 {name=l26 lab=0}
C {vsource.sym} 360 320 0 0 {name=VD5 value=0}
C {lab_pin.sym} 360 290 0 0 {name=l28 lab=D5}
C {lab_pin.sym} 360 350 0 0 {name=l29 lab=0}
C {dac_steer.sym} 620 320 0 0 {name=xdac}
C {lab_pin.sym} 500 320 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 500 340 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 500 360 0 1 {name=l33 lab=EN_I}
C {lab_pin.sym} 500 380 0 1 {name=l34 lab=WIN}
C {lab_pin.sym} 500 400 0 1 {name=l35 lab=IREF_DAC}
C {lab_pin.sym} 500 420 0 1 {name=l36 lab=D1}
C {lab_pin.sym} 500 440 0 1 {name=l37 lab=D2}
C {lab_pin.sym} 500 460 0 1 {name=l38 lab=D3}
C {lab_pin.sym} 500 480 0 1 {name=l39 lab=D4}
C {lab_pin.sym} 500 500 0 1 {name=l40 lab=D5}
C {lab_pin.sym} 500 520 0 1 {name=l41 lab=SA}
C {lab_pin.sym} 500 540 0 1 {name=l42 lab=SB}
C {vsource.sym} 880 320 0 0 {name=VSA value=\{vsa\}}
C {lab_pin.sym} 880 290 0 0 {name=l44 lab=SA}
C {lab_pin.sym} 880 350 0 0 {name=l45 lab=0}
C {vsource.sym} 1140 320 0 0 {name=VSB value=\{vsa\}}
C {lab_pin.sym} 1140 290 0 0 {name=l47 lab=SB}
C {lab_pin.sym} 1140 350 0 0 {name=l48 lab=0}
C {lab_pin.sym} 500 560 0 1 {name=l900 lab=VSS}
