* the shaper subckt's top level as xschem writes it (blocks reduced to resistors), for the replay tests
.subckt shaper VDD VSS TRIG SEL0 SEL1 EN LOP LON OUTP OUTN
xwin TRIG WIN TRIGD VDD VSS trig_win
xtim TRIGD SEL0 SEL1 EN DI1 DI2 DI3 DI4 DI5 IREF_DAC EN_I ENB_I VDD VSS DI6 ctbv_timing
xdb DI1 DI2 DI3 DI4 DI5 DI6 D1 D2 D3 D4 D5 D6 VDD VSS dbuf
xrf VDD VSS EN_I WIN IREF_DAC D1 D2 D3 D4 D5 LOP LON OUTP OUTN D6 gilbert_rf
XCDEC VDD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4
.ends
.subckt gilbert_rf VDD VSS EN WIN IREF_DAC D1 D2 D3 D4 D5 LOP LON OUTP OUTN D6
R1 OUTP VDD 100
R2 OUTN VDD 100
.ends
