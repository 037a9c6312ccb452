* arch_calhold.spice -- calibrate-and-hold timing core (issue 12, candidate B): kit-device subckts
* used by the benches of qushape.arch.calhold. Device sizes follow xschem/ctbv_bias.sch line 1.

* Trimmed bias of one line: the trim current ITRIM (from the trim DAC, ideal in the bench) enters the
* nfet diode MND (as the PTAT/CTAT unit sum does in ctbv_bias); NB = diode node through the bias-line
* filter RF/MCN (as in ctbv_bias); MNM mirrors NB into the pfet diode MPD -> PB (the reset side).
.subckt arch_calhold_bias NBD NB PB VDD VSS
XMND NBD NBD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 mult=2 m=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XRF NBD NB VSS sky130_fd_pr__res_high_po_0p35 L=28.5 mult=1
XMCN VSS NB VSS VSS sky130_fd_pr__nfet_01v8 W=5.5 L=15.5 nf=1 mult=2 m=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMNM PB NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 mult=2 m=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=1 mult=1 m=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends

* Decision flip-flop: positive-edge transmission-gate master-slave D flip-flop, static, of kit devices
* (minimum-length inverters, W 0.84/1.68 forward, 0.42/0.42 L 0.15 feedback through clocked gates).
.subckt arch_calhold_inv A Y VDD VSS wn=0.84 wp=1.68
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 mult=1 m=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 mult=1 m=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends
.subckt arch_calhold_tg A Y C CB VDD VSS w=0.84
XN A C Y VSS sky130_fd_pr__nfet_01v8 W={w} L=0.15 nf=1 mult=1 m=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XP A CB Y VDD sky130_fd_pr__pfet_01v8 W={w} L=0.15 nf=1 mult=1 m=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends
.subckt arch_calhold_dff D CK Q VDD VSS
* M2 = not D while CK is low; the slave passes it on the rising edge: Q = not S1 = D (QB a spare buffer)
XI1 CK CKB VDD VSS arch_calhold_inv
XI2 CKB CKI VDD VSS arch_calhold_inv
* master: transparent while CK is low
XT1 D M1 CKB CKI VDD VSS arch_calhold_tg
XI3 M1 M2 VDD VSS arch_calhold_inv
XI4 M2 M3 VDD VSS arch_calhold_inv wn=0.42 wp=0.42
XT2 M3 M1 CKI CKB VDD VSS arch_calhold_tg w=0.42
* slave: transparent while CK is high
XT3 M2 S1 CKI CKB VDD VSS arch_calhold_tg
XI5 S1 Q VDD VSS arch_calhold_inv
XI6 Q S3 VDD VSS arch_calhold_inv wn=0.42 wp=0.42
XT4 S3 S1 CKB CKI VDD VSS arch_calhold_tg w=0.42
XI7 Q QB VDD VSS arch_calhold_inv
.ends
