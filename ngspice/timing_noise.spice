* timing_noise.spice -- noise of the starved discharge that sets a rising tap edge, line 240 bias
* Run from ngspice/ (with the kit spinit copied to .spiceinit there) after netlisting xschem/ctbv_timing.sch (top_is_subckt) to build/netlist/ctbv_timing.spice.
* In delay_cell the rising tap delay is the time the stage-1 starve nfet (MNS0, gate NB) needs to pull MID
* from VDD down to the trip point of the pfet-skewed stage 2. During that ramp IN is high (sharp edge), so
* the noise that moves the edge is the drain-current noise into MID with IN = VDD and MID at the stage-2
* trip voltage. A copy of stage 1 (same sizes as xschem/delay_cell.sch) has MID held by Vm at that voltage;
* HN turns the current through Vm into a voltage (1 V/A), so onoise is the noise current in A/rtHz.
* Two copies: A with NB from the real bias (MNS0 + MN0 + bias chain), B with NB from a noiseless source (Vq)
* at the same voltage (local devices only; a controlled source would carry the noise of nb3 along). The difference is the bias-line noise shared by all cells of a line.
* Corner: tt, 125 C, 1.62 V (the jitter condition of the spec table); change the three lines below for others.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=125
.param vdd=1.62
.include ../build/netlist/ctbv_timing.spice
.csparam vdd_c={vdd}
Vdd vdd 0 {vdd}
Vl il 0 0.7
XP vdd 0 il pgp nbp vbe vdd 0 ptat_ref
* line 240 selected (L3 high, L3B low), the others off
XB vdd 0 0 0 0 vdd vdd vdd vdd 0 pgp nbp vbe nb0 nb1 nb2 nb3 pb0 pb1 pb2 pb3 vdd 0 ctbv_bias
* the whole idle line on NB3/PB3 (its gate load filters the bias-line noise)
XL 0 nb3 pb3 t0 t1 t2 t3 t4 t5 vdd 0 ctbv_line
* trip point of stage 2: a delay_cell swept at its input; MID where OUT crosses VDD/2
XT tin nb3 pb3 tout vdd 0 delay_cell
Vtin tin 0 0
* stage-1 copies (MPS0 8/0.15, MP0 4/0.15, MN0 8/0.15, MNS0 32/0.3): A on nb3, B on Vq set to the operating-point v(nb3)
XPS xp pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
XP0 mid in xp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XN0 mid in xn 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
XNS xn nb3 0 0 sky130_fd_pr__nfet_01v8 w=32 l=0.3
Vq nbq 0 dc 0.7
XPSb xpb pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
XP0b midb in xpb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XN0b midb in xnb 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
XNSb xnb nbq 0 0 sky130_fd_pr__nfet_01v8 w=32 l=0.3
Vin in 0 dc {vdd} ac 1
Vm mid 0 dc 1.0
Vmb midb 0 dc 1.0
HN nout 0 Vm 1
HNb noutb 0 Vmb 1
.control
set num_threads=1
let half=vdd_c/2
dc vtin 0 1.8 0.01
meas dc vin_trip when v(tout)=$&half
meas dc vmid_trip find v(xt.mid) when v(tout)=$&half
echo "vmid_trip = $&vmid_trip"
alter Vm dc=$&vmid_trip
alter Vmb dc=$&vmid_trip
op
let inb = v(nb3)
echo "vnb3 = $&inb"
alter Vq dc=$&inb
op
print @m.xns.msky130_fd_pr__nfet_01v8[gm] @m.xns.msky130_fd_pr__nfet_01v8[id]
let gm = @m.xns.msky130_fd_pr__nfet_01v8[gm]
let idn = @m.xns.msky130_fd_pr__nfet_01v8[id]
echo "gm_mns0 = $&gm"
echo "id_mns0 = $&idn"
* 10 points/decade from 1 MHz: index 10 = 10 MHz, 20 = 100 MHz, 30 = 1 GHz
noise v(nout) vin dec 10 1e6 1e10
* the spectrum is the plot before the integrated-noise plot
setplot previous
let it_10m = onoise_spectrum[10]
let it_100m = onoise_spectrum[20]
let it_1g = onoise_spectrum[30]
echo "in_total_10m = $&it_10m"
echo "in_total_100m = $&it_100m"
echo "in_total_1g = $&it_1g"
wrdata ../build/timing_noise_total.txt onoise_spectrum
noise v(noutb) vin dec 10 1e6 1e10
setplot previous
let il_10m = onoise_spectrum[10]
let il_100m = onoise_spectrum[20]
let il_1g = onoise_spectrum[30]
echo "in_local_10m = $&il_10m"
echo "in_local_100m = $&il_100m"
echo "in_local_1g = $&il_1g"
wrdata ../build/timing_noise_local.txt onoise_spectrum
.endc
.end
