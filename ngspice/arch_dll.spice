* arch_dll: delay-locked-loop bias core of the DLL timing candidate (issue 12), kit devices only.
* dll_bias: the loop capacitor (MIM) holds the control voltage VC. The replica's starve gates sit on VC
* itself; the output line takes VC through the ctbv_bias NB filter (RF res_high_po L 28.5 into
* MCN, nfet W 5.5 L 15.5 x2) so the replica's per-compare kick-back is filtered before it reaches NBM.
* PB of each side is made as in ctbv_bias: mirror nfet MNM (W 2 L 0.3 x2) from NB into pfet diode MPD.
* ENB high (disabled) pulls VC to VSS (MRST): NBM follows through RF, both PB mirrors carry no current.
* PREB low (a start pulse after EN, from the LO divider's logic) presets VC to VDD (MPRE): at VC = 0 neither
* the replica nor the R-path launch cell passes an edge and the PFD sees none (a dead start); from VDD the
* replica is at its fastest and the loop walks VC down to lock (no false lock on the slow side).
* The phase detector and charge pump are behavioural in the benches (qushape.arch.dll).
.subckt dll_bias VC ENB PREB PBR NBM PBM VDD VSS
XCL VC VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=20 MF=2 m=2
XMRST VC ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPRE VC PREB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNMR PBR VC VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XMPDR PBR PBR VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRF NBM VC VSS sky130_fd_pr__res_high_po_0p35 L=28.5 mult=1 m=1
XMCN VSS NBM VSS VSS sky130_fd_pr__nfet_01v8 L=15.5 W=5.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XMNMM PBM NBM VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XMPDM PBM PBM VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends dll_bias
