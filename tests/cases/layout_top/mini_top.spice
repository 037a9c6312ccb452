* Reduced test top for qushape.layout.top (tests/test_layout_top.py): real, already clean
* blocks wired the way the shaper wires them. The block subckts are appended from their
* xschem schematics (floorplan tests/cases/layout_top/mini_top.yaml, include_schematics).
.subckt mini_top VDD VSS TRIG NB PB WIN D1 D2 D3 D4 D5 D6
xwin TRIG WIN TRIGD VDD VSS trig_win
xline TRIGD NB PB T0 T1 T2 T3 T4 T5 VDD VSS ctbv_line
xdb T0 T1 T2 T3 T4 T5 D1 D2 D3 D4 D5 D6 VDD VSS dbuf
XCDEC VDD VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 m=2
.ends
