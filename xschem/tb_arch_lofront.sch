v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_arch_lofront: lo_sq + four lo_div2 (each on its own supply for its current) + dummy divider on CKB; sources in ngspice/arch_lofront.spice} -700 -260 0 0 0.35 0.35 {}
C {lo_sq.sym} 220 100 0 0 {name=xsq}
C {lab_pin.sym} 100 100 0 1 {name=l1 lab=vsq}
C {lab_pin.sym} 100 120 0 1 {name=l2 lab=0}
C {lab_pin.sym} 100 140 0 1 {name=l3 lab=en}
C {lab_pin.sym} 100 160 0 1 {name=l4 lab=lop}
C {lab_pin.sym} 100 180 0 1 {name=l5 lab=lon}
C {lab_pin.sym} 100 200 0 1 {name=l6 lab=ck0}
C {lab_pin.sym} 100 220 0 1 {name=l7 lab=ckb0}
C {lo_div2.sym} 480 100 0 0 {name=xdum}
C {lab_pin.sym} 360 100 0 1 {name=l8 lab=vdum}
C {lab_pin.sym} 360 120 0 1 {name=l9 lab=0}
C {lab_pin.sym} 360 140 0 1 {name=l10 lab=en}
C {lab_pin.sym} 360 160 0 1 {name=l11 lab=ckb0}
C {lab_pin.sym} 360 180 0 1 {name=l12 lab=qdum}
C {lo_div2.sym} 740 100 0 0 {name=xd1}
C {lab_pin.sym} 620 100 0 1 {name=l13 lab=vd1}
C {lab_pin.sym} 620 120 0 1 {name=l14 lab=0}
C {lab_pin.sym} 620 140 0 1 {name=l15 lab=en}
C {lab_pin.sym} 620 160 0 1 {name=l16 lab=ck0}
C {lab_pin.sym} 620 180 0 1 {name=l17 lab=q1}
C {lo_div2.sym} 1000 100 0 0 {name=xd2}
C {lab_pin.sym} 880 100 0 1 {name=l18 lab=vd2}
C {lab_pin.sym} 880 120 0 1 {name=l19 lab=0}
C {lab_pin.sym} 880 140 0 1 {name=l20 lab=en}
C {lab_pin.sym} 880 160 0 1 {name=l21 lab=q1}
C {lab_pin.sym} 880 180 0 1 {name=l22 lab=q2}
C {lo_div2.sym} 1260 100 0 0 {name=xd3}
C {lab_pin.sym} 1140 100 0 1 {name=l23 lab=vd3}
C {lab_pin.sym} 1140 120 0 1 {name=l24 lab=0}
C {lab_pin.sym} 1140 140 0 1 {name=l25 lab=en}
C {lab_pin.sym} 1140 160 0 1 {name=l26 lab=q2}
C {lab_pin.sym} 1140 180 0 1 {name=l27 lab=q3}
C {lo_div2.sym} 1520 100 0 0 {name=xd4}
C {lab_pin.sym} 1400 100 0 1 {name=l28 lab=vd4}
C {lab_pin.sym} 1400 120 0 1 {name=l29 lab=0}
C {lab_pin.sym} 1400 140 0 1 {name=l30 lab=en}
C {lab_pin.sym} 1400 160 0 1 {name=l31 lab=q3}
C {lab_pin.sym} 1400 180 0 1 {name=l32 lab=q4}
C {vsource.sym} 1660 100 0 0 {name=VVSQ value="\{vdd\}" m=1}
C {lab_pin.sym} 1660 70 0 0 {name=l33 lab=vsq}
C {lab_pin.sym} 1660 130 0 0 {name=l34 lab=0}
C {vsource.sym} 1920 100 0 0 {name=VVDUM value="\{vdd\}" m=1}
C {lab_pin.sym} 1920 70 0 0 {name=l35 lab=vdum}
C {lab_pin.sym} 1920 130 0 0 {name=l36 lab=0}
C {vsource.sym} 100 320 0 0 {name=VVD1 value="\{vdd\}" m=1}
C {lab_pin.sym} 100 290 0 0 {name=l37 lab=vd1}
C {lab_pin.sym} 100 350 0 0 {name=l38 lab=0}
C {vsource.sym} 360 320 0 0 {name=VVD2 value="\{vdd\}" m=1}
C {lab_pin.sym} 360 290 0 0 {name=l39 lab=vd2}
C {lab_pin.sym} 360 350 0 0 {name=l40 lab=0}
C {vsource.sym} 620 320 0 0 {name=VVD3 value="\{vdd\}" m=1}
C {lab_pin.sym} 620 290 0 0 {name=l41 lab=vd3}
C {lab_pin.sym} 620 350 0 0 {name=l42 lab=0}
C {vsource.sym} 880 320 0 0 {name=VVD4 value="\{vdd\}" m=1}
C {lab_pin.sym} 880 290 0 0 {name=l43 lab=vd4}
C {lab_pin.sym} 880 350 0 0 {name=l44 lab=0}
C {vsource.sym} 1140 320 0 0 {name=VEN value="\{en*vdd\}" m=1}
C {lab_pin.sym} 1140 290 0 0 {name=l45 lab=en}
C {lab_pin.sym} 1140 350 0 0 {name=l46 lab=0}
C {vsource.sym} 1400 320 0 0 {name=VLOP value="SIN(0 \{alo\} \{flo\} 0 0 0)" m=1}
C {lab_pin.sym} 1400 290 0 0 {name=l47 lab=lop_s}
C {lab_pin.sym} 1400 350 0 0 {name=l48 lab=0}
C {vsource.sym} 1660 320 0 0 {name=VLON value="SIN(0 \{alo\} \{flo\} 0 0 180)" m=1}
C {lab_pin.sym} 1660 290 0 0 {name=l49 lab=lon_s}
C {lab_pin.sym} 1660 350 0 0 {name=l50 lab=0}
C {res.sym} 1920 320 0 0 {name=RSP value="\{rsrc\}" m=1}
C {lab_pin.sym} 1920 290 0 0 {name=l51 lab=lop_s}
C {lab_pin.sym} 1920 350 0 0 {name=l52 lab=lop}
C {res.sym} 100 540 0 0 {name=RSN value="\{rsrc\}" m=1}
C {lab_pin.sym} 100 510 0 0 {name=l53 lab=lon_s}
C {lab_pin.sym} 100 570 0 0 {name=l54 lab=lon}
C {capa.sym} 360 540 0 0 {name=CQ4 value="\{cload\}" m=1}
C {lab_pin.sym} 360 510 0 0 {name=l55 lab=q4}
C {lab_pin.sym} 360 570 0 0 {name=l56 lab=0}
C {capa.sym} 620 540 0 0 {name=CQD value="\{cload\}" m=1}
C {lab_pin.sym} 620 510 0 0 {name=l57 lab=qdum}
C {lab_pin.sym} 620 570 0 0 {name=l58 lab=0}
