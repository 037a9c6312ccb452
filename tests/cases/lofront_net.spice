* lofront test case: an xschem-style netlist (top level between **.subckt and **.ends) of one cell:
* enable inverter, hvt header onto VDDL, a coupling MIM from IN to A, one inverter A -> OUT with its
* feedback resistor
**.subckt tb_case
x1 vs 0 en in out cell
V1 vs 0 1.8
**.ends

.subckt cell VDD VSS EN IN OUT
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 mult=1 m=1
XMH VDDL ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=5 nf=1 mult=2 m=2
XCC IN A sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
XRF OUT A VSS sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XMP OUT A VDDL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XMN OUT A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends
.end
