* tb_shaper_static: the whole shaper with TRIG low and the LO at rest (0 V
* behind 50 ohm), outputs 50 ohm per side.  Fields in braces are filled by
* qushape.sim.benches (EN level, what drives SEL0/SEL1, initial conditions);
* the corner header (.lib, .temp, vdd) is prepended.
.include {netlist}
VVDD vdd 0 {{vdd}}
VEN en 0 {en}
VTR trig 0 0
{sel0}
{sel1}
{ic}
RLOP lop 0 50
RLON lon 0 50
RLP outp 0 50
RLN outn 0 50
X1 vdd 0 trig sel0 sel1 en lop lon outp outn shaper
