* tb_shaper_pulse: the whole shaper, one trigger, differential LO from 50 ohm,
* 50 ohm per side to ground at the outputs.  Fields in braces are filled by
* qushape.sim.shaper; the corner header (.lib, .temp, vdd) is prepended.
.include {netlist}
VVDD vdd 0 {{vdd}}
VEN en 0 {en}
VS0 sel0 0 {s0}
VS1 sel1 0 {s1}
VTR trig 0 pwl(0 0 {t_trig} 0 {t_trig_r} {{vdd}} {t_fall} {{vdd}} {t_fall_r} 0)
VLOP lop_s 0 sin(0 {lo_amp} {f_lo} 0 0 {ph})
VLON lon_s 0 sin(0 {lo_amp_n} {f_lo} 0 0 {ph})
RLOP lop_s lop 50
RLON lon_s lon 50
RLP outp 0 50
RLN outn 0 50
X1 vdd 0 trig sel0 sel1 en lop lon outp outn shaper
