* noise of one starved inverter of delay_cell at its trip point, line 240 bias
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/ctbv_timing.spice
Vdd vdd 0 1.8
Vl il 0 0.7
XP vdd 0 il pgp nbp vbe vdd 0 ptat_ref
XB vdd 0 0 0 0 vdd vdd vdd vdd 0 pgp nbp vbe nb0 nb1 nb2 nb3 pb0 pb1 pb2 pb3 vdd 0 ctbv_bias
* starved inverter identical to delay_cell stage 0, loaded by stage 1 + next cell
XPS x nb3dummy vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3
Vpb nb3dummy pb3 0
XP2 out in x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN2 out in y 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN1 y nb3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3
XL out nb3 pb3 o2 vdd 0 delay_cell
XL2 o2 nb3 pb3 o3 vdd 0 delay_cell
Vin in 0 dc 0.9 ac 1
.control
dc vin 0.7 1.0 0.002
let d=abs(v(out)-0.9)
meas dc vtrip when v(out)=0.9
alter vin dc=$&vtrip
op
print v(out) v(nb3) v(pb3)
tf v(out) vin
print all
noise v(out) vin dec 20 1e6 1e11
setplot noise1
wrdata noise_out.txt onoise_spectrum



.endc
.end
