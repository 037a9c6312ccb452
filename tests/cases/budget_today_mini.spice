** budget_today test fixture: a two-level netlist in xschem's form (quoted expressions, continuation lines)
.subckt shaper VDD VSS TRIG SEL0 SEL1 EN LOP LON OUTP OUTN
xa TRIG MID VDD VSS inv
xb MID OUTP VDD VSS inv
XCDEC VDD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4
.ends

.subckt inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=3 m=3
.ends
